RTL := rtl/pamlad_reset_sync.sv rtl/pamlad_calibration.sv rtl/pamlad_logic.sv rtl/pamlad_cosim.sv
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
CONFIG := signoff/pamlad.toml

.PHONY: all setup cosim lint calibrate signoff test plots clean

all: cosim

cosim: build/cosim/pamlad_cosim.so

# vlnggen names its library after the first .v argument; with .sv sources it
# writes a hidden ".so", which is renamed here
build/cosim/pamlad_cosim.so: $(RTL)
	@test -f $(VLNGGEN) || { echo "vlnggen not found at $(VLNGGEN); set VLNGGEN"; exit 1; }
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -- $(VLNGGEN) -Wno-fatal --top-module pamlad_cosim \
	    $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 < /dev/null
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $@

lint:
	verilator --lint-only -Wall --top-module pamlad_logic $(filter-out rtl/pamlad_cosim.sv,$(RTL))

setup:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

calibrate: setup cosim extract
	signoff sim $(CONFIG) calibrate --corner tt --samples 0

signoff: cosim extract
	signoff run $(CONFIG)

test: setup
	python3 -m pytest -q tests

# series resistors of the trimmed branches from the nodal solve, ideal switches
.PHONY: ladder
ladder: setup
	python3 model/ladder.py

# Verilog-A models of the ladder, buffer and comparator for the model benches
MODELS := pamlad_ladder pamlad_buffer pamlad_comparator

.PHONY: model
model: $(MODELS:%=build/model/%.osdi)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

.PHONY: logic
logic: cosim model
	signoff sim $(CONFIG) logic --corner tt --out build/logic/run

# the logic through the stock OpenROAD flow on ihp-sg13g2; its files stay in build/flow
.PHONY: flow
flow:
	python3 flow/run_flow.py

# the drawn core; the GDS stays under build/
CORE_GDS := build/layout/pamlad_core.gds

# the kit's PCell library writes its modules under fixed names in the temp folder,
# where two runs at once race, so every run gets a temp folder of its own
.PHONY: layout
layout:
	mkdir -p build/layout
	rm -f $(CORE_GDS)
	tmp=$$(mktemp -d) && { TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	    klayout -zz -r layout/core.py; status=$$?; rm -rf $$tmp; exit $$status; }
	@test -s $(CORE_GDS) || { echo "layout: no GDS written to $(CORE_GDS)"; exit 1; }

# Magic's extraction of the drawn core with the fingers merged into devices, which the
# whole-circuit benches simulate
.PHONY: extract
extract: layout
	signoff extract signoff/core.toml pamlad_core
	python3 layout/merge_fingers.py build/extracted/pamlad_core.spice build/layout/pamlad_core.merged.spice

# crossing runs outside CI, recorded in doc/crossings.rst
CROSSINGS := crossings/pamlad_crossings.toml
COMPARATOR_BENCHES := cmp_noise residual_offset comparator_memory held_reference preamp_loop supply_step
SHORTEST := trim_sweep settle buffer_loop buffer_endpoint comparator_memory startup

.PHONY: crossings
crossings: cosim extract
	signoff sim $(CONFIG) $(sort $(COMPARATOR_BENCHES) $(SHORTEST)) --corner ss_1v08_m40 --at temp=85 \
	    --out build/crossings/slow_hot
	signoff sim $(CONFIG) $(sort $(COMPARATOR_BENCHES) $(SHORTEST)) --corner ff_1v32_85 \
	    --at vdd=1.08 --at temp=-40 --out build/crossings/fast_cold
	signoff sim $(CONFIG) $(SHORTEST) --corner ss_1v08_m40 --at vdd=1.32 \
	    --out build/crossings/slow_cold_high
	signoff sim $(CONFIG) $(SHORTEST) --corner ff_1v32_85 --at vdd=1.08 \
	    --out build/crossings/fast_hot_low
	signoff sim $(CROSSINGS) $(SHORTEST) --corner ff_1v32_85_rwcs,ss_1v08_m40_rbcs \
	    --out build/crossings/passives

# the model's yield at every corner; sign-off runs it at tt, as its locked row says
.PHONY: yield
yield: setup cosim model extract
	signoff sim $(CONFIG) yield --corner tt,ss_1v08_m40,ff_1v32_85 --at vdd=1.08 --out build/yield

# the datasheet's plots come from runs at tt; the PNG files are committed
plots: setup cosim model extract
	signoff sim $(CONFIG) trim_sweep --corner tt --out build/plots/trim_sweep
	signoff sim $(CONFIG) settle --corner tt --out build/plots/settle
	signoff sim $(CONFIG) yield --corner tt --at vdd=1.08 --out build/plots/yield
	python3 doc/plots.py
	python3 doc/plots_model.py build/plots/yield/spec/yield

clean:
	rm -rf build

# Pamlad

Pamlad is a 10-bit voltage-output R-2R DAC in IHP SG13G2 that calibrates the
weights of its three most significant branches at power-up. It sets laser
bias and receiver decision thresholds in an optical-link transceiver. The
ladder runs between VREFL (0.10 V) and VREFH (0.30 V), so 1 LSB is 195.3 uV,
and a unit-gain buffer drives the 2 pF load. The supply is 1.08 V to 1.32 V
and the temperature range is -40 C to 85 C.

Each trimmed branch (b8, b9, b10) is a series resistor and a calibration
ladder whose five coded legs move the branch weight in steps of half an LSB.
After reset release the logic compares each trimmed branch with all lower
branches plus one LSB and sets its 5-bit trim code by successive
approximation, lowest branch first. The comparator is then switched off and
the output follows the code.

```
          VREFH  VREFL                                  VDD  VSS
            |      |                                      |    |
 code  +----+------+---------- core ---------+   n10   +--------+
 ----->| b1..b7 legs, termination (+1 LSB)   |---+---->| buffer |----> OUT
 |     | b8 b9 b10: source pairs, cal ladder,|   |     +--------+      2 pF
 |     |            series R_A               |   |          ^ ibuf
 |     +-------------------------------------+   |     +--------+
 |       ^ drivers: true and complement gates    +---->|  comp- |-- cmp --+
 |       |                                             | arator |         |
 |  +----+-------------- logic -----------------+      +--------+         |
 +--| reset sync, calibration state machine,    |---->  ^ icmp            |
clk>| trim and code registers                   |  cmp_en, az, strobe     |
rst>|                                           |<------------------------+
    +-------------------------------------------+----> done
                                                   bias: ibuf, icmp
```

## Results at tt

Figures at tt (1.20 V, 27 C) from the sign-off run in the clean-clone CI of
revision 6ece580 (`signoff run signoff/pamlad.toml`), each with the bench
that made it. Benches that hold the core simulate its extraction
(capacitance only), the other blocks are schematics, and rows marked model
come from the Verilog-A model at tt in the same run (the comparator sizes
of its calibration come from the sign-off run of revision 1661753). The other corners and the mismatch samples are in the datasheet.

| figure | value at tt | limit | bench |
|---|---|---|---|
| calibration clocks, reset release to done | 120 | at most 128 | calibrate |
| trim codes found for b8, b9, b10 | 16, 16, 16 | | calibrate |
| worst major-carry DNL after calibration, 2 mismatch seeds | 0.180 LSB | at most 0.5 LSB | calibrate |
| worst endpoint-fit error over the code set | 0.142 LSB | at most 1 LSB | calibrate |
| supply current after calibration, without the logic | 69.2 uA | at most 250 uA | calibrate |
| logic power at 10 MHz, routed, worst of slow and fast | 49.3 uW | | flow |
| full-scale settling to 0.5 LSB into 2 pF | 140 ns | at most 300 ns | settle |
| buffer phase margin, worst output level | 72.0 deg | at least 55 deg | buffer_loop |
| seeds with post-calibration INL at most 1 LSB, 200 at 1.08 V (model) | 100 % | at least 95 % | yield |
| seeds with post-calibration INL at most 0.5 LSB (model) | 99.5 % | at least 95 % (stretch) | yield |
| mean INL before and after calibration (model) | 0.430, 0.307 LSB | reported | yield |
| mean worst DNL before and after calibration (model) | 0.517, 0.257 LSB | reported | yield |
| model against transistors, calibrated 511 to 512 step, 2 seeds | 0.00004 LSB | at most 0.2 LSB | agree |
| model against transistors, endpoint INL over the code set, 2 seeds | 0.0003 LSB | at most 0.05 LSB | agree |
| comparator noise, held and per decision, estimate | 13.9 and 18.9 uV | | cmp_noise |
| comparator noise, quadrature sum, estimate | 0.123 LSB | at most 0.25 LSB | cmp_noise |
| power-ups with a carry beyond 0.5 LSB from noise, estimate | 0.76 % | at most 1 % | cmp_noise |
| comparator offset, mean plus and minus 3 sigma of 6 seeds | 0.050, -0.033 LSB | within 0.1 LSB | residual_offset |
| trip point moved by a 5 mV VDD step after release | 1.32 LSB | at most 0.1 LSB | supply_step |
| comparator current, enabled and disabled | 128 uA, 0.01 uA | at most 200 uA, 1 uA | comparator_memory |
| wrong decisions on 0.1 LSB trials right after an 8 LSB trial | 0 of 12 | 0 | comparator_memory |
| preamp phase margin, worst stage | 104.2 deg | at least 55 deg | preamp_loop |
| bias start-up after the supply reaches 90 % | 0.33 us | at most 5 us | startup |
| trim step, smallest and largest | 0.475 to 0.546 LSB | 0.4 to 0.6 LSB | trim_sweep |
| operation minus search weight, smallest and largest | 0.235 to 0.276 LSB | 0.2 to 0.3 LSB | trim_sweep |
| superposition error, codes 511 and 1023 | 0.019 LSB | at most 0.05 LSB | superposition |
| held reference error on C_s, worst of three releases | 0.0009 LSB | at most 0.05 LSB | held_reference |
| buffer endpoint error at 85 C | 0.011 LSB | at most 0.1 LSB | buffer_endpoint |
| logic bench, failed checks of 43,392 | 0 | 0 | logic |
| logic outputs unknown after reset in Icarus | 0 | 0 | logic |
| routed logic, worst setup and hold slack, slow and fast, 5 % derate | 29.32, 0.13 ns | at least 0 ns | flow |
| routed logic, routing, DRC and antenna violations | 0 | 0 | flow |
| core area, drawn | 0.0517 mm2 | | signoff/core.toml |

The drawn core passes its own sign-off (`signoff run signoff/core.toml`:
no DRC error, LVS match, extraction, its carry row, and two planted
faults, a wiring slip that LVS catches and a calibration leg of swapped
polarity that the carry row catches). The sign-off verdict of the whole
circuit is SIGNOFF OPEN, with 29 of its 34 rows passed and its three
planted faults caught (a swapped trim driver, caught by the model's
agreement row, a branch half left on VREFL, caught by the logic bench,
and a code register without its reset, caught by the reset test in
Icarus). The comparator's offset (0.119 LSB on the high tail and 0.144 LSB
on the low tail) and the share of power-ups with a carry beyond 0.5 LSB
(1.9 %) miss at ff_1v32_85, a 0.1 LSB trial after an 8 LSB trial is
decided wrongly twice at ss_1v08_m40, and a 5 mV supply step after the
auto-zero release moves the trip point by 1.15 to 1.47 LSB at every
corner. Each stands on the pending list with its best figure and
attempts, as do the routed logic's density rules, the core area and the
design review's cases that no row covers yet.

The clean-clone CI run (`.ci/run` with an empty HOME) of revision 6ece580
took 17.5 minutes on 8 cores: 14.8 minutes for the whole circuit's rows
and 31 s for its faults. Benches that hold the extracted core run with
KLU. The longest runs on one thread are held_reference, about 6 minutes,
and calibrate, about 5 minutes (run times from the run folders of that CI
run).

## Blocks

| file | block |
|---|---|
| `spice/core.sp` | main ladder b1 to b7, termination, trimmed branches with calibration ladders, switch pairs |
| `spice/driver.sp` | gate driver for one switch pair |
| `spice/branch_driver.sp` | gate driver for the eight switch pairs of a trimmed branch |
| `spice/buffer.sp` | folded-cascode Miller two-stage buffer, PMOS input |
| `spice/comparator.sp` | sampling switch and 22 pF C_s, resistor-loaded first stage against a driven diode copy, three limited auto-zeroed stages, StrongARM latch |
| `spice/bias.sp` | self-biased reference with start-up, mirrors for buffer and comparator |
| `spice/pamlad.sp` | top level: ladder with drivers, buffer, comparator, bias |
| `rtl/` | reset synchroniser, calibration state machine, trim and code registers, d_cosim wrapper |
| `layout/core.py` | the drawn core: klayout.db script with the kit's rppd and nmos PCells |
| `layout/merge_fingers.py` | merges the extracted core's transistor fingers back into devices for the benches |
| `model/ladder.py` | nodal solve of the ladder that sets the series resistors R_A |
| `model/pamlad_ladder.va`, `model/pamlad_buffer.va` | Verilog-A model: the ladder as a resistor network, the buffer as an offset and a transfer curve |
| `model/*.py`, `benches/yield.py`, `benches/agree.py` | the model's parameters at each seed from the extracted core, its calibration through the logic, yield and agreement |
| `benches/logic/` | the logic's self-checking bench around the model, and its reset test in Icarus |
| `flow/` | the logic through the stock OpenROAD flow on ihp-sg13g2 |

## Running

Two commands set up a fresh machine and run the design. The first builds
the logic for co-simulation and runs the whole circuit calibrating and
converting at tt, printing its figures. The second runs the measurement
tests.

```
make calibrate
make test
```

`make signoff` runs every check at every corner, which is what CI does
through `.ci/run`. `make layout` draws the core into build/layout, and
`make extract` extracts it for the benches, which simulate the extracted
core. `make crossings` runs the crossing corners outside CI (doc/crossings.rst),
`make ladder` prints the solved series resistors, and `make plots` remakes
the datasheet's plots from runs at tt. `make model` compiles the Verilog-A
models, `make logic` runs the logic bench, and `make flow` routes the logic
through the stock flow into build/flow.

## Tools

The project needs `signoff`, the sign-off command installed on the design
machine, which runs the benches at the corners and judges each figure
against the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands on the pending list (`signoff/pending`).

The sign-off DRC runs the kit's KLayout deck, whose wide-line space rules
(M1.e, M1.f, M2.e to M5.f, TM2.bR) pass two lines that are both wider than
the rule's width however close they stand, because KLayout's shielding lets
a wide line's own edge hide the pair. `tests/test_layout_rules.py` applies
those rules to the drawn core with the kit's values and shielding off, and
the pending list keeps the row drc_wide_line_space for the deck.

The benches need ngspice 45 with XSPICE (d_cosim, vlnggen), Verilator,
OpenVAF for the Verilog-A models, Icarus Verilog 13 for the reset test,
OpenROAD, Yosys and the OpenROAD flow scripts under `FLOW_HOME` for the
logic's flow, the IHP SG13G2 kit under `PDK_ROOT`, and Python 3 with
numpy, pytest, matplotlib and the klayout module (`requirements.txt`). The logic runs inside ngspice through
Verilator, because the Icarus route hangs with this design (Design
failures, Logic co-simulation).

## Documents

- `doc/datasheet.md`: ports, operation, characteristics over the corners.
- `doc/design_review.rst`: the review's failing cases and what covers them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/crossings.rst`: the crossing runs outside CI and their figures.

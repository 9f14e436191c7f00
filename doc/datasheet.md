# Pamlad datasheet

Pamlad is a 10-bit voltage-output DAC for IHP SG13G2 with a self-calibrated
R-2R ladder. It is meant for the laser bias and receiver decision threshold
of an optical-link transceiver, where monotonic, evenly spaced steps matter
more than absolute gain.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| VREFH, VREFL | analog input | ladder references, 0.30 V and 0.10 V, at most 1 Ohm source resistance |
| OUT | analog output | about VREFL + 0.976 x (VREFH - VREFL) x code / 1024 into 2 pF (gain error about -2.4 %, linearity endpoint-fit); not valid until done rises, because it moves over the calibration codes |
| clk | input | 10 MHz |
| rst_n | input | asynchronous assert, synchronised release; calibration starts at release. Held low at least 10 us after VDD reaches 1.08 V |
| code[9:0] | input | output code, registered on the rising clk edge once done is high |
| done | output | calibration finished and the output follows code |

## Operation

Hold rst_n low for at least 10 us after VDD reaches 1.08 V, so that the bias
has started and the buffer has settled. A later recalibration needs rst_n
low for at least 3 us with the supply up. During reset the comparator is
enabled and auto-zeroed, and the ladder sits at b8's reference code (b1 to
b7 and the termination high), so the first reference is sampled while
reset is held.

Two clocks after rst_n rises the logic opens the auto-zero and trims b8,
b9 and b10 in that order. Each trim is five trials from the trim code's
most significant bit down, each with three clocks for the preamplifier to
settle and one decision clock. The latch is strobed in the second half of
the decision clock. The fifth trial is strobed on three consecutive clocks
and decided by the majority. During a branch's trials one half of its
calibration ladder's termination sits on VREFL, which places the search
result in the middle of the final trim step. Before b9 and b10 the
comparator samples their reference (all lower branches on, with the
trims already found, plus one LSB) for 24 clocks. The comparator is then
switched off and done rises. The sequence takes 120 clocks (12.0 us at
10 MHz) from reset release.

| phase | clocks |
|---|---|
| reset synchroniser, b8's reference already held | 2 |
| b8 auto-zero release | 1 |
| b8 trials, 5 of 4 clocks, and two more strobes | 22 |
| b9 and b10 each, reference phase | 24 |
| b9 and b10 each, release, trials and strobes | 23 |
| finish, comparator off, done | 1 |

OUT is not valid until done rises, because it moves over the calibration
codes. Trim codes are held in registers that reset to 16, the middle of the
range. One trim step moves a branch weight by about 0.5 LSB, so the range
is about +-8 LSB around the nominal weight.

| register | bits | reset | meaning |
|---|---|---|---|
| trim8 | 5 | 16 | b8's calibration ladder code, set by the search |
| trim9 | 5 | 16 | b9's calibration ladder code |
| trim10 | 5 | 16 | b10's calibration ladder code |
| code | 10 | 0 | output code, loaded on every rising clk edge once done is high |

The logic is synchronous to the rising edge of clk. After done, the code
register loads code on every rising edge and the output settles within
the settling time below.

## Characteristics

Figures from the sign-off run in the clean-clone CI of revision 6ece580
(`signoff run signoff/pamlad.toml`), with the bench that made each. Every
bench that holds the core simulates the drawn core's extraction
(capacitance only, fingers merged); the other blocks are schematics, and
the model's figures are marked as such. Corners are tt (1.20 V, 27 C),
ss_1v08_m40 (slow, 1.08 V, -40 C, resistors and capacitors at wcs) and
ff_1v32_85 (fast, 1.32 V, 85 C, bcs). Mismatch rows use fixed seeds. The
sign-off table marks these rows "on the schematic" because the blocks
other than the core are schematics.

| figure | tt | ss_1v08_m40 | ff_1v32_85 | limit | bench |
|---|---|---|---|---|---|
| calibration clocks | 120 | 120 | 120 | at most 128 | calibrate |
| major-carry DNL after calibration, without mismatch and 2 seeds | 0.037, 0.141, 0.180 LSB | 0.034, 0.159, 0.182 LSB | 0.040, 0.138, 0.180 LSB | at most 0.5 LSB | calibrate |
| endpoint-fit error over the code set, without mismatch | 0.142 LSB | 0.099 LSB | 0.157 LSB | at most 1 LSB | calibrate |
| endpoint-fit error over the code set, 2 seeds | 0.190, 0.225 LSB | 0.166, 0.210 LSB | 0.204, 0.227 LSB | | calibrate |
| supply current after calibration, logic not included | 69.2 uA | 64.0 uA | 79.2 uA | at most 250 uA (tt) | calibrate |
| full-scale settling to 0.5 LSB, 2 pF | 140 ns | 136 ns | 117 ns | at most 300 ns | settle |
| buffer phase margin, worst level | 72.0 deg | 74.9 deg | 62.6 deg | at least 55 deg | buffer_loop |
| buffer endpoint error at 85 C | 0.011 LSB | 0.026 LSB | 0.010 LSB | at most 0.1 LSB | buffer_endpoint |
| comparator noise, held and per decision, estimate | 13.9, 18.9 uV | 11.5, 15.8 uV | 16.2, 22.0 uV | | cmp_noise |
| comparator noise, quadrature sum, estimate | 0.123 LSB | 0.102 LSB | 0.143 LSB | at most 0.25 LSB | cmp_noise |
| power-ups with a carry beyond 0.5 LSB from noise, estimate | 0.76 % | 0.19 % | 1.9 % | at most 1 % (project) | cmp_noise |
| comparator offset, mean and 3 sigma of 6 seeds | 0.008, 0.042 LSB | 0.040, 0.014 LSB | -0.012, 0.131 LSB | mean plus and minus 3 sigma within 0.1 LSB (project) | residual_offset |
| trip point moved by a 5 mV VDD step after release | 1.32 LSB | 1.15 LSB | 1.47 LSB | at most 0.1 LSB (project) | supply_step |
| wrong decisions on 0.1 LSB trials after an 8 LSB trial | 0 of 12 | 2 of 12 | 0 of 12 | 0 (project) | comparator_memory |
| comparator current, enabled and disabled | 128 uA, 0.01 uA | 103 uA, 0.01 uA | 158 uA, 0.19 uA | at most 200 uA and 1 uA (project) | comparator_memory |
| held reference error on C_s, worst of three releases | 0.0009 LSB | 0.0072 LSB | 0.0001 LSB | at most 0.05 LSB (project) | held_reference |
| preamp phase margin, worst stage | 104.2 deg | 101.4 deg | 104.3 deg | at least 55 deg | preamp_loop |
| bias start-up | 0.33 us | 0.40 us | 0 us | at most 5 us | startup |
| trim step, smallest to largest | 0.475 to 0.546 LSB | 0.455 to 0.539 LSB | 0.479 to 0.550 LSB | 0.4 to 0.6 LSB (project) | trim_sweep |
| split-half shift, smallest to largest | 0.235 to 0.276 LSB | 0.222 to 0.272 LSB | 0.237 to 0.279 LSB | 0.2 to 0.3 LSB (project) | trim_sweep |
| reference movement over the trim range | 0.0014 LSB | 0.0016 LSB | 0.0020 LSB | at most 0.02 LSB (project) | trim_sweep |
| weight at trim code 16 against the reference | 0.063 LSB | | | at most 1 LSB (project, tt) | trim_sweep |
| superposition error, codes 511 and 1023 | 0.019 LSB | 0.032 LSB | 0.037 LSB | at most 0.05 LSB (project) | superposition |
| worst carry at trim code 16, core alone | 0.063 LSB | 0.061 LSB | 0.066 LSB | at most 0.1 LSB (project) | core_weights (signoff/core.toml) |

Rows marked (project) are the project's own, set for the design review's
findings. A value of 0 us for the bias start-up at ff_1v32_85 means that
the currents had settled before the supply reached 90 %. The noise is an
estimate from .noise and kT/C, because ngspice's devices are silent in a
transient. The share of power-ups with a carry beyond 0.5 LSB comes from a
seeded search of the calibration with the held noise, the per-decision
noise and the measured correlation between consecutive strobes. It
misses the project's 1 % at ff_1v32_85, near the floor that the clock
budget leaves. The comparator offset misses at ff_1v32_85 on both tails,
a 0.1 LSB trial right after an 8 LSB one is decided wrongly at
ss_1v08_m40, and a 5 mV VDD step after the auto-zero release moves the
trip point by more than 1 LSB at every corner, because the first stage's
output follows VDD through its resistor load at about 0.6 while the
other input of the second stage follows it at 0.05. The supply must
therefore be held quiet during calibration; these rows stand on the
pending list. The held reference error is the voltage on C_s 50 ns after
each release against the same release of a calibration whose references
settle during clock pauses, so the release's own injection, which the
offset row covers, is not counted twice.

The endpoint LSB is about 190.7 uV against the nominal 195.3 uV (run
cmp_noise, from two operating points of the ladder), a gain error of about
-2.4 %. The series resistors of the trimmed branches are shorter than 2R
(they are solved for binary weights with the calibration ladder's Thevenin
voltage below S_k), so the ladder loads its own nodes more than a plain
R-2R ladder. Calibration of gain is follow-on work, and every linearity
figure above is endpoint-fit.

The supply current after calibration is taken from the transient and
contains the buffer, the bias, the drivers and the disabled comparator. The
logic runs as a co-simulated model in the benches, so its current is not in
the transient. The routed logic draws 32.4 uW at its slow corner (1.08 V)
and 49.3 uW at its fast corner (1.32 V, -40 C) at 10 MHz with inputs that
toggle once in ten clocks (bench flow), at most 37.3 uA. With that added
the supply current at tt is at most 106.5 uA, against the limit of 250 uA.

## Model

The Verilog-A model (`model/pamlad_ladder.va`, `model/pamlad_buffer.va`,
compiled by OpenVAF with `make model`) is a resistor network of the
ladder, not a sum of bit weights. Every main leg is its switch pair and
its resistors between the references and its node, each calibration
ladder is its own network of legs, series resistors and split
termination, and each switch is a high-side and a low-side on-resistance.
The references keep their 1 Ohm source resistance in the benches. The
buffer is an offset and a cubic transfer curve.

The yield bench takes the model's parameters at each corner and mismatch
seed from the transistors. Three operating points of the extracted core at
that seed give every rppd device's resistance and every switch's
on-resistance, each resistor placed in the network by the nets that it
joins, and a DC sweep of the buffer at the corner gives its transfer. The
model is then calibrated through the logic in d_cosim, with a model
comparator whose held noise, correlated per-strobe noise and residual
offset are drawn from the seed.

| corner | held noise | per-decision noise | strobe correlation | offset mean, 3 sigma |
|---|---|---|---|---|
| tt | 13.86 uV | 18.92 uV | 0.411 | 0.006, 0.040 LSB |
| ss_1v08_m40 | 11.51 uV | 15.78 uV | 0.512 | 0.022, 0.013 LSB |
| ff_1v32_85 | 16.23 uV | 21.97 uV | 0.302 | -0.012, 0.131 LSB |

The sizes come from the cmp_noise and residual_offset runs of the sign-off
run of revision 1661753 and are held in `model/calibration.py`. The
1024 codes are then a DC sweep of the calibrated model, before calibration
at trim code 16 and after it. INL is endpoint-fit and DNL is the worst
|DNL| over the codes.

The sign-off run holds the yield rows at tt, as their limits set them.
`make yield` runs the same 200 seeds at all three corners outside CI. The
figures below come from its run on this revision, after the comparator
sizes above were taken from the sign-off run, and the agreement figures
from `signoff sim signoff/pamlad.toml agree` on this revision.

| figure, model, 200 seeds at 1.08 V | tt | ss_1v08_m40 | ff_1v32_85 | limit |
|---|---|---|---|---|
| seeds with INL after calibration at most 1 LSB | 100 % | 100 % | 100 % | at least 95 % |
| seeds with INL after calibration at most 0.5 LSB | 99.5 % | 99.5 % | 95.5 % | at least 95 % (stretch) |
| mean INL before and after calibration | 0.430, 0.307 LSB | 0.399, 0.269 LSB | 0.459, 0.354 LSB | |
| mean worst DNL before and after calibration | 0.517, 0.257 LSB | 0.517, 0.238 LSB | 0.518, 0.282 LSB | |
| seeds with a carry beyond 0.5 LSB | 0 % | 1.0 % | 4.5 % | |

The share of seeds with a carry beyond 0.5 LSB is higher here than the
cmp_noise estimate (1.9 % at ff_1v32_85), because the model's calibration
also draws the residual offset (3 sigma 0.131 LSB there). The agree bench
runs the model's calibration at the seed of a transistor run, sets the
trim codes that the model found on the transistor ladder (extracted core
and drivers) and on the model, and compares the calibrated 511 to 512 step
and the endpoint INL over the calibrate bench's codes.

| figure, model and extracted core, 2 seeds | tt | ss_1v08_m40 | ff_1v32_85 | limit |
|---|---|---|---|---|
| model against transistors, 511 to 512 step | 0.00004 LSB | 0.00006 LSB | 0.00019 LSB | at most 0.2 LSB |
| model against transistors, endpoint INL over the code set | 0.0003 LSB | 0.0003 LSB | 0.0015 LSB | at most 0.05 LSB (project) |

## Logic

The logic (rtl/) is a reset synchroniser, the calibration state machine
and the trim and code registers. Its bench runs the logic in d_cosim
against the ladder model and a model comparator in four cases: the
nominal ladder with a reset asserted again during b9's trials, branches
too heavy and too light, trims at both ends of the range (codes 0 and
31), and a comparator whose three strobes on the fifth trial disagree.
In every clock, in both phases, it checks every output against the
sequence under Operation (43,392 checks, none failed). done is not in the
co-simulation's 32-bit output vector, so it is checked through the code
register, which loads on the clock after done rises. A reset test in
Icarus starts with every input unknown, and no output of the logic is
unknown after reset.

The logic goes through the stock OpenROAD flow on ihp-sg13g2 (bench
flow) at its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a
5 % derate at 10 MHz.

| figure | value | limit |
|---|---|---|
| worst setup slack, slow and fast | 29.32 ns | at least 0 ns |
| worst hold slack, slow and fast | 0.13 ns | at least 0 ns |
| routing, DRC and antenna violations | 0 | 0 |
| density rules of the kit's deck, judged on the filled die | 13 | listed as pending |
| cells, flip-flops | 367, 56 | |
| die | 136.1 um by 136.1 um, 0.0185 mm2 | |
| power at 10 MHz, slow and fast | 32.4 uW, 49.3 uW | |

## Layout

The core (both ladders with their switch pairs) is drawn by
`layout/core.py` and measures 218.4 um by 236.8 um, 0.0517 mm2 (run
`signoff run signoff/core.toml` in the clean-clone CI of revision 6ece580:
no DRC error, LVS match, 6,522 fF of wiring capacitance). That is over
the plan's 0.04 mm2, because the rows of eight source pairs set the width
while the resistor rows are narrower. The
sampling capacitor of the comparator, about 0.015 mm2, is not part of the
core.

![Core layout](core_layout.png)

The picture is drawn from the GDS of `make layout` by `layout/picture.py`
(`klayout -zz -r layout/picture.py`).

The main ladder's units sit in one array with a dummy at each end of every
row and the series resistors of b8 to b10 in the middle, and the three
calibration ladders in a second array with their own dummies. The switch
pairs sit in rows below, with the eight source pairs of each S_k side by
side, inside a substrate ring. The references reach the pairs on TopMetal2:
VREFH as a bar below the pair rows with a column up to each of its via
stacks, VREFL as a bar over the first pair row with columns down to its
stacks. The columns of the two references interleave 13.14 and 13.36 um
apart and run side by side for 79 um, so they are 8 um wide and stand 5.14
um apart, which keeps TM2.bR's 5 um beside lines over 5 um wide. The sign-off
DRC does not judge that rule between two wide lines (pending list, row
drc_wide_line_space); `tests/test_layout_rules.py` applies the kit's
wide-line space rules, M1.e to TM2.bR, to the drawn core with shielding off
and finds no place (`make test` in the same CI run).

## Curves

![Trim sweep](trim_sweep.png)

Branch weight against trim code for each trimmed branch, with the
termination half in operation and in the search position, at tt (run
trim_sweep on the extracted core, `make plots`).

![Settling](settle.png)

Full-scale steps 0 to 1023 and back into 2 pF at tt (run settle on the
extracted core, `make plots`).

![INL and DNL before and after calibration](inl_dnl.png)

Endpoint-fit INL and DNL of the model before and after calibration for the
seed of median improvement among 200 at tt and 1.08 V (run `make yield`,
plotted by `make plots`).

![Post-calibration INL over 200 seeds](yield_histogram.png)

Post-calibration INL of the model over the 200 seeds at tt and 1.08 V
(run `make yield`, plotted by `make plots`).

## Open items

The items not met are listed in the pending list (`signoff/pending`),
which CI prints: the comparator's offset at ff_1v32_85 on both tails, the
share of power-ups whose carry misses 0.5 LSB from comparator noise at
ff_1v32_85, the trip point's move for a supply step at every corner, the
decision after a large trial at ss_1v08_m40, the core area against the
plan, and the density rules of the routed logic, which are judged on the
filled die. It also lists the design review's cases that no row covers
yet, and the row for the sign-off DRC, which does not judge the wide-line
space rules between two wide lines.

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

Figures from the sign-off run of this revision (`signoff run
signoff/pamlad.toml`), with the bench that made each. Every bench that holds
the core simulates the drawn core's extraction (capacitance only, fingers
merged); the other blocks are schematics. Corners are tt (1.20 V, 27 C),
ss_1v08_m40 (slow, 1.08 V, -40 C, resistors and capacitors at wcs) and
ff_1v32_85 (fast, 1.32 V, 85 C, bcs). Mismatch rows use fixed seeds. The
sign-off table marks these rows "on the schematic" because the blocks other
than the core are schematics.

| figure | tt | ss_1v08_m40 | ff_1v32_85 | limit | bench |
|---|---|---|---|---|---|
| calibration clocks | 120 | 120 | 120 | at most 128 | calibrate |
| major-carry DNL after calibration, without mismatch and 2 seeds | 0.037, 0.141, 0.180 LSB | 0.034, 0.159, 0.182 LSB | 0.040, 0.138, 0.180 LSB | at most 0.5 LSB | calibrate |
| endpoint-fit error over the code set | 0.142 LSB | 0.100 LSB | 0.167 LSB | at most 1 LSB | calibrate |
| supply current after calibration | 69.2 uA | 64.0 uA | 79.2 uA | at most 250 uA (tt) | calibrate |
| full-scale settling to 0.5 LSB, 2 pF | 140 ns | 136 ns | 117 ns | at most 300 ns | settle |
| buffer phase margin, worst level | 72.0 deg | 74.9 deg | 62.6 deg | at least 55 deg | buffer_loop |
| buffer endpoint error at 85 C | 0.011 LSB | 0.026 LSB | 0.010 LSB | at most 0.1 LSB | buffer_endpoint |
| comparator noise, held and per decision, estimate | 13.9, 18.9 uV | 11.5, 15.8 uV | 16.2, 22.0 uV | | cmp_noise |
| comparator noise, quadrature sum, estimate | 0.123 LSB | 0.102 LSB | 0.143 LSB | at most 0.25 LSB | cmp_noise |
| power-ups with a carry beyond 0.5 LSB from noise, estimate | 0.76 % | 0.19 % | 1.9 % | at most 1 % (project) | cmp_noise |
| comparator offset, mean and 3 sigma of 6 seeds | 0.006, 0.036 LSB | 0.023, 0.011 LSB | -0.011, 0.120 LSB | within 0.1 LSB (project) | residual_offset |
| wrong decisions after an 8 LSB trial | 0 of 12 | 0 of 12 | 0 of 12 | 0 (project) | comparator_memory |
| comparator current, enabled and disabled | 128 uA, 0.01 uA | 103 uA, 0.01 uA | 158 uA, 0.19 uA | at most 200 uA and 1 uA (project) | comparator_memory |
| held reference error, worst of three releases | 0.0061 LSB | 0.0113 LSB | 0.0092 LSB | at most 0.05 LSB (project) | held_reference |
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
budget leaves, and the comparator offset misses at ff_1v32_85; both stand
on the pending list.

The endpoint LSB is about 190.7 uV against the nominal 195.3 uV (run
cmp_noise, from two operating points of the ladder), a gain error of about
-2.4 %. The series resistors of the trimmed branches are shorter than 2R
(they are solved for binary weights with the calibration ladder's Thevenin
voltage below S_k), so the ladder loads its own nodes more than a plain
R-2R ladder. Calibration of gain is follow-on work, and every linearity
figure above is endpoint-fit.

The supply current after calibration is taken from the transient and
contains the buffer, the bias, the drivers and the disabled comparator. The
logic runs as a co-simulated model in the benches, so its current is not
included. The routed logic's power at 10 MHz will be added from the flow's
report, which is not built yet.

## Layout

The core (both ladders with their switch pairs) is drawn by
`layout/core.py` and measures 218.5 um by 236.8 um, 0.0518 mm2 (run
`signoff run signoff/core.toml`: no DRC error, LVS match, 6,543 fF of
wiring capacitance). That is over the plan's 0.04 mm2, because the rows of
eight source pairs set the width while the resistor rows are narrower. The
sampling capacitor of the comparator, about 0.015 mm2, is not part of the
core.

![Core layout](core_layout.png)

The main ladder's units sit in one array with a dummy at each end of every
row and the series resistors of b8 to b10 in the middle, and the three
calibration ladders in a second array with their own dummies. The switch
pairs sit in rows below, with the eight source pairs of each S_k side by
side, inside a substrate ring.

## Curves

![Trim sweep](trim_sweep.png)

Branch weight against trim code for each trimmed branch, with the
termination half in operation and in the search position, at tt (run
trim_sweep on the extracted core, `make plots`).

![Settling](settle.png)

Full-scale steps 0 to 1023 and back into 2 pF at tt (run settle on the
extracted core, `make plots`).

## Open items

The items not met or not built are listed in the pending list
(`signoff/pending`), which CI prints. The main ones are the Verilog-A model
with its yield and agreement rows, the logic bench, reset test and flow,
the comparator's offset at ff_1v32_85, and the share of power-ups whose
carry misses 0.5 LSB from comparator noise at ff_1v32_85.

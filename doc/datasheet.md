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

Schematic figures from the sign-off run of this revision (`signoff run
signoff/pamlad.toml`), with the bench that made each. Corners are tt (1.20 V,
27 C), ss_1v08_m40 (slow, 1.08 V, -40 C, resistors and capacitors at wcs)
and ff_1v32_85 (fast, 1.32 V, 85 C, bcs). Mismatch rows use fixed seeds.
The core is not drawn yet, so rows that the specification holds to the
extracted core are given on the schematic.

| figure | tt | ss_1v08_m40 | ff_1v32_85 | limit | bench |
|---|---|---|---|---|---|
| calibration clocks | 95 | 95 | 95 | at most 128 | calibrate |
| major-carry DNL after calibration, 2 seeds each | 0.243, 0.246 LSB | 0.247, 0.274 LSB | 0.234, 0.255 LSB | at most 0.5 LSB | calibrate |
| endpoint-fit error over the code set | 0.129 LSB | 0.100 LSB | 0.213 LSB | at most 1 LSB | calibrate |
| supply current after calibration | 69.2 uA | | | at most 250 uA (tt) | calibrate |
| full-scale settling to 0.5 LSB, 2 pF | 140 ns | 136 ns | 117 ns | at most 300 ns | settle |
| buffer phase margin, worst level | 72.0 deg | 74.9 deg | 62.6 deg | at least 55 deg | buffer_loop |
| buffer endpoint error at 85 C | 0.011 LSB | 0.026 LSB | 0.010 LSB | at most 0.1 LSB | buffer_endpoint |
| comparator noise, estimate | 0.199 LSB | 0.167 LSB | 0.231 LSB | at most 0.25 LSB | cmp_noise |
| power-ups with a carry beyond 0.5 LSB from noise, estimate | 11.4 % | 5.8 % | 18.5 % | at most 1 % (project) | cmp_noise |
| comparator offset, mean and 3 sigma bounds of 6 seeds | 0.031 to 0.078 LSB | 0.013 to 0.039 LSB | 0.028 to 0.134 LSB | within 0.1 LSB (project) | residual_offset |
| wrong decisions after an 8 LSB trial | 0 | 2 | 0 | 0 (project) | comparator_memory |
| held reference error at release | 0.013 LSB | 0.014 LSB | 0.011 LSB | at most 0.05 LSB (project) | held_reference |
| preamp phase margin, worst stage | 97.2 deg | 90.5 deg | 98.5 deg | at least 55 deg | preamp_loop |
| bias start-up | 0.33 us | 0.40 us | 0 us | at most 5 us | startup |
| trim step, smallest to largest | 0.475 to 0.546 LSB | 0.455 to 0.539 LSB | 0.479 to 0.550 LSB | 0.4 to 0.6 LSB (project) | trim_sweep |
| split-half shift, smallest to largest | 0.235 to 0.277 LSB | 0.222 to 0.272 LSB | 0.237 to 0.279 LSB | 0.2 to 0.3 LSB (project) | trim_sweep |
| reference movement over the trim range | 0.0014 LSB | 0.0016 LSB | 0.0020 LSB | at most 0.02 LSB (project) | trim_sweep |
| weight at trim code 16 against the reference | 0.063 LSB | | | at most 1 LSB (project, tt) | trim_sweep |
| superposition error, codes 511 and 1023 | 0.019 LSB | 0.032 LSB | 0.037 LSB | at most 0.05 LSB (project) | superposition |

Rows marked (project) are the project's own, set for the design review's
findings. A value of 0 us for the bias start-up at ff_1v32_85 means that
the currents had settled before the supply reached 90 %.

The endpoint LSB is about 190.7 uV against the nominal 195.3 uV (run
calibrate), a gain error of about -2.4 %. The series resistors of the
trimmed branches are shorter than 2R (they are solved for binary weights
with the calibration ladder's Thevenin voltage below S_k), so the ladder
loads its own nodes more than a plain R-2R ladder. Calibration of gain is
follow-on work, and every linearity figure above is endpoint-fit.

The supply current after calibration is taken from the transient and
contains the buffer, the bias, the drivers and the disabled comparator. The
logic runs as a co-simulated model in the benches, so its leakage is not
included.

## Curves

![Trim sweep](trim_sweep.png)

Branch weight against trim code for each trimmed branch, with the
termination half in operation and in the search position, at tt on the
schematic (run trim_sweep).

![Settling](settle.png)

Full-scale steps 0 to 1023 and back into 2 pF at tt on the schematic (run
settle).

## Open items

The items not met or not built are listed in the pending list
(`signoff/pending`), which CI prints. The main ones are the drawn and
extracted core, the Verilog-A model with its yield and agreement rows, the
logic bench and flow, the comparator's systematic offset at ff_1v32_85 and
its decision memory at ss_1v08_m40, and the comparator's noise, which meets
its own limit but still lets some power-ups miss the DNL limit.

Design failures
===============

Each failure met while the circuit, its layout, model, logic bench and flow
were built, with its cause and fix. Figures are from the run and corner
named, on the schematic unless the extracted core is named.

Core
----

Trim steps of b10 bent at ss_1v08_m40
   The coded legs of a calibration ladder draw a current from S_k that
   depends on how many trim bits are set, because each leg's driving point
   is about 3R. With a single switch pair at S_k, its 10 to 19 Ohm turned
   that current into a code-dependent drop, and b10's trim steps ran from
   0.33 to 0.70 LSB in the ladder model. Every S_k was then driven by four
   identical pairs in parallel, which gives 0.45 to 0.55 LSB in the model.

Superposition and b10's split shift with four pairs at S_k
   Four pairs still left the superposition error at 0.052 LSB at
   ff_1v32_85 and b10's split shift at 0.196 LSB at ss_1v08_m40, both just
   outside their rows, because b10's source resistance carries the largest
   weight. Eight pairs at every S_k give 0.019, 0.032 and 0.037 LSB of
   superposition error (runs ``superposition`` at tt, ss_1v08_m40 and
   ff_1v32_85) and split shifts of 0.222 to 0.279 LSB (runs
   ``trim_sweep``).

Superposition lost to the reference source
   With VREFH and VREFL through 1 Ohm, the sum of the single-bit weights
   missed codes 511 and 1023 by 0.55 to 0.77 LSB, because the reference
   drop follows the total ladder current and not the sum of the bit
   currents. The superposition row therefore judges the ladder with the
   sources at 1 mOhm (0.019 LSB at tt in run ``superposition``), and the
   1 Ohm figure is printed beside it as ``superposition_source_lsb``. The
   calibration sees the same source, so the drop at a carry is trimmed with
   the rest of the carry error.

Calibration trims wrong once n10 lost its wire estimate
   With the core's estimated wire loads removed (the drawn core replaces
   them), the calibrate bench found trims 17, 18 and 19 and a carry of
   0.571 LSB at tt, on the extracted core and on the bare schematic alike.
   Putting back the 20 fF on n10 alone gave 16, 16 and 16. The bench's
   largest time step of 20 ns did not resolve the trial decisions on a bare
   n10. At 5 ns both netlists give trims of 16 and a carry of 0.037 LSB in
   the same run time.

Layout
------

Port shorted to a split-termination node
   The split-termination nodes were first named h8a, h8b and so on, and
   h8b is also the gate port of b8's half. The extraction reported the port
   h8b with two rppd ends. The nodes are named split8a and so on.

Singular matrix from floating dummies
   Dummy resistors shorted end to end but left floating made the core-alone
   bench's operating point singular at every corner, so it converged only
   through ngspice's transient fallback. The dummies are tied to VSS tracks
   that reach the substrate ring.

Implant spacing at a 2.4 um resistor pitch
   At that pitch the pSD layers of neighbouring rppd units sat 0.04 um apart
   (pSD.b and EXTB.b errors). At 2.36 um they merge. Units of a different
   length (R_A) gave a Sal.d error, cleared with 0.64 um of extra space
   wherever the length changes.

Whole-circuit runs five to ten times slower on the extracted core
   Magic extracts each finger of a PCell transistor as its own device, so
   the core's 100 switch transistors came back as 2,400 and a settle run
   took 16 min 22 s against 1 min 58 s on the schematic. The benches now
   simulate the extraction with the fingers merged back into devices
   (``layout/merge_fingers.py``, run by ``make extract``), which keeps every
   wiring capacitor. The eight parallel pairs at each S_k share their nets,
   so the merge gives 58 devices. Settle then takes 5 min 44 s at tt. Merged
   fingers share one mismatch draw, which the kit scales with the whole
   device area, as for the schematic's multi-finger devices.

Sign-off run of 58 minutes on the extracted core
   With merged fingers the extracted core still carries 4,346 coupling
   capacitors between 318 nets. The sparse solver's factor then took about
   two thirds of each transient (the first microsecond of held_reference:
   109 s, against 37 s with KLU over the same 1,654 time points), and 183
   of the trim sweep's 201 operating points fell back to gmin stepping.
   The benches that hold the core run with KLU, which left every figure at
   tt unchanged to the printed digits. The eight parallel drivers of each
   trimmed branch became one driver eight times as wide
   (``spice/branch_driver.sp``), which takes 168 of 585 transistors out of
   every whole-circuit run. In cmp_noise the ladder copy that gives the
   endpoint LSB joins the circuit only for its two operating points, since
   it made every noise frequency point more than ten times slower. The
   offset bisection stops after ten steps (0.004 LSB), and held_reference
   and residual_offset take 5 ns and 2 ns as their largest steps, which
   gave the same figures at tt as 2 ns and 1 ns. With these the
   clean-clone CI took 30 minutes, 5 of them for the leg-polarity fault,
   which reran the trim sweep at every corner. That fault is now caught by
   the core-alone carry row of the core's own configuration, in 65 s. The
   calibrate bench's code windows last 0.6 us, which moves each code's
   level by at most 0.0006 LSB from the 1 us windows (calibrate runs at tt
   and ff_1v32_85 of the sign-off run).

Stale GDS checked after two layout runs at once
   The core's two layout faults run ``make layout`` at the same time, and
   the kit's PCell library writes its preprocessed modules under fixed
   names in the temp folder, where the two runs raced. A KLayout run could
   then end with status 0 without drawing, and LVS checked the GDS already
   in the build folder. About one run of the core's sign-off in four ended
   SIGNOFF FAIL this way. Every layout run now has a temp folder of its
   own, the GDS is deleted before drawing, and the target fails when no
   GDS or an empty one is written. KLayout also ends with status 0 after a
   ``sys.exit`` with a message, so ``layout/core.py`` exits with status 1
   on its errors, among them a missing PCell library and a PCell drawn
   empty. Five runs in a row of ``signoff run signoff/core.toml -j 2`` all
   ended SIGNOFF PASS, in 81 to 88 s each.

Reference columns 3.64 um apart on TopMetal2
   The VREFH columns (10 um) and VREFL columns (9 um) interleave 13.14 and
   13.36 um apart, centred on their via stacks, and run side by side for
   79 um, so 15 gaps of 3.64 um broke TM2.bR (5 um beside a line over 5 um
   wide with more than 50 um of parallel run). The sign-off DRC passed
   them: the kit's deck writes the rule as a separation between TopMetal2
   and its wide part, and KLayout's default shielding lets a wide line's
   own edge hide the pair, so two wide lines pass however close they
   stand. The columns are 8 um wide and 5.14 um apart; ``layout/core.py``
   fails when two columns stand closer than 5 um, and
   ``tests/test_layout_rules.py`` applies the kit's wide-line space rules
   (M1.e to TM2.bR) to the drawn core with shielding off.

Bias
----

Output current spread of -31 % and +35 % over the corners
   A beta multiplier in weak inversion gives a current proportional to
   T/R, so temperature alone spans a factor of 1.5. A second branch, whose
   current falls with temperature, is summed into each output leg. The
   outputs now stay within 8 % over the corners and crossings.

Start-up pull-up current
   The start-up pull-up at l = 20 um drew 288 nA after start-up. At
   l = 80 um it draws 71 nA at tt and start-up still takes only 0.4 us.

Buffer
------

Output stuck at VDD
   The non-inverting input was on the mirror side of the folded cascode.
   It was moved to the output side.

Loop gain of 44 dB at 0.10 V at ff_1v32_85
   The first-stage output drove the output gate directly, so it sat near
   0.19 V and left the NMOS cascode 0.12 V. An NMOS source follower now
   shifts the level between the two stages.

Output stage gain of 17 dB at 0.10 V and 85 C
   The NMOS output device reaches a gm/gds of only about 7 there, limited
   by DIBL, against the 25 dB allowed for. The first stage was made up for
   it with long, wide folding sinks and cascodes, and gives 50.9 to 54 dB
   hot.

Phase margin of 50 to 55 degrees
   A 2 kOhm nulling resistor left the right-half-plane zero too low. It is
   11 kOhm with about 1.18 pF of Miller capacitance.

First-stage gain of 43 dB at ss_1v08_m40
   A narrower level-shift follower pushed the PMOS cascode load into
   triode. The follower stays at 4/0.5 um and the resistor that sets the
   PMOS cascode gate was halved.

Tail headroom of 92 mV at 0.30 V, 1.08 V and -40 C
   The PMOS mirror devices were doubled in width, which gives 133 mV.

GBW of 9.9 MHz at ss and 85 C
   The Miller capacitor was 1.26 pF. It is 1.18 pF, which gives 10.4 MHz
   there while the phase margin at ff_1v32_85 stays at 62 degrees.

Comparator
----------

Noise of 0.52 LSB with a single signal path
   The first comparator compared one preamp chain with a latch reference
   held on a capacitor. The bias block's current noise, multiplied by 15 in
   the mirror, reached the output as 66 to 72 uV. A half-size replica of
   stage 1 on the same mirror, auto-zeroed on its own capacitor, now drives
   the latch's other input, so the bias noise is common to both sides.

Every decision came out 1
   Latch kickback of 37 mV landed on the held latch reference but not on
   the driven preamp output. With the replica driving both latch inputs
   alike, the kick is common.

Filtered mirror gate
   An RC filter on the mirror gate, bypassed until the first auto-zero,
   could not be slewed by 5 uA within the warm-up and drifted with kicks
   from the stage output. It was removed in favour of the replica.

Sampled bias noise of 40 uV
   The replica capacitor tied straight to ground sampled with a 21 ns time
   constant against 63 ns on the ladder side. A 3 kOhm rppd resistor under
   it matches the two.

Held reference error of 0.27 LSB at ss
   A replica switch scaled by the capacitance ratio matched injection at tt
   only. The main and replica switches are now equal, each with its own
   trimmed dummy, and a small kick device on the stage 1 output evens out
   the replica side's larger kick. The held error is 0.011 to 0.014 LSB.

Transient start failed at ss
   The storage nodes floated while the comparator was disabled, and the
   residual-offset bench's start failed. The auto-zero switches are closed
   while disabled.

Residual offset of 0.11 LSB sigma with mismatch
   Mismatch between the main and replica switches' injection (14 uV sigma)
   and the latch offset divided by only about 50 dB of preamp gain (10 uV)
   dominated. Stage 1 is now released first and stages 2 and 3 about 60 ns
   later through an RC delay, so stage 2 stores stage 1's injection, and a
   third gain stage raises the gain ahead of the latch to about 76 dB. The
   3 sigma spread is under 0.053 LSB at every corner, but a systematic
   offset grows to 0.081 LSB at ff_1v32_85 and the row misses there; it
   stays open.

Decisions inverted after the third stage
   Three inverting stages turned the decision over. The latch inputs were
   swapped.

Decision memory after a large trial
   After a large trial the next small one could be decided wrongly,
   because stage 1's output settles with its noise-limiting time constant
   and stages 2 and 3 come out of saturation slowly. Smaller stage 2 and 3
   loads (50 fF and 0.1 pF) removed the errors at tt and ff. At
   ss_1v08_m40 a 0.25 LSB trial right after an 8 LSB trial is still
   decided wrongly twice in eight (bench ``comparator_memory``). In the
   search the trial after an 8 LSB one is about 4 LSB, so calibration is
   not known to be affected, but the row stays open.

Supply current of 154.6 uA at ff
   Stage 2 was cut from 10 to 7.5 uA a side, and later to 3.75 uA a side
   when stage 3 took its share. The enabled current is about 148 uA at
   ff_1v32_85 against a budget of 150 uA, from a transient outside the
   sign-off benches (comparator and bias, less the bias block's own 8 uA);
   no row holds it yet.

Noise bench
   Subtracting two bench copies did not separate the ladder's term, so the
   deck reads the ladder resistor's own .noise contribution. Floating
   storage nodes are held at their operating point by 1 MH inductors,
   because 1 GOhm resistors let the dummy's gate leakage move g1 by 6.6 mV
   at 85 C and lower values closed a loop inside the noise band.

Comparator, second circuit
--------------------------

Mirrored bias noise on the first stage's load
   A PMOS mirror load on stage 1, even behind a 400 kOhm and 5 pF filter,
   let about 11 uV of the bias block's noise through at tt, because nothing
   on the unsampled other side cancels it. Stage 1 now has a resistor load,
   which keeps every bias term out of the signal path.

Offset from low gain ahead of the latch
   With three stages the six mismatch samples at tt spread from -0.26 to
   +0.11 LSB. Auto-zero holds stage 1's drain at its gate voltage of about
   0.25 V, so stage 1 gives only about 11, and the latch offset over a 46 dB
   chain was too large. A fourth auto-zeroed stage raises the chain to
   63 dB at tt.

Offset of 0.17 LSB at ff_1v32_85
   Coupling capacitors of 0.5 pF lost about 30 % of the gain of stages 3
   and 4 to gate capacitance, leaving 57 dB hot. With 1 pF couplings and a
   16 um by 1 um latch pair the offset was 0.074 LSB.

Wrong decisions from latch kickback
   At reset the latch input pair pulled the last stage's outputs down by up
   to 0.45 V. A fully steered output went below VSS, its auto-zero switch
   turned on, and the stored level moved by about 40 mV, so two decisions
   in eight went wrong at tt and at ff_1v32_85. Antiparallel NMOS diodes on
   the last two stages cleared tt, and 0.3 pF on the last stage cleared ff.
   At 0.5 pF ss_1v08_m40 failed, so stage 1's load capacitor was cut by
   12 %. The offset at ff_1v32_85 rose to 0.145 LSB with these changes and
   is 0.120 LSB with longer latch cross-coupled pairs, still over the row.

Held reference measured from an enabled comparator
   The co-simulated logic starts with its synchroniser at zero, so the
   state machine sat in reset and calibration started at 0.15 us, before
   the measured reset. The held-reference bench now lets the logic
   calibrate once and disable the comparator before the measured 3 us
   reset. The comparator also holds both plates of C_s at VSS while
   disabled.

One-sided loop break on a differential stage
   Breaking the stage 3 auto-zero loop on one side only read -1.7 dB of
   loop gain with no unity crossing, because the common mode has no loop
   gain. The preamp loop bench injects on both sides in antiphase.

Held reference against an unsettled b8
   The held-reference bench compares each release with the same release
   of a first calibration whose references settle during clock pauses.
   At the operating point the logic's outputs are all 0, so the first
   clock enables the comparator and b8 is released 100 ns later, with the
   C_s voltage still about 20 mV from its settled level. The clock now
   also stops after its first edge for the reset width plus the pause, so
   b8's first reference lasts 6.1 us. With references that settle, the
   bench reads 0.0009, 0.0072 and 0.0001 LSB at tt, ss_1v08_m40 and
   ff_1v32_85 (clean-clone sign-off run of revision 3a46591).

Supply rejection
----------------

Trip point moved 1.3 LSB by a 5 mV supply step
   Once g1 is held, stage 1's output follows VDD through its resistor load
   at about 0.6, while the diode replica on stage 2's other side follows
   it at 0.05. A 5 mV step 200 ns after release moved the trip point by
   1.32 LSB at tt, 1.15 at ss_1v08_m40 and 1.47 at ff_1v32_85 (bench
   ``supply_step``). Four first stages were tried and none was kept, so
   the row stays open. Their figures are from ``signoff sim`` runs of the
   comparator benches on the schematic.

Load current held from release
   Stage 1's load became a pmos source on a gate held on 2 pF to VDD,
   sampled from the bias diode and released with g1, and the replica took
   a 1/15 source on the same gate. The step moved the trip point by 0.020,
   0.004 and 0.039 LSB at tt, ss_1v08_m40 and ff_1v32_85. The held noise
   rose to 43.8 uV at tt, because g1 tracks the gate's noise above the
   C_s corner (about 0.8 MHz) only by moving the bottom plate along, which
   the ladder undoes after release.

Load gate sampled early in each auto-zero phase
   A one-shot of 0.5 to 0.7 us from the rising edge of az sampled the
   gate, so every auto-zero phase settled C_s to the held load and the
   held noise fell to 13.9 uV at tt. At enable the sample ended before the
   5 uA bias had slewed the 2 pF gate from VDD, and the plain trip point
   moved to -0.057 LSB at tt. With a gain near 28, stage 1 also recovered
   too slowly for the memory trials (3 wrong at ss_1v08_m40, 5 at tt).

Load gate sampled once after enable
   Sampling only in the first 1 to 1.2 us after enable removed the slew
   error (trip point within 3 uV of its auto-zero level at ss_1v08_m40),
   but the thin-oxide pmos gate leaks 0.23 nA at tt and 0.84 nA at
   ff_1v32_85 (a DC check at 0.65 V of gate drive). The held gate drooped
   and moved o1 by 0.64 mV in the 440 ns to the first decision at ff, about
   1.8 LSB by the fifth trial. The thick-oxide pmos would not leak but
   needs 1.24 to 1.29 V of gate drive for 5 uA, more than 1.08 V.

Local rail with a sampled reference
   Stage 1 and its replica were moved onto a rail held at a 0.81 V
   reference sampled with the stage 1 switch, driven by an nmos-pair
   amplifier and a pmos pass device. The step moved the trip point by
   0.008 LSB at tt and 0.004 LSB at ff_1v32_85, but 0.17 LSB at
   ss_1v08_m40. There the pass device needs its gate near 0.55 V at
   1.08 V and -40 C, which leaves the amplifier's input pair without
   headroom, the rail sits 3.5 mV off its reference and the plain trip
   point moves to 0.135 LSB. A wider pair and pass device made it worse
   (0.39 LSB). A rail that meets the row at ss needs an amplifier whose
   output reaches below its input level, such as a second gain stage, and
   a stability row of its own.

Gate current on g1 at 85 C
   The same DC check gives 0.39 nA of gate current on xm1 at ff_1v32_85
   with 0.25 V on its gate and drain, which on the 25 pF of g1 would move
   the trip point by about 36 uV over the 2.3 us to the last strobe. In
   the transient, g1 moved by 2 uV in the 440 ns after release at
   ff_1v32_85. The later trials were not probed, and no row judges them
   alone.

Logic co-simulation
-------------------

Simulation hung with Icarus
   Under d_cosim with Icarus (ivlng), ngspice spun in the library's step
   call as soon as the calibration state machine was part of the design,
   although small test modules ran. The logic is therefore built with
   Verilator through vlnggen.

Done aliased onto b1
   The Verilator shim reads each output bit with a 32-bit shift, so bit 32
   of a 33-bit output vector came back as bit 0. The wrapper's output
   vector is 32 bits wide and leaves out done, which rises on the clock
   after cmp_en falls.

Calibrate bench
---------------

Code input before done
   With the 120-clock sequence done rises at 23.15 us, after the first code
   window of the old bench at 22 us, so code 0 would have been applied
   during the search. The code file starts at 24 us, and the calibrate
   measurement fails when a code arrives before done.

Calibrate run of 5 minutes at tt
   ngspice takes the transient's print step (1 ns) as its largest time
   step when none is given. With a largest step of 20 ns the edges are
   still found by the breakpoints and the error control.

Model
-----

Switch resistances read at the wrong state
   In the first yield run (tt, sample 12) the trim and half switches to S_k
   read 7.1 Ohm in some operating points and 14.2 Ohm in others, because
   their source sat at VREFL when the branch was off. A third operating
   point measures each of these switches with its branch on, where it
   carries 14 Ohm as in operation.

Core run of 4.6 s with the buffer beside it
   With the buffer in the core's deck, its operating point needed gmin
   stepping over the whole circuit and its DC sweep solved the core again at
   every point. The buffer has a run of its own with a nodeset for each
   corner, which brought the core and buffer together to about 1.4 s a seed.

Held noise caught from the previous clock
   The held-noise source stepped on the rising clock edge, on which az also
   falls, so the held reference could take the previous clock's draw. This
   showed in the nominal tt run (seed 0), whose trims came out 15, 15, 14.
   The held noise now steps on falling edges, and a noise-free run gives
   16, 16, 16.

Model comparator's offset spread understated
   The model's comparator first took 0.036, 0.011 and 0.120 LSB as the 3
   sigma of the residual offset at tt, ss_1v08_m40 and ff_1v32_85. Those
   were earlier figures of the offset row, which judges the mean plus 3
   sigma, so at ff_1v32_85 the spread about the mean (0.131 LSB in the
   sign-off run of revision 1661753) was 9 % low. The sizes are the mean and
   the 3 sigma about it of that run's six samples at each corner.

Logic bench
-----------

Comparator model refused by OpenVAF
   The model comparator's threshold-width parameter was named edge, which
   is a reserved word of Verilog-AMS. It is named threshold_width.

Expected trims from ideal switches
   The nominal-ladder case first used the series resistors solved with
   ideal switches (0.875R, 0.970R, 1.017R). With 9.3 and 11.5 Ohm switches
   those give trims 15, 15, 14, not 16. The case uses the values solved
   with the switches (0.8787R, 0.9704R, 1.0165R).

Majority case expected by hand
   The majority case's trims were written as 17, 17, 16, but the nodal
   solve and the logic both give 17, 17, 18, because b10's upper bits see
   b8 and b9 each one code high. The expected trims come from the nodal
   solve.

Flow
----

Two slack lines in one section
   report_checks prints one path for each path group, the asynchronous
   recovery and removal group from rst_n as well as the clk group, so the
   first parser found two slack lines. It takes the worst over all paths
   and checks that each path has its slack.

Density rules on a small block
   The kit's deck reported 15 errors on a 165 um die, all from its
   whole-chip and 800 um window density rules. USE_FILL = 1 cleared
   TopMetal1 and TopMetal2 and left 12, and at 50 % utilisation 13 remain.
   These rules are judged on the filled die, so the bench prints them
   apart (pending list).

FLOW_HOME unset not caught
   With FLOW_HOME unset the check passed, because an empty path joined with
   Makefile found the project's own Makefile. The script requires an
   absolute FLOW_HOME.

Routing at the platform's tracks
   With the platform's own tracks and global-route settings a run took
   5.8 minutes, against 3.2 with tracks at 0.48 um by 0.42 um on Metal1 to
   Metal5 and a layer adjustment of 0.3.

Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan, again by a second reading of the plan, and a
third time on the built circuit (cases T1 to T12), followed by a fresh
reading of the revised plan (cases U1 to U6), and a run of the kit's
wide-line space rules with shielding off on the drawn core (case V1). Each finding below is a case worked through the plan that failed. The last
column names the test or run that covers it now, or says that nothing does
yet. Rows that are not covered, or whose row is not met, also stand on the
pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 22 24 8 24 18

   * - Case
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The second trim rail came from a divider that the calibration legs
       load.
     - tt without mismatch: the rail moves by 44 mV over the trim range, b8
       steps run from -2.0 to +9.6 LSB and the reference moves 16 to 29 LSB.
     - blocking
     - Each trimmed branch has a k-section calibration ladder whose five
       coded legs switch between S_k and VREFL, so its output resistance is
       R at every code and the reference does not move.
     - Rows ``trim_step_min``, ``trim_step_max`` and ``trim_reference_move``
       (bench ``trim_sweep``) at every corner, and the planted fault
       ``cal_leg_polarity``, which the core-alone carry row catches.
   * - R2
     - The series resistors R_A were set for each branch alone.
     - tt with stiff rails: trim code 16 leaves b9 3.9 LSB and b10 9.8 LSB
       above their references.
     - blocking
     - R_A of the three branches solved together on the whole ladder with
       the switch resistance (0.8787R, 0.9704R, 1.0165R).
     - Row ``trim_code16`` at tt (bench ``trim_sweep``).
   * - R3
     - Termination and split halves were tied to calibration as a whole.
     - tt: termination held high through the trials gives carries near
       -1 LSB; a shared half signal leaves b10's reference 0.5 LSB light.
     - blocking
     - The logic raises the termination only while the reference is sampled
       and moves each branch's half to VREFL only during its own trials.
     - Rows ``trim_split_min`` and ``trim_split_max`` check the half's
       shift; ``dnl_major`` and ``function`` check the sequence on
       transistors. Row ``logic_bench`` (bench ``logic``) asserts the
       termination and each half in every clock of the sequence, and the
       planted fault ``logic_half_left_low`` leaves the halves on VREFL.
   * - R4
     - Lower switch pairs scaled by weight.
     - ss_1v08_m40: a 5 Ohm high-to-low difference scaled to 2.56 kOhm at
       b1 makes the sum of single-bit weights miss V(511) by 0.6 to 0.7 LSB.
     - blocking
     - The same pair in every main leg, the termination and every S_k node
       (four in parallel there), with a high-to-low difference of at most
       5 Ohm at every corner.
     - Row ``superposition`` (bench ``superposition``) at every corner, and
       rows ``model_agree`` and ``model_inl_agree`` (bench ``agree``),
       because the model is a network with the reference sources outside.
   * - R5
     - The trial phase was counted as a kT/C sample.
     - ff_1v32_85: the ladder's noise reaches the latch over the preamp's
       bandwidth, 0.30 LSB against a planned 0.23 LSB.
     - blocking
     - First-stage noise bandwidth under 5 MHz at ff_1v32_85; the noise
       estimate runs .noise in the compare state with the ladder's Thevenin
       resistance and n10's capacitance and adds the sampled terms.
     - Row ``comparator_noise`` (bench ``cmp_noise``).
   * - R6
     - Buffer gain collapses at code 0 when hot.
     - ff_1v32_85 at 0.10 V: 50 dB of open-loop gain gives 1.1 LSB of
       endpoint error from the buffer alone.
     - blocking
     - Folded-cascode first stage with a level-shifting follower, at least
       48 dB at 0.10 V and 85 C with the input pair's source-drain voltage
       above 200 mV.
     - Row ``buffer_endpoint`` at 85 C (bench ``buffer_endpoint``);
       ``buffer_loop`` prints the gain at 0.10 V.
   * - R7
     - Reference-phase settling ignored the auto-zero path.
     - ss: C_s charges through R_out + R_AZ + 1/gm1 with a time constant of
       90 to 113 ns, leaving 0.3 to 1.3 LSB of a 50 mV step at release.
     - blocking
     - Time constant under 75 ns at ss, dummy-switch injection cancellation
       so that the auto-zero switch can be wide, reference phase of 7
       clocks.
     - Row ``held_reference`` (bench ``held_reference``) at every corner;
       ``dnl_major`` at ss. The second round replaced this fix (S1, S2).
   * - R8
     - The residual-offset budget did not close.
     - 10 uV of latch offset plus 20 uV of injection already exceed the
       19.5 uV allowed.
     - serious
     - 3 sigma sum of the first stage's residual, the latch term and
       injection under 19.5 uV.
     - Row ``comparator_offset`` (bench ``residual_offset``, 6 mismatch
       seeds at every corner). Met at tt and ss_1v08_m40 on the second
       comparator, missed at ff_1v32_85 (0.120 LSB after four recorded
       attempts), so it stands on the pending list.
   * - R9
     - CI time had no margin.
     - Nine calibrate runs of 10 minutes are at least 20 minutes of wall
       time on 8 workers.
     - serious
     - Calibrate run under 5 minutes at ss on one thread, with few codes
       and only the measured nodes saved; circuit faults aimed at short
       benches.
     - ``signoff sim signoff/pamlad.toml calibrate --corner ss_1v08_m40``,
       timed in the README; the CI wall time is recorded there.
   * - R10
     - Settling text stopped short.
     - 5.3 closed-loop time constants after slewing leave about 2 LSB.
     - minor
     - 6.7 time constants after slewing, about 205 ns in all.
     - Row ``settle`` (bench ``settle``), on the schematic until the core is
       drawn.
   * - S1
     - Comparator noise was missing from the DNL budget.
     - First circuit, 7 pF and 0.23 LSB of noise at ff_1v32_85: a seeded
       search gives 18 %, 11 % and 6 % of power-ups with a carry beyond
       0.5 LSB at ff_1v32_85, tt and ss_1v08_m40.
     - serious
     - Noise split into held and per-decision terms, C_s of 22 pF with
       24-clock reference phases, and the majority of three strobes on the
       fifth trial.
     - Bench ``cmp_noise`` prints both totals and, from the seeded search
       in ``measure/carry_search.py``, the row ``comparator_dnl_miss``:
       0.0076 at tt and 0.0019 at ss_1v08_m40 (met), 0.019 at ff_1v32_85
       (listed as pending, near the plan's floor). The yield bench draws the
       same noise and the residual offset into the model's calibration and
       gives 0 %, 1.0 % and 4.5 % of 200 seeds (tt, ss_1v08_m40,
       ff_1v32_85), reported beside it.
   * - S2
     - The first reference phase settled the top plate's kick, not a ladder
       step.
     - ss_1v08_m40, first circuit: n10 peaks at 384 mV when the auto-zero
       first closes and the 7-clock phase leaves 0.065 LSB on b8's
       reference, while a bench with a 50 mV step read 0.014 LSB.
     - serious
     - The reset state is b8's reference phase with the comparator enabled
       and auto-zeroed, so the kick settles during reset.
     - Row ``held_reference`` runs the calibration sequence through the
       co-simulated logic from a disabled comparator after a 3 us reset
       and judges the worst of the three releases.
   * - S3
     - A replica storing its input on twice C_s breaks the held budget.
     - ff_1v32_85, caps at bcs: 28 pF stores 14.0 uV and the held total
       reaches 25 uV.
     - serious
     - The first stage's other side is a driven diode-connected copy of
       stage 1 and stores nothing.
     - Bench ``cmp_noise`` runs .noise in the auto-zero state on everything
       frozen at release (held total 16.2 uV at ff_1v32_85, kT/C 15.8 uV).
   * - S4
     - Recovery at ss and the noise bandwidth at ff cannot both hold if a
       stage saturates.
     - An 8 LSB trial followed by -0.25 LSB at ss_1v08_m40 needs the
       previous trial to decay to 3 % in 300 ns.
     - serious
     - Limited-swing stages that never saturate; per-decision budget of
       23 uV at the bandwidth that recovery forces; correlated strobes in
       the search.
     - Row ``comparator_memory`` (no wrong decision at any corner); bench
       ``cmp_noise`` prints the per-decision total and the strobe
       correlation (22.0 uV and 0.30 at ff_1v32_85).
   * - S5
     - A model branch given only an output voltage and resistance misses
       most of the reference current.
     - tt with 1 Ohm references: such a branch draws at most 26 uA of the
       69 uA, and the model's INL is off by up to 0.13 LSB while the mid
       carry moves by 0.01 LSB.
     - serious
     - Each calibration ladder is modelled as its network, and a project
       row compares model and transistor INL over the calibrate codes.
     - The model's calibration ladders are networks with every resistor a
       parameter. Row ``model_inl_agree`` (bench ``agree``) compares the
       endpoint INL over the calibrate codes with the transistors at the
       same seed, at most 0.05 LSB.
   * - S6
     - The 1 Ohm INL line and the reference current were understated.
     - Network solve: VREFH supplies up to 69 uA at tt and 76 uA at bcs,
       and calibrated INL of 0.17 LSB becomes 0.32 LSB with the sources.
     - minor
     - 0.2 LSB booked for the sources.
     - Bench ``yield`` drives the model through 1 Ohm reference sources, as
       the calibrate bench drives the transistors.
   * - S7
     - Miss shares at tt and ss scaled every term like kT/C.
     - The ladder noise goes as the root of kTR times the bandwidth, with R
       at wcs at ss, and the LSB is the endpoint LSB.
     - minor
     - Shares computed for each corner in endpoint LSB.
     - Bench ``cmp_noise`` takes the endpoint LSB of its corner from two
       operating points of the ladder.
   * - S8
     - Logic current and the output formula.
     - The calibrate transient holds no logic current, and the port formula
       ignored the -2.4 % gain error (24 LSB at full scale).
     - minor
     - The datasheet states the gain error in the port table, says that
       the logic current is missing from the transient, and adds the
       flow's power report.
     - Datasheet, from bench ``flow`` (the routed logic's power at its slow
       and fast corners).
   * - T1
     - The comparator's trip point follows VDD after release.
     - tt: a 1 mV VDD step 200 ns after release moves the trip point by 0.27
       LSB; stage 1's resistor load follows VDD at 0.6 and the diode
       replica at 0.05.
     - serious
     - Both inputs of stage 2 must follow VDD alike. Four first stages were
       tried (design failures, Supply rejection) and none was kept.
     - Row ``supply_step`` (bench ``supply_step``, 5 mV step of either sign) at
       every corner. Not met: 1.15 to 1.47 LSB, on the pending list.
   * - T2
     - The core's layout faults were caught only when the layout built.
     - Two ``make layout`` runs at once raced on the PCell library's temp
       files, one KLayout wrote nothing and LVS checked the unpatched
       GDS (one run in four).
     - serious
     - Each layout run has its own temp folder, the GDS is removed before
       drawing and the target fails without one, and the script fails on
       an empty PCell.
     - ``signoff run signoff/core.toml`` five times in a row, all SIGNOFF PASS
       with both faults caught (design failures, Layout).
   * - T3
     - agree compares the model's network with itself.
     - tt seed 2: the model's own calibration finds other trims than the
       transistors, which model_agree cannot see.
     - serious
     - Compare the model's calibration with the calibrate bench's, decision by
       decision (U2).
     - Nothing yet; on the pending list.
   * - T4
     - Nothing gates the calibration itself.
     - All 200 seeds pass inl_yield uncalibrated, and dnl_major's seeds carry
       at most 0.45 LSB uncalibrated.
     - serious
     - Rows on the share of seeds with every carry within 0.5 LSB after
       calibration, and a fault that leaves the trims at 16.
     - Nothing yet; on the pending list.
   * - T5
     - flow_violations passes only by counting density apart.
     - The kit's filler with a temporary frame clears 7 of the 13 density
       rules.
     - serious
     - The kit's filler after the stock flow, with density counted in the
       violations.
     - Pending row ``flow_density`` (unchanged).
   * - T6
     - held_reference read a release transient.
     - ff_1v32_85: the release injection pulls n10 up by 1.8 uV through xm1's
       gate-drain capacitance while the true residue is about 0.
     - moderate
     - The bench reads the C_s voltage 50 ns after each release against
       the same release of a first calibration whose three references
       settle during clock pauses.
     - Row ``held_reference`` (bench ``held_reference``) at every corner.
   * - T7
     - The Icarus reset test sampled 18 moments.
     - Without the code register's reset the bits are unknown for a clock after
       done and the test reported 0.
     - moderate
     - Every output is checked on every change and clock edge from the
       assertion of reset into conversion.
     - Row ``logic_reset``, and the planted fault ``code_register_no_reset``,
       which it catches (10 unknown outputs).
   * - T8
     - The offset row judged one tail.
     - ff_1v32_85: mean -0.012 LSB and 3 sigma 0.131 LSB put the low tail at
       -0.144 LSB.
     - moderate
     - A second row bounds the low tail.
     - Rows ``comparator_offset`` and ``comparator_offset_low`` (bench
       ``residual_offset``, 6 samples). Both miss at ff_1v32_85, on the
       pending list.
   * - T9
     - The calibration ladders are not centred on the main array.
     - 0.1 % per 100 um moves b9 and b10 by 0.15 and 0.22 LSB before
       calibration.
     - moderate
     - Ladders placed so that each branch's centroid lies on the main array's.
     - Nothing yet; on the pending list.
   * - T10
     - LVS does not compare rppd sizes.
     - R_A of b10 drawn 0.36 um short passes LVS.
     - moderate
     - A 'tool:' pending row and an own comparison of extracted resistor sizes.
     - Nothing yet; on the pending list.
   * - T11
     - The drivers overlap at ff.
     - ff_1v32_85: the high switch turns on 37 ps before the low one is off and
       a 1023 to 341 step pulls VREFH down 32 mV.
     - moderate
     - Break-before-make drivers.
     - Nothing yet; on the pending list.
   * - T12
     - The disabled comparator leaks from n10.
     - ff_1v32_85: the off input switch with its far side at VSS draws 14 to 22
       nA from n10.
     - minor
     - The bottom plate is held at VREFL while disabled.
     - Rows ``function`` and ``comparator_off_current`` at every corner.
   * - U1
     - A short reset leaves b8's reference unsettled.
     - ss: from code 1023 after done a 1.5 us reset leaves 0.65 LSB.
     - serious
     - 3 us at every assertion, and the short-reset case starts from code 1023.
     - Nothing yet; on the pending list.
   * - U2
     - A noiseless model cannot be required to find the transistors' codes.
     - Offset and held error flip a code in about one calibrate run in six.
     - serious
     - Compare decision by decision within 0.05 LSB.
     - Nothing yet; on the pending list.
   * - U3
     - Reference noise and impedance were in no budget.
     - At 10 nV/rtHz per reference the miss share at ff grows from 3.7 to 6.6
       %.
     - serious
     - Datasheet limits on the references' noise, impedance and movement.
     - Nothing yet; on the pending list.
   * - U4
     - Calibration could run on a ramping supply.
     - A 200 us ramp to 1.32 V allows release while VDD rises 6.6 mV/us.
     - serious
     - Reset counted from VDD settled within 5 mV, and VDD within 5 mV in any
       2.3 us.
     - Nothing yet; on the pending list.
   * - U5
     - OUT shows the calibration and goes above full scale during reset.
     - The enable kick drives n10 to 384 mV at every reset.
     - moderate
     - OUT held at its code-0 level while the comparator is enabled.
     - Nothing yet; on the pending list.
   * - U6
     - The limit flag can rise falsely in the precise mode.
     - One search of three ends at 0 or 31 while the median is in range.
     - minor
     - trim_limit judges the median code.
     - Nothing yet (the precise mode is not built); on the pending list.
   * - V1
     - The reference columns on TopMetal2 broke TM2.bR, and the sign-off DRC
       did not show it.
     - The 10 um VREFH and 9 um VREFL columns stood 3.64 um apart over 79
       um at 15 places, where TM2.bR asks 5 um; the kit's deck shields the
       pair of two wide lines and passes them.
     - moderate
     - Columns 8 um wide and 5.14 um apart, and a column check in
       ``layout/core.py``.
     - ``tests/test_layout_rules.py``: the kit's M1.e, M1.f, M2.e to M5.f and
       TM2.bR with shielding off on the drawn core (no place found), and on
       four small cases; the tool row on the pending list.

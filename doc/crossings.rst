Crossing runs
=============

The sign-off corners pair slow transistors with cold, low supply and
resistors and capacitors at wcs, and fast transistors with hot, high
supply and bcs. The specification's ranges also allow the crossings below,
which are run outside CI by ``make crossings``. Every comparator bench and
each block's shortest bench were run at slow and hot and at fast and cold,
and each block's shortest bench at the other four, once and without
mismatch unless noted. Benches that
hold the core simulate its extraction.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Crossing
     - Corner
     - Command
   * - slow and hot
     - ss transistors, 1.08 V, 85 C, resistors and capacitors at wcs
     - ``signoff sim signoff/pamlad.toml ... --corner ss_1v08_m40 --at temp=85``
   * - fast and cold at low supply
     - ff transistors, 1.08 V, -40 C, bcs
     - ``signoff sim signoff/pamlad.toml ... --corner ff_1v32_85 --at vdd=1.08 --at temp=-40``
   * - slow and cold at high supply
     - ss transistors, 1.32 V, -40 C, wcs
     - ``signoff sim signoff/pamlad.toml ... --corner ss_1v08_m40 --at vdd=1.32``
   * - fast and hot at low supply
     - ff transistors, 1.08 V, 85 C, bcs
     - ``signoff sim signoff/pamlad.toml ... --corner ff_1v32_85 --at vdd=1.08``
   * - ff with wcs passives
     - ff transistors, 1.32 V, 85 C, resistors and capacitors at wcs
     - ``signoff sim crossings/pamlad_crossings.toml ... --corner ff_1v32_85_rwcs``
   * - ss with bcs passives
     - ss transistors, 1.08 V, -40 C, resistors and capacitors at bcs
     - ``signoff sim crossings/pamlad_crossings.toml ... --corner ss_1v08_m40_rbcs``

``crossings/pamlad_crossings.toml`` includes the sign-off configuration and
adds only the two corners with crossed passives, so it lies outside
``signoff/``. Two settings of ``--at`` are given as two options: written as
``--at vdd=1.08,temp=-40`` they are read as a sweep of vdd and refused.

Results
-------

Every figure below was read from the run folders under
``build/crossings/`` made by the commands above. A dash means that the
bench was not run at that crossing. The benches that hold the ladder
(settling, trim sweep, held reference) were run on the circuits of this
revision. The comparator benches at slow and hot and at fast and cold
(noise, memory, current, offset, preamp loop, supply step and held
reference) were run again on this revision, whose comparator holds its
bottom plate at VREFL while disabled, with the memory trials at +-0.1 LSB,
both offset tails and the held reference judged on the C_s voltage. The
buffer and bias benches at slow and hot and at fast and cold come from an
earlier revision's runs, whose buffer and bias are the same.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Figure (limit)
     - slow and hot
     - fast and cold
     - slow and cold, 1.32 V
     - fast and hot, 1.08 V
     - ff, wcs passives
     - ss, bcs passives
   * - buffer phase margin (at least 55 deg)
     - 75.8 deg
     - 66.5 deg
     - 71.1 deg
     - 61.7 deg
     - 74.4 deg
     - 68.0 deg
   * - buffer endpoint error at 85 C (at most 0.1 LSB)
     - 0.026 LSB
     - 0.004 LSB (-40 C)
     - 0.011 LSB
     - 0.008 LSB
     - 0.012 LSB
     - 0.036 LSB
   * - bias start-up (at most 5 us)
     - 0.21 us
     - 0.27 us
     - 0.24 us
     - 0 us
     - 0 us
     - 0.39 us
   * - full-scale settling (at most 300 ns)
     - 168.1 ns
     - 118.2 ns
     - 134.6 ns
     - 130.1 ns
     - 160.7 ns
     - 110.8 ns
   * - trim step, smallest to largest (0.4 to 0.6 LSB)
     - 0.460 to 0.539 LSB
     - 0.466 to 0.547 LSB
     - 0.481 to 0.545 LSB
     - 0.467 to 0.547 LSB
     - 0.482 to 0.544 LSB
     - 0.446 to 0.543 LSB
   * - split-half shift (0.2 to 0.3 LSB)
     - 0.225 to 0.272 LSB
     - 0.229 to 0.277 LSB
     - 0.239 to 0.276 LSB
     - 0.229 to 0.277 LSB
     - 0.239 to 0.275 LSB
     - 0.217 to 0.274 LSB
   * - comparator noise (at most 0.25 LSB)
     - 0.132 LSB
     - 0.111 LSB
     - --
     - --
     - 0.132 LSB
     - 0.112 LSB
   * - power-ups with a carry beyond 0.5 LSB (at most 1 %)
     - 1.3 %
     - 0.35 %
     - --
     - --
     - 1.3 %
     - 0.36 %
   * - wrong decisions on +-0.25 LSB trials after an 8 LSB trial,
       previous revision
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - wrong decisions on +-0.1 LSB trials after an 8 LSB trial (0)
     - 2
     - 0
     - --
     - --
     - --
     - --
   * - trip point moved by a 5 mV supply step (at most 0.1 LSB)
     - 1.58 LSB
     - 1.25 LSB
     - --
     - --
     - --
     - --
   * - comparator current, enabled (at most 200 uA)
     - 107 uA
     - 128 uA
     - 125 uA
     - 134 uA
     - 130 uA
     - 125 uA
   * - comparator offset, mean and 3 sigma of 6 seeds (within 0.1 LSB
       on both tails)
     - 0.037, 0.046 LSB
     - 0.011, 0.030 LSB
     - --
     - --
     - --
     - --
   * - preamp phase margin (at least 55 deg)
     - 106.5 deg
     - 101.8 deg
     - --
     - --
     - --
     - --
   * - held reference error, C_s voltage against settled references (at
       most 0.05 LSB)
     - 0.011 LSB
     - 0.0001 LSB
     - --
     - --
     - --
     - --

Every figure meets its limit except three comparator rows, each already
on the pending list for a sign-off corner. The share of power-ups with a
carry beyond 0.5 LSB is 1.3 % at slow and hot and at ff with wcs passives,
as at ff_1v32_85 (1.9 %). The supply step moves the trip point by 1.58
and 1.25 LSB at slow and hot and at fast and cold, as at every sign-off
corner. At slow and hot the first +-0.1 LSB trial after each 8 LSB trial
is decided wrongly, as at ss_1v08_m40. The crossings add no new case.

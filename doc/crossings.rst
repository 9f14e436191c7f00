Crossing runs
=============

The sign-off corners pair slow transistors with cold, low supply and
resistors and capacitors at wcs, and fast transistors with hot, high
supply and bcs. The specification's ranges also allow the crossings below,
which are run outside CI by ``make crossings``. Each block's shortest bench
and every comparator bench were run there once, without mismatch unless
noted. Benches that hold the core simulate its extraction.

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
``build/crossings/`` made by the commands above on the circuits of this
revision. A dash means that the bench was not run at that
crossing.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Figure (limit)
     - slow and hot
     - fast and cold
     - ff, wcs passives
     - ss, bcs passives
   * - buffer phase margin (at least 55 deg)
     - 75.8 deg
     - 66.5 deg
     - 74.4 deg
     - 68.0 deg
   * - buffer endpoint error (at most 0.1 LSB)
     - 0.026 LSB
     - 0.004 LSB
     - 0.012 LSB (85 C)
     - 0.036 LSB (85 C)
   * - bias start-up (at most 5 us)
     - 0.21 us
     - 0.27 us
     - 0 us
     - 0.39 us
   * - full-scale settling (at most 300 ns)
     - --
     - --
     - 160.7 ns
     - 110.9 ns
   * - trim step, smallest to largest (0.4 to 0.6 LSB)
     - --
     - --
     - not finished
     - 0.446 to 0.543 LSB
   * - split-half shift (0.2 to 0.3 LSB)
     - --
     - --
     - not finished
     - 0.217 to 0.274 LSB
   * - comparator noise (at most 0.25 LSB)
     - 0.132 LSB
     - not finished
     - 0.132 LSB
     - 0.112 LSB
   * - power-ups with a carry beyond 0.5 LSB (at most 1 %)
     - 1.3 %
     - not finished
     - 1.3 %
     - 0.36 %
   * - wrong decisions after an 8 LSB trial (0)
     - 0
     - not finished
     - 0
     - 0
   * - comparator current, enabled (at most 200 uA)
     - 107 uA
     - not finished
     - 130 uA
     - 125 uA
   * - comparator offset, mean and 3 sigma of 6 seeds (within 0.1 LSB)
     - 0.015, 0.046 LSB
     - not finished
     - --
     - --
   * - preamp phase margin (at least 55 deg)
     - 106.5 deg
     - not finished
     - --
     - --
   * - held reference error (at most 0.05 LSB)
     - not finished
     - not finished
     - --
     - --

Every figure that was run meets its limit except the share of power-ups
with a carry beyond 0.5 LSB, which is 1.3 % at slow and hot and at ff with
wcs passives, as at ff_1v32_85 (1.9 %). That row stands on the pending list
for the sign-off corner already, and the crossings add no new case. The
runs marked "not finished" were still running when this revision was made
(held_reference takes about 30 minutes a run on the extracted core), so
those crossings stay on the pending list.

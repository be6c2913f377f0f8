Error budget
============

The driver is a current source into a floating load, so Vod before trimming is the source current
times the load. We trim that product at every wake-up, which leaves two questions: whether the trim
range covers every untrimmed Vod the specification's ranges allow, and how far from 500 mV the loop
can stop. Every figure below is from the schematic netlists with the drawn trim array extracted in
place (with its wiring capacitance), unless a line says otherwise, and names the run that made it.
"The full run" is ``signoff run signoff/abbcal.toml`` as ``.ci/run`` ran it on a clean clone of
commit c6e60f0; "the crossings record" is ``make crossings`` on the same commit.

Untrimmed spread
----------------

The spread is given at a fixed code near the nominal calibrated one (code 63 at tt), as a share of
Vod there. Vod moves almost linearly with the code, so the shares hold over the range.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Source
     - Spread
     - Run
   * - Iref, 90 to 110 uA
     - -10 to +10 %
     - Vod follows Iref through the mirrors. code_sweep at tt in the full run: code 0 reads
       359.64 mV at 100 uA and 50 ohm and 418.70 mV at 110 uA and 53 ohm, a ratio of 1.164 against
       1.166 for the two factors.
   * - Load, 48 to 53 ohm
     - -4 to +6 %
     - The same code_sweep runs. The 20 kohm sense pair across the load costs 0.25 % and moves
       with it.
   * - Process and corner
     - -1.7 to +2.6 %
     - code_sweep at nominal Iref and load in the full run: code 0 at
       353.47 mV (ss_cold), 359.64 mV (tt) and 369.06 mV (ff_hot).
   * - Supply, 1.62 to 1.98 V
     - 1.4 to 2.8 %
     - code_sweep at ff and 85 C at both supplies (ff_hot in the full run, ff_hot_low in the
       crossings record): code 0 at 369.06 and 363.94 mV, code 127 at 649.79 and 631.41 mV. The
       high codes lose more at 1.62 V, where the switch cascode leaves the units less Vsd.
   * - Temperature, -40 to 85 C
     - 0.7 to 1.7 % span
     - The drift bench in the full run holds the code found at the corner's own temperature and
       reads Vod at both ends: spans of 1.23 % (tt), 0.73 % (ss_cold) and 1.74 % (ff_hot).
   * - Mismatch, 3 sigma
     - 0.7 %
     - The 10 mismatch samples of code_sweep at tt in the full run: code 0 between 358.12 and
       360.60 mV with a sigma of 0.84 mV, code 127 between 636.63 and 640.91 mV with a sigma of
       1.44 mV, 0.23 % each.

Multiplied up in the worst direction, with half of the supply and temperature spans either way, the
untrimmed Vod lies 18 % below to 23 % above its nominal value. At tt with nominal Iref and load the
codes span 359.6 mV (code 0) to 639.2 mV (code 127), 28 % below and 28 % above 500 mV. The range
rows check the two worst combinations directly: at Iref +10 % and 53 ohm code 0 reads at most
429.3 mV, and at Iref -10 % and 48 ohm code 127 reads at least 541.8 mV, over the three corners
(full run) and the five crossings (crossings record). That leaves about 27 codes of margin at the
bottom and 22 at the top.

Calibrated error
----------------

The loop stops at the first code that both comparators place inside the window, so the final Vod
lies between the window edges as the comparators see them. A step is smaller than the window less
both offsets, so the loop cannot jump over it.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Term
     - Size
     - Run
   * - Window, Vref- to Vref+
     - 497 to 503 mV
     - the specification
   * - Comparator residual offset, mean plus 3 sigma
     - 0.54 mV
     - offset_upper and offset_lower in the full run, 30 samples, worst at ss_cold. The part
       without mismatch is at most 0.09 mV, in steps of 16 uV (comp_offset without mismatch
       through ``signoff sim`` at tt, ss_cold and ff_hot on commit c5267b6: -0.02, -0.09 and
       -0.02 mV; the comparator, phase and reference cells and the bench have not changed since;
       at most 0.04 mV in the crossings record).
   * - Largest step
     - 2.23 mV (0.446 %)
     - step_max in the full run; the window less both offsets is 4.9 mV
   * - Gate-bus residue at smp after a step
     - 0.068 mV
     - step_residue through ``signoff sim`` on commit c6e60f0 at tt, ss_cold and ff_hot, at
       nominal Iref and load and at each pair of 90 or 110 uA with 48 or 53 ohm: 0.024 to
       0.068 mV, largest at ff_hot with 90 uA and 53 ohm
   * - Bottom-plate kick left at smp
     - 0.0006 mV
     - comp_timing through ``signoff sim`` on commit c6e60f0 at tt, ss_cold and ff_hot (peak kick
       0.17 to 0.60 mV, gone by smp)

The terms add linearly, so the calibrated Vod lies within 496.39 to 503.61 mV, 0.72 % either side
of 500 mV, against the 1 % of the specification. The whole-loop runs gave 497.90 to 501.81 mV over
the three corners (calibrate in the full run).

Two effects are outside this budget. The calibrated Vod drifts with temperature when the lane is
not recalibrated (the drift stretch row, -2.28 % at ff_hot read at -40 C, open). In PRBS7 at
400 Mb/s the least bit end lies 99.14 to 99.33 % of the long-run Vod at the three corners (the
eye_level stretch row in the full run, review finding R22), but 98.12 and 98.18 % at the two
crossings at 1.62 V and 85 C (crossings record), which stay open.

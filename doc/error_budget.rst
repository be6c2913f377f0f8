Error budget
============

The driver is a current source into a floating load, so Vod before trimming is the source current
times the load. We trim that product at every wake-up, which leaves two questions: whether the trim
range covers every untrimmed Vod the specification's ranges allow, and how far from 500 mV the loop
can stop. Every figure below is from the schematic netlists with the drawn trim array extracted in
place (with its wiring capacitance), unless a line says otherwise, and names the run that made it.
"The full run" is ``signoff run signoff/abbcal.toml`` as ``.ci/run`` ran it on a clean clone of
commit e8dbd22; "the crossings record" is ``make crossings`` on the same commit.

Untrimmed spread
----------------

The spread is given at a fixed code near the nominal calibrated one (code 60 at tt), as a share of
Vod there. Vod moves almost linearly with the code, so the shares hold over the range.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Source
     - Spread
     - Run
   * - Iref, 90 to 110 uA
     - -10 to +10 %
     - Vod follows Iref through the mirrors. code_sweep at tt: code 0 reads 363.66 mV at 100 uA
       and 50 ohm and 422.82 mV at 110 uA and 53 ohm, a ratio of 1.163 against 1.166 for the two
       factors.
   * - Load, 48 to 53 ohm
     - -4 to +6 %
     - The same code_sweep runs. The 20 kohm sense pair across the load costs 0.25 % and moves
       with it.
   * - Process and corner
     - -1.8 to +2.7 %
     - code_sweep at nominal Iref and load in the full run: code 0 at
       356.97 mV (ss_cold), 363.66 mV (tt) and 373.45 mV (ff_hot).
   * - Supply, 1.62 to 1.98 V
     - 1.8 to 2.3 %
     - code_sweep at ff and 85 C at both supplies (ff_hot in the full run, ff_hot_low in the
       crossings record): code 0 at 373.45 and 366.87 mV, code 127 at 655.90 and 640.89 mV.
   * - Temperature, -40 to 85 C
     - 0.8 to 1.25 % span
     - The drift bench in the full run holds the code found at the corner's own temperature and
       reads Vod at both ends: spans of 0.87 % (tt), 0.81 % (ss_cold) and 1.25 % (ff_hot).
   * - Mismatch, 3 sigma
     - 0.7 %
     - The 10 mismatch samples of code_sweep at tt in the full run: code 0 at 363.77 mV with a
       sigma of 0.85 mV, code 127 at 645.08 mV with a sigma of 1.57 mV, 0.24 % each.

Added up in the worst direction, the untrimmed Vod lies 18 % below to 21 % above its nominal value.
At tt with nominal Iref and load the codes span 363.7 mV (code 0) to 644.9 mV (code 127), 27 %
below and 29 % above 500 mV. The range rows check the two worst combinations directly: at Iref
+10 % and 53 ohm code 0 reads at most 433.9 mV, and at Iref -10 % and 48 ohm code 127 reads at
least 546.9 mV, over the three corners and the five crossings. That leaves about 25 codes of margin
at each end.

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
       through ``signoff sim`` at tt, ss_cold and ff_hot on commit c5267b6, whose benches are those
       of e8dbd22: -0.02, -0.09 and -0.02 mV; at most 0.04 mV in the crossings record).
   * - Largest step
     - 2.28 mV (0.455 %)
     - step_max in the full run; the window less both offsets is 4.9 mV
   * - Gate-bus residue at smp after a step
     - 0.093 mV
     - step_residue through ``signoff sim`` on commit c5267b6 at tt, ss_cold and ff_hot, at
       nominal Iref and load and at each pair of 90 or 110 uA with 48 or 53 ohm: 0.041 to 0.093 mV,
       largest at ff_hot with 90 uA and 53 ohm
   * - Bottom-plate kick left at smp
     - 0.0005 mV
     - comp_timing through ``signoff sim`` on commit c5267b6 at tt, ss_cold and ff_hot (peak kick
       0.24 to 0.51 mV, gone by smp)

The terms add linearly, so the calibrated Vod lies within 496.36 to 503.64 mV, 0.73 % either side
of 500 mV, against the 1 % of the specification. The whole-loop runs gave 496.95 to 502.95 mV over
the three corners (calibrate in the full run).

Two effects are outside this budget. The calibrated Vod drifts with temperature when the lane is
not recalibrated (the drift stretch row, -1.62 % at ff_hot read at -40 C). In PRBS7 at 400 Mb/s
the first bit after an edge ends 2.4 to 3.8 % below the long-run Vod, because the source drains must
be recharged after every crossing (review finding R22, the eye_level stretch row). Both are open.

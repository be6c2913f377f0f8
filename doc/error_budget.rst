Error budget
============

The driver is a current source into a floating load, so Vod before trimming is the source current
times the load. We trim that product at every wake-up, which leaves two questions: whether the trim
range covers every untrimmed Vod the specification's ranges allow, and how far from 500 mV the loop
can stop. Every figure below is from the schematic netlists with the drawn trim array extracted in
place (with its wiring capacitance), unless a line says otherwise, and names the run that made it.
"The full run" is ``signoff run signoff/abbcal.toml`` as ``.ci/run`` ran it on a clean clone of
commit c6e60f0; "the crossings record" is ``make crossings`` on the same commit. "The guard runs"
are ``signoff sim`` of the step_residue, comp_timing, comp_decision and drift benches at tt, ss_cold
and ff_hot on the working tree of commit cc623a5, with those benches as they now stand.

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
     - The same code_sweep runs. The sense pair across the load (W 0.35, L 7.2 each, 8.12 kohm
       at tt in the model's sense_res block run of model_agreement) takes 0.31 % of the source
       current and moves with the load.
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
   * - Off-switch leakage, part of the temperature span
     - 0 to 0.4 %
     - The lvt unit switches (W 6, L 0.35) leak when off. The drift bench in the guard runs reads
       the array's current at code 0, every switch off: 83.28 uA at ff_hot (0.66 uA a switch, 1.85
       times the mean unit current of 45.1 uA), 0.35 uA at tt and 0.0001 uA at ss_cold. The same
       bench at -40 C reads 0.056 uA (ff), 0.0011 uA (tt) and 0.0001 uA (ss), and at 85 C 83.28,
       9.78 and 0.80 uA. Near code 63 half of the switches are off, about 42 uA at ff_hot.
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
       0.068 mV, largest at ff_hot with 90 uA and 53 ohm. The guard runs read 0.053 (tt), 0.025
       (ss_cold) and 0.047 mV (ff_hot) at nominal Iref and load, and the residue_at_smp row
       holds it under 0.2 mV in every CI run.
   * - Bottom-plate kick left at smp
     - 0.0006 mV
     - comp_timing through ``signoff sim`` on commit c6e60f0 at tt, ss_cold and ff_hot (peak kick
       0.17 to 0.60 mV, gone by smp). The guard runs read 0.0001, 0.0006 and 0.0004 mV, and the
       kick_at_smp row holds it under 0.1 mV.
   * - Common-mode move between the two samples
     - 0.0004 mV
     - The comparator takes OUTP at the end of phase I and OUTN at smp, so a common-mode rise
       between those instants reads as that much less Vod. comp_timing in the guard runs reads the
       move of (OUTP + OUTN)/2 from 5 ns before the CLK fall to smp on the whole driver:
       -0.0001 (tt), +0.0004 (ss_cold) and +0.0001 mV (ff_hot), at the 0.0001 mV resolution of
       its reads.
   * - Comparator noise, 3 sigma
     - 1.43 mV
     - An estimate from ``.noise`` (the Comparator noise record, which names the commit of its
       ``make noise`` run): the noise that the end of phase I leaves on C4 against C1 and C2, and
       the open-loop noise over the first stage's noise bandwidth, in root sum and referred to Vod.
       It reads 1.19 (tt), 0.95 (ss_cold) and 1.43 mV (ff_hot), and errs high, because both parts
       still count the flicker noise that the auto-zero removes. The offset rows leave it out,
       because transient devices are silent.

Without the noise the terms add linearly to 3.61 mV, so the calibrated Vod lies within 496.39 to
503.61 mV, 0.72 % either side of 500 mV, against the 1 % of the specification. The whole-loop runs
gave 497.90 to 501.81 mV over the three corners (calibrate in the full run), and they are noiseless
too. Added linearly, the noise takes the sum to 5.04 mV, just over 1 %. Noise and mismatch are
independent, though, so we add the 3 sigma noise and the 3 sigma mismatch part of the offset
(0.45 mV, the offset less its 0.09 mV systematic part) in root sum, 1.50 mV, and the rest linearly.
That gives 4.66 mV (0.93 %), with each term taken at its own worst corner. The noise estimate is the
largest term after the window itself, so a lower-noise comparator is the place to win margin.

Two effects are outside this budget. The calibrated Vod drifts with temperature when the lane is
not recalibrated (the drift stretch row, -2.28 % at ff_hot read at -40 C, open). Off-switch leakage
is about a quarter of that span at ff_hot. The code found at 85 C (58) leaves 69 of the 127
switches off, which leak about 45 uA (the code-0 reading scaled, 0.45 % of the current), and that
current has gone by -40 C, against a span of 1.74 %. In PRBS7 at 400 Mb/s the least bit end lies
99.14 to 99.33 % of the long-run Vod at the three corners (the eye_level stretch row in the full
run, review finding R22), but 98.12 and 98.18 % at the two crossings at 1.62 V and 85 C (crossings
record), which stay open.

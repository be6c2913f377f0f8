Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was shown with a concrete
failing case, worked by hand from the specification, the plan and the kit's device data. Rows R1 to
R8 come from the first review, which changed the plan before design started. Rows R9 to R11 come
from a second reading of the plan and were checked against the design as built. Rows R12 to R16
come from a review of the revised plan (drawn array, crossings, comparator timing, range balance)
against the first cut's figures, and rows R17 to R23 were measured on the first cut itself. Rows
R24 and R25 were found while that round was built. Rows R26 to R37 come from the third review,
which read the drawn array and the plan's sections on the model, the logic and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - A PMOS-input common-mode amplifier with VCM at 0.80 V needs its tail above the 1.62 V supply
       at ss_cold. From power-up vmid is 0 V, the sink gate stays low and calibration times out.
     - blocks the function
     - nfet_01v8_lvt input pair in weak inversion with a PMOS mirror load, output on the VCM side.
       VCM lowered to 0.75 V.
     - cmfb_phase_margin at every corner; the calibrate rows, which start from a supply ramp with
       every node at zero
   * - R2
     - With the reference subtracted at the inverting input, V5 and V6 swing up to vbias + 0.78 V in
       phase II, above what a PMOS pair accepts at ss_cold, while phase I needs vbias of 0.15 V or more.
     - blocks the function
     - The subtraction moved onto V6: C2 goes from OUTN to OUTP and C1 from VREF to VSS, so V6 moves
       by (Vod - Vref)/2 around vbias. V5 only holds the auto-zero.
     - offset_upper, offset_lower; settle_down and cal_vod_down, which start at Vod near 777 mV
   * - R3
     - The common-mode loop has a gain near 100 through the sink. Compensated only by the sink gate
       it crosses near 1 GHz against a 30 MHz output pole, about 10 degrees of margin, and each code
       step upsets the common mode between the OUTN and OUTP samples.
     - blocks the function
     - Pole splitting at the sink, or a low-gm amplifier with a large output capacitor. Unity gain
       below 10 MHz and the common mode settled to 0.1 mV within 400 ns of a code step.
     - cmfb_phase_margin at codes 0 and 127 and Iref 90 and 110 uA; calibrate rows
   * - R4
     - C3 as a shunt capacitor at the output cannot make a two-stage amplifier of gain 3000 stable as
       a unity-gain buffer (it would need about 60 pF), so the stored offset is arbitrary.
     - blocks the function
     - C3 is a Miller capacitor with a nulling resistor across the second stage, switched in by S1c
       in phase I.
     - comp_phase_margin at every corner; offset rows
   * - R5
     - With standard-threshold bridge PMOS at ss_cold, 10 ohm takes 1 to 2 mm of width and about
       5 pF of gate in all, so the predrivers take about 3 mA. Gates crossing at mid-rail leave both
       PMOS off and vsrc runs up to VDD.
     - misses supply_current and transition
     - pfet_01v8_lvt top switches with the n-well at vsrc, taper near 4, PMOS gates crossing below
       0.3 V and NMOS gates above VDD - 0.3 V.
     - supply_current (tt) and transition (every corner); transmit also prints the least source Vsd
   * - R6
     - At 14.7 mA and 777 mV the source keeps 0.02 V above its knee at ss_cold, so the upper steps
       shrink below 0.32 %.
     - misses step_min
     - Headroom budgeted at code 127 with nominal Iref and load (13.3 mA), sources at Vov 0.15 V,
       bridge PMOS of 12 ohm or less, VCM 0.75 V.
     - step_min and step_max at every corner
   * - R7
     - With the kit's PMOS mismatch a 100 um2 unit has 0.59 % sigma, and the 63 to 64 carry reaches
       0.573 % at Iref +10 % and 53 ohm or 0.301 % at Iref -10 % and 48 ohm.
     - margin risk outside the locked conditions
     - Units sized near 250 um2 for 0.5 % sigma, long L in the mirror. The extremes with mismatch
       are a recorded run outside CI, and the model's yield run draws carry errors.
     - step_min_mismatch and step_max_mismatch (10 samples, tt)
   * - R8
     - A 1 kohm source impedance on IREF either changes nothing (in series) or adds vbp / 1 kohm,
       5.5 times Iref (as a shunt), so every bench would be wrong.
     - blocks every bench
     - IREF is a 100 uA sink with 1 Mohm and 10 pF in parallel and a ramped start. The lvt diode
       keeps the pin near 0.6 V at ss_cold, so the sink needs 0.3 V of compliance.
     - every bench; range_low and range_high
   * - R9
     - A layout extracted with capacitance only has no rail resistance. At the 63 to 64 carry bit
       6's units may sit only 0.28 mV of Vgs away from the rest before the step leaves its bounds,
       while one ohm of shared VDD rail at 5.3 mA drops 5 mV. step_min and step_max would pass on
       an array whose real carry step is out of bounds or reversed.
     - misses step_min on silicon
     - The netlist used for the step rows of the drawn array must include the resistance of its VDD
       and output rails (Magic's resistance extraction, or resistors computed from the drawn rails).
     - not built yet: the trim array layout is on the pending list with this rule
   * - R10
     - model_code and model_vod have only an upper limit. A signed difference of -9 steps or -3 %
       passes them although the model is far off.
     - hides a wrong model
     - code_error_steps and vod_error_pct of model_agreement are absolute differences, and the
       measurement is tested with the model both above and below the transistors.
     - not built yet: the model benches are on the pending list with this rule
   * - R11
     - wake read as a level restarts calibration forever if held high, and read by a 1 MHz clock it
       misses a short pulse, so the lane either never transmits or wakes uncalibrated.
     - blocks the function
     - A rising edge of wake, synchronised to CLK, starts one calibration. wake must stay high for at
       least two CLK periods and its level is otherwise ignored.
     - controller testbench (wake held high after done, and a one-clock pulse); the calibrate bench
       holds wake high to the end
   * - R12
     - Each code step moves one unit's channel charge net into vbp, which the Iref diode's 1/gm
       drives through about 1.1 nF (a time constant near 0.8 us). Vod at smp was 0.23 to 0.34 mV
       from its settled value, and cal_vod_up ended at 496.47 mV at ff_hot, below Vref-.
     - margin risk on cal_vod_up and cal_vod_down
     - The source gates hang on a bus driven by a diode at six times Iref (cell gate_bus), fed by a
       cascoded copy of Iref through a cascoded lvt NMOS 1:6 mirror. Residue at smp 0.041 to
       0.093 mV with the extracted array in place (step_residue through ``signoff sim`` on commit
       c5267b6, three corners, nominal and extreme Iref and load); cal_vod_up at ff_hot 497.85 mV
       in the full CI run. Supply current rises by about 0.6 mA.
     - step_residue at every corner; calibrate rows; supply_current
   * - R13
     - The offset budget root-summed a systematic offset with the random terms. The first cut had
       0.53 mV of offset without mismatch at ss_cold and 0.72 mV at ss -40 C with low res and cap,
       so the mean plus 3 sigma reached 1.24 mV. At ff_hot a 0.18 mV input flipped the output
       13 ns after smp, and at ss_cold a 1.2 mV input had 74 ns to spare.
     - margin risk on offset_upper and offset_lower
     - The plate move no longer kicks V6 (see R15). A 160 kohm res_high_po across the first-stage
       outputs shortens its recovery, and the first buffer inverter is auto-zeroed through a 50 fF
       capacitor, so the gap between vbias and its trip point leaves the budget. Systematic offset
       0.02 to 0.09 mV at the three corners and five crossings (comp_offset without mismatch,
       ``signoff sim`` and the crossings record, in steps of 16 uV). A 1 mV input resolves 193 to 244 ns
       before smp at the corners and 153 to 250 ns before it at the crossings (comp_decision through
       ``signoff sim`` on commit c5267b6, with both configurations).
     - offset_upper and offset_lower (30 samples at three corners); comp_decision; the crossings
       record
   * - R14
     - A carry allowance of 0.1 mV of VDD ignored mismatch, and with the carry's 3 sigma the 63 to
       64 step at nominal Iref and load came within a few hundredths of a percent of 0.32 %.
     - margin risk on step_min_mismatch
     - Common-centroid placement (bit 6 on a checkerboard), VDD mesh in met4 and met5 fed at the
       middle of both sides. The extracted mesh leaves 6.9 uV between any bit's mean VDD and the
       rest, against 0.05 mV (``make array-rails`` on commit fa85fcd).
     - array_step on the rc-extracted array (``signoff/trim_array.toml``); ``make array-rails``
       (``doc/trim_array_rails.rst``)
   * - R15
     - The bottom plates of C1 and C2 moved make before break: s2 and s2_b crossed mid-rail within
       0.1 ns at both edges, OUTP met OUTN and VREF met VSS, and about 1 pC left OUTP. Vod took a
       14 to 16 mV kick that at ss_cold settled to 0.1 mV up to 317 ns later, past smp.
     - margin risk on the calibrated rows
     - Break, share, make: s2_b opens with S1c, a share phase joins the two floating plates, and s2
       closes after it. C1 takes VSS and C2 takes OUTP in phase I, then VREF and OUTN, so the joined
       plates settle near the targets and the move draws almost no charge. Kick 0.24 to 0.51 mV
       peak, at most 0.0005 mV at smp, with 3.0 to 9.7 ns between break and make (comp_timing
       through ``signoff sim`` on commit c5267b6, extracted array in place).
     - comp_timing at tt, ss_cold and ff_hot
   * - R16
     - A crossing of passives against transistors cannot become a row through ``at``, which moves
       only temperature and supply.
     - a mended case would have no guard
     - The crossings run from ``crossings/abbcal_crossings.toml`` with the five crossing corners.
       A case that fails there gets a configuration of its own in ``signoff/`` or is listed in
       ``signoff/pending``.
     - ``make crossings`` (``doc/crossings.rst``)
   * - R17
     - Every irregular leaf cell was typed out by a generator as a grid of devices joined only by
       labels, so the comparator's topology could not be read in xschem.
     - project rule
     - Every leaf schematic but the trim array is drawn and edited by hand, with wires on the signal
       paths and the reason for each size beside its device. The generator is removed. The sorted
       netlists before and after the redraw are equal.
     - ``make netlists``; the trim array's own generator is checked by ``tests/test_schematics.py``
   * - R18
     - At the range rows' extremes code 0 lay about 12 codes below 500 mV (473.3 mV at ff 85 C with
       high res and cap) and code 127 about 31 codes above (566.5 mV at ss -40 C with low res and
       cap), and settle_down used 123 of 140 clocks.
     - margin risk on range_low and settle_down
     - Main source of 162 units (7.2 mA at tt), which leaves 25.5 codes at the bottom and 25.1 at
       the top at the worst crossings.
     - range_low, range_high, settle rows; the crossings record
   * - R19
     - The Iref diode used fingers of W 93 against the units' W 40, which could fall in another
       model bin, and the drift stretch row read -1.77 % at ff_hot.
     - stretch row missed
     - The diode is nine fingers of W 40 L 4 (a 44.4 uA unit) and the main source is built from the
       same finger. The W 93 fingers were not the cause (0.07 to 0.17 % more current per finger in
       the same bin). The drift comes from the Iref diode's Vsd, which is its Vsg and falls from
       0.70 to 0.52 V at ff from -40 to 85 C, while the sources stay near 0.85 V. The output
       conductance of the L 4 lvt devices turns that into 1.4 % of mirror ratio. drift now reads
       -1.00 % at tt, +0.44 % at ss_cold and -1.60 % at ff_hot, which still misses.
       With the cascode of R22 the units' Vsd is the vcas diode's Vsg less a switch's (0.43 V at
       tt), which falls at -40 C where the Iref diode's rises. The worst drift now reads -0.92 % at
       tt, -0.42 % at ss_cold and -2.28 % at ff_hot, read at -40 C (CI run on c6e60f0, schematic with the capacitance-extracted array). Making the
       units' Vsd follow the Iref diode's would take a vcas that tracks vbp less a switch's Vsg,
       which leaves the cascode no headroom at 1.62 V. Not mended.
     - drift (stretch)
   * - R20
     - The main source was 32 ``mult`` copies of one kit device, which were taken to share one
       mismatch draw and so to overstate its spread by the square root of 32.
     - project rule (the spread was right)
     - The kit scales each draw by 1/sqrt(l w mult), and a 40-draw operating point at tt gave
       0.0164 % with ``mult`` and 0.0155 % with separate instances, so the spread was not
       overstated. The main source is now 27 separate instances all the same, as the project's rule
       asks. One instance with fingers is refused, because the model bins end at a total W of 1010.
     - step rows with mismatch; the error budget
   * - R21
     - At ff_hot vbp and vsrc still crept about 0.3 mV per us at 15 us, so the 0 to 1 step was the
       largest of every sweep (0.556 % at ff 85 C with high res and cap, Iref 110 uA, 53 ohm).
     - margin risk on step_max
     - The faster gate bus of R12 settles within about 2 us of the end of the supply ramp. The same
       case now reads 0.521 % and 0.519 % for the first two steps, so code_sweep keeps its start.
     - code_sweep at ff_hot and at the crossings
   * - R22
     - In PRBS7 the first bit after an edge ended 2.3 to 3.8 % below the long-run Vod (eye_level
       96.25 % at ff_hot in the CI run on e8dbd22, 96.2 to 97.7 % over the corners and the
       crossings). At each crossing vsrc dips and vsnk rises by 150 to 190 mV. The sink's Miller
       capacitor sat on vsnk, so every crossing kicked vg and drew charge out of the outputs'
       common mode. While the loop restored the common mode, vsrc rose with it, and the 30 pF of
       source drains behind switches in their linear region took that charge from the load's
       current for a few nanoseconds.
     - misses the 1 % accuracy at 400 Mb/s
     - The cause was found by holding one part ideal at a time in transmit runs at tt outside CI
       (an ideal current source in place of the main source and array; the sink gate held by a large
       capacitor): each alone removed most of the shortfall, and each of the first tries (a skewed
       predriver, a cascode alone) stayed below 99 %. Three changes together: a selected switch's
       gate sits at vcas from gate_bus (a diode of five W 1 L 1.5 lvt fingers at 50 uA, with 12.3 pF
       to VDD) instead of VSS, so the unit switches and the main source's switch copies cascode the
       drains and vsrc holds 9.7 pF apart from the bridge (an ac probe of the top level at tt,
       outside CI); the sink's Miller capacitance comes from OUTP and OUTN (two 27 x 27 um MIM
       capacitors) instead of vsnk; and vsnk carries 10 pF like vsrc, so that the charge the two
       bridge tails move at a crossing cancels in the common mode.
       eye_level now reads 99.30 % (tt), 99.14 % (ss_cold) and 99.33 % (ff_hot) in the CI run on
       c6e60f0 (schematic with the capacitance-extracted array, as every figure of this row), and 98.12 % (ss_hot_low) and 98.18 % (ff_hot_low) at the two crossings at 1.62 V
       and 85 C, where the switches work in their linear region (crossings record of c6e60f0; on
       the pending list). The costs, from the CI run: transition 229 ps at worst (162 ps before; the
       outputs carry the Miller capacitors), range_high 542.3 mV at ss_cold (547.4 mV; the cascode
       takes headroom), supply current 2.10 mA at tt (2.02 mA), and the drift stretch row worse at
       ff_hot (R19).
     - eye_level (project stretch row, 99 %) in every CI run; transition; cmfb_phase_margin; the
       planted fault returns both Miller capacitors to VSS
   * - R23
     - The benches' own measurements had no tests. In transmit a failed edge measure kept the value
       of the edge before it.
     - hides a wrong figure
     - Every figure of code_sweep, transmit, cmfb_loop, comp_loop and calibrate is computed from
       the waveform by ``benches/measure.py``, which the bench runs as its post step and the tests
       run on signals with known answers. The comp_offset search is tested by running the bench
       deck on ideal comparators with known offsets, and the array_steps step extraction by running
       its deck on an ideal array with known steps.
     - ``tests/test_measure.py``, ``tests/test_comp_offset.py``, ``tests/test_comp_benches.py``,
       ``tests/test_array_steps.py``
   * - R24
     - The first drawn array ran vbp beside code_b0 in every row (218 fF). With the array in place,
       code_sweep read steps from 0.156 to 0.691 %, alternating with bit 0.
     - misses step_min and step_max
     - vbp runs under VDD met3 with a VDD track and spine as shields, leaving 4 fF to code_b0.
     - code_sweep with the extracted array in place
   * - R25
     - Magic extracts each of the 508 unit fingers and the 265 shorted dummies as devices, so a
       whole-IP bench with the array in place ran three times slower than on the schematic, and
       calibrate at ss_cold would pass the 8 minute bound.
     - CI time
     - ``make merged`` extracts the array with capacitance and merges the parallel fingers
       (``scripts/merge_fingers.py``); ``signoff/abbcal.toml`` reads that netlist, which signoff
       holds to the schematic and to Magic's capacitance.
     - every whole-IP bench; ``tests/test_merge_fingers.py``
   * - R26
     - The benches that guard R12, R13 and R15 (step_residue, comp_timing, comp_decision) stood in
       the configuration with no row on their figures, so CI did not run them, and a change that
       brought back the residue, the kick or a late decision would have passed CI.
     - a mended case has no guard
     - Project rows at every corner: residue_at_smp (at most 0.2 mV), kick_at_smp (at most
       0.1 mV) and decision_lead (at least 100 ns). Their runs at tt, ss_cold and ff_hot on the
       schematic with the extracted array read residues of 0.053, 0.025 and 0.047 mV, kicks of
       0.0001, 0.0006 and 0.0004 mV and leads of 207.7, 244.0 and 193.0 ns. comp_decision searches
       fewer points, which cuts its run to about 2 minutes.
     - residue_at_smp, kick_at_smp and decision_lead in every CI run
   * - R27
     - The lvt unit switches (W 6, L 0.35) leak when off at ff and 85 C, about 90 uA at code 0
       (two steps), and the leakage was in no budget.
     - budget gap, stretch row
     - The drift bench prints the array's current at code 0, every switch off: 83.28 uA at
       ff_hot (0.66 uA a switch), 0.35 uA at tt and 0.0001 uA at ss_cold, and 0.056 uA at ff and
       -40 C. The error budget has a row for it and the drift diagnosis names it. The model's bit
       currents are measured at the corner, so they hold it. A longer switch waits for the drift
       work.
     - drift in every CI run (printed figures); error budget
   * - R28
     - The comparator benches drive each comparator through 25 ohm, but on the top level the
       common mode of OUTP and OUTN is held only by the common-mode loop and 2 pF per pin, and the
       comparator reads OUTP at the end of phase I against OUTN at smp, so a common-mode move
       between those instants reads as Vod.
     - misjudges the offset rows slightly
     - comp_timing prints the common-mode move between the two instants on the top level: -0.0001,
       +0.0004 and +0.0001 mV at tt, ss_cold and ff_hot. The error budget counts it, and a project
       row holds it to 0.1 mV.
     - cm_move_at_smp in every CI run
   * - R29
     - The seven code-line inverters are kit standard cells with VGND at vcas and VNB at VSS. In a
       standard-cell row the tap cells tie VNB to VGND, which would short vcas to the substrate.
       SPICE cannot show it.
     - blocks the function on silicon
     - The top level (the comment over the code lines) and the plan say that these inverters sit
       in the analog area with their own vcas rail and substrate taps, never in a tapped row.
     - no run can show it; the top level's comment and the datasheet's layout notes
   * - R30
     - The code_b0 met3 spine, about 480 um on one 2.1 um2 switch gate, stood near Magic's
       sidewall antenna limit, and signoff runs no antenna rule.
     - silicon risk
     - The spine is bridged in met4 at its gate, so the met3 that the gate sees while met3 is
       etched is short. ``make antenna`` runs Magic's antenna check on the array and writes
       ``doc/trim_array_antenna.rst``: no violation, the worst ratio in metal3 at 193.2, 48.3 % of
       the limit.
     - trim_array's DRC and LVS in every CI run; the antenna record
   * - R31
     - ``make merged`` wrote its capacitance-only extraction to the path of the rc netlist, so a
       later reader of that path got no resistors.
     - misjudges a record
     - The capacitance-only extraction goes to ``build/extracted_c``.
     - ``make array-rails`` after ``make all``
   * - R32
     - Two whole-loop transistor runs from the end codes at each corner, with the model fault's
       reruns, would have added 85 to 110 core-minutes to CI.
     - CI budget
     - The transistor runs start six codes short of the model's final code on the walk's side and
       run in parallel, bounded by 30 clocks; settle_up and settle_down judge the long walks. The
       README lists the CI runs with their core-minutes.
     - model_loop_done in every CI run; CI time in the README
   * - R33
     - One nominal run per corner gives only the systematic comparator offsets and exact bit
       currents, so every draw would stop inside the window and yield_pct would read 100 % whatever
       the mismatch; a point estimate also overstates the yield of a finite sample.
     - misjudges model_yield
     - model_yield draws its own block mismatch with fixed seeds (the comparator flip search at
       twelve seeds, 101 to 112; one mismatch operating point of the array for its 127 unit
       currents, with a second seed to prove that the draw took effect), then 10,000 parts with
       seed 20261225. A part counts only if it ends with done and Vod within 1 %, and yield_pct is
       the one-sided 95 % lower confidence bound.
     - model_yield at every corner; the bound's known-answer tests in
       ``tests/test_model_figures.py``
   * - R34
     - The model re-extracted its parameters from the faulted netlist, so a slip inside a block
       moved the model and the transistors together, and no model row could catch it.
     - the required model fault cannot be caught
     - Each block is driven at its own pins in the model's block runs. The planted fault swaps the
       code lines of bits 4 and 5 in the top level, which those runs cannot see.
     - the fault code_lines_4_5_swapped on model_code
   * - R35
     - One supply slope for the whole current put code 98 at 1.62 V, 90 uA and 48 ohm about
       6.2 mV high at ff and 85 C, and model_agreement ran only at each corner's own supply.
     - misjudges model_yield and the datasheet's records
     - A supply slope for the main source, one for each bit and one for each of the two
       coefficients of the pair loss (at codes 63 and 127), each read at Iref 90, 100 and 110 uA,
       because the first recorded run at 1.62 V ended 3 codes apart with the slopes read at
       100 uA alone. ``make crossings`` runs model_agreement at ff, 85 C and 1.62 V, the model's
       blocks at 1.98 V.
     - the crossings record
   * - R36
     - A datasheet with min and max over tt, ss_cold and ff_hot only would hide the misses at
       1.62 V and 85 C, and KLU, which the configuration sets for every run, breaks .noise.
     - overstates the part
     - The datasheet takes min and max over the CI corners and the crossings record and prints
       the misses. ``make noise`` runs the comparator's .noise without KLU and writes its record;
       the kit's poly resistors carry thermal noise in it.
     - the datasheet; the noise record
   * - R37
     - calibrate sets ``chgtol=1e-13 bypass=1`` for speed. At ff_hot they leave up to 0.76 mV of
       numerical wander within a clock, more than a settling read or a model comparison can
       resolve.
     - misjudges fine reads
     - calibrate keeps the options, as it reads only the final code and Vod, and says so in its
       comment. model_agreement runs the same deck with ngspice's default settings.
     - model_agreement in every CI run; calibrate's comment

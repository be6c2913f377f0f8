Design failures
===============

Each entry is a failure met while the first cut was built, with its cause and the fix taken. Block
runs were made by hand at tt, ss_cold and ff_hot with the kit's default passives, unless the entry
names a bench run through ``signoff sim``.

Bias and sources
----------------

Trim units too small for the kit's lvt mismatch
   The plan sized the units near 250 um2 from the pfet_01v8 mismatch coefficient (5.86 mV um). The
   kit gives pfet_01v8_lvt 10.9 mV um, so 250 um2 gives about 0.7 % sigma. The units are now W 160
   L 4 (640 um2). A 200-unit mismatch run gave 0.30 % sigma at tt and 0.36 % at ss_cold. The gate
   load on vbp grew to about 1 nF.

vbias too low
   vbias came out at 0.28 to 0.33 V, because res_high_po at 0.35 um is about 1.06 kohm per um, less
   than assumed. The resistor was lengthened from 28.5 to 38 um, which gives 0.37 to 0.43 V.

Main source rejected by the models
   One device of W 30480 has no model bin, so ngspice refused it. The source is now 32 copies of
   W 920 on the kit device (mult), and its switch 2 copies. The main source is not matched to the
   units, so the shared mismatch draw is harmless.

Code 0 too close to the range limit at ff_hot
   At ff_hot the main source has more Vsd than the diode, and code 0 reached 491 mV at Iref +10 %
   and 53 ohm against the 500 mV limit. The main source was cut to 184 units, which gives 473 mV.

Single main-source instance refused
   The model bins select on the total W (up to 1010 um), so one main source of W 7360 nf 184 has no
   model. The main source is 27 instances of 24 fingers.

Two-stage copy of Iref drifted
   A plain copy of Iref into the NMOS diode of the gate bus was off by 1.7 to 2 % at ff_hot and moved
   by up to 0.8 % over temperature, because its Vsd differed from the Iref diode's. Both mirrors are
   now cascoded.

Cascode starved at ff_hot
   The Iref diode's Vsg is only 0.53 V at 85 C, and a nine-finger cascode left itself 0.17 V. An
   18-finger cascode with a vcp diode nine times denser fixed it.

calibrate could not start at ff_hot
   With nfet_01v8 in the cascoded NMOS mirror, ngspice stopped with a time step too small at
   0.1 ns, while DATA rises before VDD. With nfet_01v8_lvt the run starts.

Bias copies rose
   The lower Vsd of the cascoded Iref diode raised the copies MC, MB and MN by 3 to 6 %, so their
   widths were trimmed to W 17, 34 and 68.

Drift worse with the switch cascode
   With the switches of R22 as cascodes, each unit's Vsd is set by vcas (the vcas diode's Vsg less
   a switch's, 0.43 V at tt) and falls at -40 C, where the Iref diode's Vsd rises. The drift
   stretch row went from -1.62 to -2.28 % at ff_hot, read at -40 C (CI runs on e8dbd22 and
   c6e60f0, schematic with the capacitance-extracted array). A vcas that follows vbp less a
   switch's Vsg would cancel it, but leaves the cascode no headroom at 1.62 V. Not mended; the row
   stays on the pending list.

Common-mode loop
----------------

Loop-gain sign in the double-injection bench
   The first current-injection term had the wrong sign. The formula was checked on a small circuit
   with a known loop gain (0.833) before the cmfb_loop bench used it.

Bridge and predriver
--------------------

Slow smp edge
   Two inverters after the smp ramp gave a 1.9 ns edge. Four inverters give 0.23 to 0.40 ns.

smp too early
   With an 18 x 18 um MIM capacitor the smp delay was 188 ns at tt. A 21 x 21 um capacitor gives
   247 ns (225 to 289 ns over corners and Iref +-10 %).

Unequal bridge delays at ss_cold
   The rise and fall delays of Vod differed by about 130 ps, because the series PMOS of the input
   NOR (W 4) was weak. At W 8 the delays are 378 and 355 ps at tt.

Bit ends short in PRBS7
   The first bit after each edge ended 2.3 to 3.8 % below the long-run Vod at 400 Mb/s (eye_level
   96.25 % at ff_hot in the CI run on e8dbd22). The sink's Miller capacitor hung on vsnk, which
   jumps by about 190 mV at every crossing, so each crossing kicked vg and pulled charge out of the
   outputs' common mode. While the loop brought the common mode back, vsrc rose with it, and the
   30 pF of source drains behind switches in their linear region took their charge from the load's
   current for a few nanoseconds. The first tries, a skewed predriver and a cascode alone, stayed
   under 99 %. Three changes together meet it: the selected switches' gates sit at vcas (gate_bus)
   so that they cascode the drains, the Miller capacitors come from OUTP and OUTN, and vsnk carries
   10 pF like vsrc, so that the charge the two bridge tails move at a crossing cancels in the common
   mode. Design review R22 gives the figures.

Comparators
-----------

No model for short lvt PMOS
   pfet_01v8_lvt at L 0.15 failed to load, because the kit's lvt PMOS starts at L 0.35. Those
   devices now use L 0.35.

First cut with 31 dB of gain
   nfet_01v8 loads of W 1 L 1 sat at 0.8 V and left the input pair with 0.17 V of Vsd, in triode.
   lvt loads, input-pair wells at VDD and long bias devices give 70 to 73 dB.

Late decisions after the bottom-plate move
   Small C2 transmission gates switched several ns after C1's switch and kicked V6 by 35 to 55 mV,
   and the first stage had not recovered by smp. Wider transmission gates and C1 switches and a
   20 uA tail fixed it.

Offset grew with a wider second stage
   Widening the second-stage NMOS to W 32 for gain slowed the phase-II decision, and the nominal
   offset reached 0.8 to 1.4 mV at ss_cold. It is back at W 8, and the gain comes from a W 40 L 2
   input pair.

Offset read too early in the bench
   At the second smp edge vbias was still recovering from the start-up charge of the V6 nodes, and
   the corner offsets came out at -1.2 to +0.8 mV. comp_offset now reads the fourth edge.

Overlapping bottom-plate switches
   s2 and s2_b came from one node through one and two inverters, so at the CLK fall OUTP met OUTN
   and VREF met VSS for about 0.85 ns at ss_cold, and the move drew about 1 pC from OUTP. They are
   now non-overlapping with a share phase between them, and the OUTP side has local inverters. A
   plain non-overlap would have turned both PMOS halves on during the gap.

Slow recovery after the plate move
   C1 reached VSS through an NMOS faster than C2 reached OUTP through a PMOS, so V6 dipped about
   100 mV at ss_cold and the open-loop first stage stayed displaced for hundreds of ns. Swapping
   the plate connections and joining the plates first removed the glitch, and a 160 kohm resistor
   across the first-stage outputs shortens the recovery from what is left.

Buffer threshold above the auto-zero level
   amp_out sits at vbias in phase I, but the buffer inverter trips near VDD/2, which left 0.1 to
   0.2 mV of offset even with an ideal plate move. The first inverter is now auto-zeroed through a
   50 fF capacitor.

Minimum read from unset entries
   In comp_decision, ``vector(4)`` starts as 0 1 2 3, so missing leads read as 2 ns. The test caught
   it, and a pairwise minimum replaces it.

Trim array layout
-----------------

Kit generator called directly
   Calling ``sky130::sky130_fd_pr__pfet_01v8_lvt_draw`` directly in batch drew doubled rows of poly
   contacts and taps, 86 Magic DRC errors in one device. ``magic::gencell`` runs the kit's defaults
   and checks in internal units and gives clean devices.

Resistance extraction too slow
   With guard-ring contacts all round and via3/via4 arrays, Magic took 14.5 minutes and gave 212,000
   resistors, and array_steps timed out after 19 of 127 steps. Ring contacts on a fifth of each side,
   one via3/via4 per unit, KLU and ``alter`` bring it to about 4 minutes of extraction and about 1 s
   per operating point.

Narrow VDD trunk
   A 10 um met5 trunk left about 2.5 mV between the port and the units at full scale, and the steps
   fell from 0.431 % to 0.427 % over the first 19 codes. The trunk is now 18 um of met4 and met5
   with a 40 um top bar, leaving 1.24 mV.

vbp coupled to code_b0
   The vbp track ran beside code_b0 in every row (218 fF). In code_sweep with the array in place the
   steps read 0.156 to 0.691 %, alternating with bit 0. vbp now sits under VDD met3 with a VDD track
   and spine as shields, leaving 4 fF to code_b0, and the steps read 0.412 to 0.471 % at tt.

Low-tap-density marker
   Magic writes layer 81/14 over the middle of a top cell larger than 500 um in both directions.
   The first 502 um wide layout got a 2 by 50 um marker at its centre. The array is now 498 um wide.

Whole-IP benches three times slower with the array in place
   Magic's netlist holds each finger of the 127 units and every shorted dummy, 900 devices against
   254 in the schematic. One code_sweep run at tt took 131 s against 46 s. ``make merged`` merges
   the parallel fingers and drops the shorted dummies, and the same run takes 42 s.

Gate bus slowed the array's first operating point
   With the gate bus in place, the first operating point of array_steps on the rc-extracted array
   fell back to dynamic gmin stepping (about 600 Newton iterations of 0.1 s each) and each of the
   127 codes started from scratch, so the bench ran out of its time at every corner. One DC sweep of
   a count source now carries each code from the one before (about 8 iterations a code), and
   starting guesses for the bias nodes at each corner bring the first point to 8 iterations
   (ss_cold, read from signoff's deck with ``rusage``).

Logic in the loop
-----------------

Two steps per clock in the whole loop
   The first calibrate run at tt stepped twice on some clocks. The input bridge had an unknown band
   between 0.7 and 0.9 V, and Icarus takes both 0 to x and x to 1 as a rising edge of CLK. The
   bridge now switches at vdd/2 with no unknown band, and the count of steps agrees with the
   clocks (calibrate at tt, start_code 0: code 83 after 91 clocks at Iref 90 uA and 48 ohm).

Controller testbench read x after reset
   Icarus 13 gives 1 for ``$isunknown`` of a concatenation whose bits are all known, so the reset
   checks failed on good outputs. The testbench tests the reduction XOR for x instead.

Calibration start stalled at ff_hot
   DATA toggled from time zero, so the predriver input sat at 1.98 V while VDD still ramped from
   zero; at ff_hot ngspice stopped at 0.11 ns with 'timestep too small' on the supply branch, and
   both ff_hot calibrate runs gave no value. DATA now starts at 8 us, after the supply ramp, as
   the datasheet asks of a user (no input above VDD).

Model and logic benches
-----------------------

Icarus refused the first model
   Icarus 13 rejected a function with an inout or output argument, an associative array keyed by
   strings, and a case statement on strings (the case compiled but compared nothing, so every mode
   of the first testbench fell through). The parameter reader now keeps the names it has read in
   a queue, the walk of the logic testbench is a task, and the modes and parameter names are if
   chains.

A draw ended before it started
   In the first yield run, draw 1 ended with done after one clock at the code where the nominal
   draw had stopped. done from the calibration before stays high until the new wake edge has
   passed the synchroniser, and the testbench counted from the wake edge straight to done. The
   testbench now waits for hold before it looks for done or fail, as the calibrate bench does.

Load of the start code read as a jump
   The logic testbench's step monitor flagged every wake as a move of many codes in one clock,
   because the code is loaded on the same edge that raises hold. The monitor now compares only
   clocks on which hold was already high at the clock before.

Mismatch seeds had no effect
   The first model_yield run at ss_cold gave the same offsets at all twelve comparator seeds and
   the same unit currents at both unit seeds, and the bench stopped on its own check of the draw.
   ngspice keeps the first ``.option seed`` it reads (it warns of the second), and signoff's
   header sets seed 1 ahead of the deck's own lines. The block runs with mismatch now include a
   copy of the corner's header with ``MC_MM_SWITCH`` at 1 and their own seed, and the check stays.

Driver transient stopped at its last point
   At ff_hot the model's driver transient stopped with 'timestep too small' on a code source at
   33 us, its last time point, 1 us after the test charge; the same deck ran at tt. The run now
   ends at 34 us and reads nothing after 33 us.

Model steps at the low supply read small
   The first model took each bit's current from a block run with that bit alone on. With every
   bit on, vsrc stands higher and each unit gives a little less, so a sum of bits measured alone
   puts a code with many bits on too high. At ff and 85 C with the supply at 1.62 V the model read
   the step from 63 to 64 as 0.223 % against 0.397 % on the transistors, and step_yield_pct read
   56.45 % at ff_hot. The block runs then added code 127, and the model took away a loss in
   proportion to the products of every pair of selected bits' currents, with its own supply slope.
   One coefficient read at code 127 over-read the loss of the low codes: the step from 63 to 64 at
   1.62 V read 0.642 % in the model against at most 0.5026 % on the transistors (ff, 85 C, 1.62 V,
   110 uA, 53 ohm), and step_yield_pct read 97.06, 97.95 and 82.27 % at tt, ss_cold and ff_hot.
   The block runs now read the coefficient at codes 63 and 127, each with its supply slope, and
   the model goes from the first to the second as the trim's share of the full array passes that
   of the six low bits.

Model code at the low supply and low Iref
   The first agreement run at ff, 85 C and 1.62 V (``make crossings`` on commit 1605400, the
   model's blocks at 1.98 V) ended 3 codes apart from code 0 at 90 uA and 48 ohm: 100 in the model
   against 97 on the transistors. The model scaled every current by Iref over 100 uA and took the
   supply slopes at 100 uA. Driver block runs at code 97 at that corner show both to be wrong: at
   1.98 V and 90 uA the source gives 90.22 % of its 100 uA current, not 90 %, and from 1.98 to
   1.62 V it loses 1.67 % at 90 uA against 2.21 % at 100 uA, because a unit with less gate drive
   needs less headroom. Together they put the model 0.8 % low there. The block runs now add Iref
   90 and 110 uA at both supplies, and the model takes each share's gain, supply slope and pair
   loss along straight lines through 90, 100 and 110 uA. The same run then read 0 steps and
   0.11 %, and the CI corners 0 steps and at most 0.03 % (against 1 step and 0.27 % before).

Flow and gate-level bench
   The installed OpenROAD names the timing corners scenes, so ``report_checks -corner`` was
   refused; the timing script uses ``-scenes``. Before the flow repaired timing after the clock
   tree was built, the removal check of rst_n at the fast corner read negative; the step after the
   clock tree (``flow/post_cts.tcl``) reads the constraints again, which the stock flow unsets by
   then, and repairs hold. With the cell models at zero delay the flops of the routed netlist
   raced the clock edge that they share; the flops' models now take UNIT_DELAY of 0.1 ns. The
   flow's figure reader first had the name of the model's reader (``figures.py``), and the tests
   imported one for the other; it is ``flow/flow_figures.py``.

Comparator noise run
   At ff_hot the operating point of the phase II noise run failed with the comparator's buffer
   input floating, as V5, V6 and the top of C3 were already tied through 1 TH inductors; a fourth
   inductor now ties the buffer input. After ``noise`` the current plot holds the totals, so the
   spectra were written from the wrong plot until each ``noise`` is followed by ``setplot
   previous``.

Benches and CI
--------------

Cascode bias slowed the array sweep
   With the switch gates at vcas, array_steps took twice as long per code (52.6 s against 23.6 s for
   the first 16 codes at tt, in a copy of signoff's deck timed with ``rusage``) with the same count
   of Newton iterations: vcas moved a little in every iteration, so device bypass stayed off for
   every selected switch. The bench's code inverters now take vcas through an ideal unity buffer;
   the code lines draw no DC current, so the level is the same, and the sweep is faster than before.
   The rails bench (``make array-rails``) met the same: with its code lines tied to vcas its
   operating point ran out of its 10 minutes at every corner, and through the same buffer it takes
   about 2 minutes.

CI over its time
   With the array in place, the first CI run with every bench working took 29.7 minutes on 8
   cores, and the longest calibrate run 9.4 minutes. comp_offset spent 4,500 core-seconds in 90
   runs of nine fresh four-clock transients, and the array's configuration ran its single-threaded
   layout checks after the whole IP's. comp_offset now searches in one transient of twelve clocks
   (the same offsets within its 16 uV step), calibrate runs with a charge tolerance of 0.1 pC and
   device bypass (Vod within 0.035 mV of the default settings in the checked run), and CI runs both
   configurations at once: 19.0 minutes, with the longest calibrate run at 7.4 minutes.

The array sweep at its bound
   After the model, logic and guard benches joined the whole IP's configuration, a CI run on a clean
   clone passed in 26.7 minutes, but array_steps at ff_hot took 9.94 minutes of its 10. Alone, a
   copy of the same deck used 3.2 minutes of CPU. Both configurations start one run per core, and the
   model benches start up to three ngspice runs each, so the three array sweeps, which can only
   start after the array's extraction, shared the cores with three times their number of runs.
   ``.ci/run`` now runs the whole IP's configuration at nice 10, so the array's runs take the cores
   they need and the whole IP's runs fill the rest. The next two CI runs took 22.4 and 26.0
   minutes, and their longest array sweeps 6.66 and 7.67 minutes. The sweep still slows with the
   load beside it, so its margin to the bound stays an item to watch.

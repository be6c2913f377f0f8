abbcal_subdrive datasheet
=========================

abbcal_subdrive is a current-mode differential output driver for the pixel-data lanes of an image
sensor, on SKY130 with the 1.8 V devices. It drives 500 mV across a 50 ohm floating load within 1 %
at 400 Mb/s. The 1 % is the settled level of each polarity. A lone bit after a transition is lower
at its centre and comes within 1 % of that level only near its end, where the eye_level row reads
it; at 1.62 V and 85 C it stays short even there. A PMOS main source and a 7-bit binary trim of 127
unit sources feed an H-bridge, and an NMOS sink under common-mode feedback holds the outputs at VCM.
At every wake-up the lane stops transmitting and holds OUTP high, and two switched-capacitor
auto-zeroed window comparators step the trim one code per clock until Vod lies between
Vref- (497 mV) and Vref+ (503 mV). The trim then holds until the next wake-up.

Block diagram
-------------

::

              VDD
               |
    IREF ->[ref_mirror]--vcp-->[gate_bus]--vbp--+----------------+
               |                  |             |                |
            biases                +-- vcas --[main_source]   [trim_array] <-- code_b[6:0] <-- code lines <-- code[6:0]
                                  +-- vcas (low level of the code lines) ----------------------^
                              +------ vsrc -----+                                         |
                                      |                                                   |
     DATA --[predriver]--gates--[hbridge]--- OUTP ---+--- RL 50 ohm, 2 pF per pin         |
     hold --^                         |      OUTN ---+                                    |
                                 vsnk |        [sense_res] -> vmid                        |
                                   [sink] <-- [cmfb_amp] <-- vmid, VCM                    |
                                                                                          |
     OUTP, OUTN, VREFP --[sc_comparator]-- cmp_hi --+                                     |
     OUTP, OUTN, VREFN --[sc_comparator]-- cmp_lo --+--> [abbcal_ctrl] -------------------+
     CLK --[phase_gen]--> s1a s1b s1c s2 share (both comparators), smp ---^

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V. No input may be driven above VDD, so CLK and DATA start once the supply
       is up.
   * - IREF
     - in
     - 100 uA reference current, sunk by the user from the gate node of the reference mirror
   * - VCM
     - in
     - 0.75 V output common-mode reference
   * - VREFP, VREFN
     - in
     - 503 mV and 497 mV, the edges of the calibration window
   * - CLK
     - in
     - 1 MHz calibration clock, phase I while high
   * - DATA
     - in
     - serial data, up to 400 Mb/s
   * - OUTP, OUTN
     - out
     - differential output to the floating load
   * - wake
     - in
     - a rising edge starts one calibration. Hold it high for at least two CLK periods; after
       that its level is ignored.
   * - rst_n
     - in
     - asynchronous reset, active low
   * - code_init[6:0]
     - in
     - code loaded at the wake edge
   * - code[6:0]
     - out
     - trim code
   * - done, fail, hold
     - out
     - calibration ended inside the window; calibration ended after 160 clocks without reaching
       it; bridge held with OUTP high and the comparators powered

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typical
     - Max
   * - Supply VDD (V)
     - 1.62
     - 1.8
     - 1.98
   * - Temperature (C)
     - -40
     - 25
     - 85
   * - IREF (uA)
     - 90
     - 100
     - 110
   * - Load, floating (ohm)
     - 48
     - 50
     - 53
   * - Load capacitance, each pin (pF)
     - 
     - 2
     - 
   * - VCM (V)
     - 
     - 0.75
     - 
   * - VREFP, VREFN (mV)
     - 
     - 503, 497
     - 
   * - CLK (MHz)
     - 
     - 1
     - 
   * - DATA (Mb/s)
     - 
     - 
     - 400

The whole-IP benches feed IREF from a current source with 1 Mohm and 10 pF to ground,
VCM, VREFP and VREFN each through 1 kohm with 100 pF to ground, and CLK and DATA through 50 ohm
with 1 ns and 100 ps edges.

Electrical characteristics
--------------------------

Min and max are taken over tt, ss_cold and ff_hot in the CI run and over the crossings record
(ss_hot_low and ff_hot_low at 1.62 V and 85 C, ff_cold_high at 1.98 V and -40 C, and the corners
that skew the passives against the transistors), typical is tt at 1.8 V and 25 C. The CI run is
``.ci/run`` on a clean clone of commit 9e745a8, the crossings record is ``doc/crossings.rst``
(``make crossings`` on commit 415318f, which differs from it in records, docs and the rails
bench's configuration only). The source column
says what was simulated: "extracted" is the schematic netlists with the drawn trim array extracted with its wiring
capacitance in place, "array rc" the drawn array alone extracted with its resistance and
capacitance, "schematic" the schematic netlists alone and "model" the real-number model with its
parameters from block runs at the same corner. Iref is 100 uA and the load 50 ohm unless the
conditions say otherwise. Where the crossings record holds no run of a row (the offsets, noise,
drift, leakage, the residue, kick and decision reads, the model's yield and the controller), min
and max are over the CI corners alone.

.. list-table::
   :header-rows: 1
   :widths: 26 24 9 9 9 7 16

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run, source
   * - Calibrated Vod
     - from code 0
     - 
     - 498.75
     - 
     - mV
     - calibrate, extracted
   * - Calibrated Vod
     - from code 0 at 90 uA and 48 ohm, from code 127 at 110 uA and 53 ohm
     - 497.93
     - 
     - 502.23
     - mV
     - calibrate (CI, and ss_hot_low from code 127 in the crossings), extracted
   * - Calibrated Vod, 10,000 parts
     - load 48 to 53 ohm, supply 1.62 to 1.98 V, Iref 90 to 110 uA, start code, offsets and unit
       currents drawn
     - 496.39
     - 499.92
     - 503.30
     - mV
     - model_yield, model
   * - Calibration yield within 1 %, lower 95 % bound
     - the same 10,000 parts, none missed at any corner
     - 99.97
     - 99.97
     - 
     - %
     - model_yield, model
   * - Vod at code 0
     - Iref 110 uA, 53 ohm
     - 411.2
     - 418.7
     - 429.3
     - mV
     - code_sweep, extracted
   * - Vod at code 127
     - Iref 90 uA, 48 ohm
     - 541.8
     - 553.8
     - 563.4
     - mV
     - code_sweep, extracted
   * - Code step, share of 500 mV
     - every code
     - 0.391
     - 0.436 to 0.444
     - 0.448
     - %
     - code_sweep, extracted
   * - Code step, share of 500 mV
     - every code, array alone
     - 0.4245
     - 0.4355 to 0.4437
     - 0.4449
     - %
     - array_steps, array rc
   * - Code step with mismatch, 10 samples
     - tt, every code, Iref 90 uA and 48 ohm to 110 uA and 53 ohm
     - 0.368
     - 0.425 to 0.476
     - 0.543
     - %
     - code_sweep, extracted
   * - Parts whose every step lies within 0.32 to 0.55 %
     - the 10,000 parts of model_yield
     - 99.98
     - 99.98
     - 100
     - %
     - model_yield, model
   * - Comparator residual offset, 3 sigma
     - 30 mismatch samples, each comparator
     - -0.54
     - -0.48 to 0.44
     - 0.44
     - mV
     - comp_offset, schematic
   * - Comparator noise referred to Vod, 3 sigma
     - estimate from .noise
     - 0.95
     - 1.19
     - 1.43
     - mV
     - ``make noise``, schematic
   * - Calibration clocks from wake to done
     - from code 0 or 127
     - 
     - 71
     - 
     - clocks
     - calibrate, extracted
   * - Calibration clocks from wake to done
     - from code 0 at 90 uA and 48 ohm, from code 127 at 110 uA and 53 ohm
     - 99
     - 103 to 106
     - 111
     - clocks
     - calibrate, extracted
   * - Output transition, 20 to 80 %
     - PRBS7 at 400 Mb/s, 2 pF per pin
     - 188.9
     - 206.5 to 209.0
     - 239.6
     - ps
     - transmit, extracted
   * - Supply current apart from the load
     - PRBS7 at 400 Mb/s
     - 1.93
     - 2.10
     - 2.31
     - mA
     - transmit, extracted
   * - Least bit-end Vod, share of the long-run Vod
     - PRBS7 at 400 Mb/s
     - 98.12 (missed)
     - 99.30
     - 99.69
     - %
     - transmit, extracted
   * - Vod change over -40 to 85 C without recalibration
     - code found at the corner's own temperature
     - -2.28 (missed)
     - -0.92 to 0.31
     - 0.31
     - %
     - drift, extracted
   * - Off-switch leakage of the array
     - code 0, every switch off
     - 0.0001
     - 0.35
     - 83.3
     - uA
     - drift, extracted
   * - Common-mode loop phase margin
     - code 0 and 127, Iref 90 and 110 uA
     - 87.96
     - 88.13 to 88.33
     - 88.74
     - degrees
     - cmfb_loop, extracted
   * - Common-mode loop unity-gain frequency
     - the same
     - 1.64
     - 
     - 3.66
     - MHz
     - cmfb_loop, extracted
   * - Comparator phase-I buffer phase margin
     - 
     - 69.3
     - 79.1
     - 89.0
     - degrees
     - comp_loop, schematic
   * - Vod residue at smp after a code step
     - 31 to 32 and 63 to 64, both ways
     - 0.024
     - 0.052
     - 0.052
     - mV
     - step_residue, extracted
   * - Comparator kick left in Vod at smp
     - 
     - 
     - 0.0000
     - 0.0006
     - mV
     - comp_timing, extracted
   * - Common-mode move from the end of phase I to smp
     - 
     - 
     - 0.0001
     - 0.0004
     - mV
     - comp_timing, extracted
   * - Comparator decision lead over smp
     - 1 mV either side of each window edge
     - 193.0
     - 207.7
     - 
     - ns
     - comp_decision, schematic
   * - Final code, model against transistors
     - from code 0 at 90 uA and 48 ohm, from code 127 at 110 uA and 53 ohm
     - 
     - 0
     - 0
     - steps
     - model_agreement, model and extracted
   * - Calibrated Vod, model against transistors
     - the same
     - 
     - 0.01
     - 0.11
     - %
     - model_agreement, model and extracted
   * - Controller slack, setup and hold
     - sky130hd slow and fast, 5 % derate, CLK and smp at 1 MHz
     - 0.168
     - 
     - 
     - ns
     - logic_flow, routed

The specification's rows are met at every CI corner. Two stretch rows are missed, and both stay
open. Vod drifts by -2.28 % at ff_hot read at -40 C, against 1.5 %, because the leakage of the
off switches at 85 C, up to 83 uA at code 0, vanishes when the part cools. The least bit-end Vod
in PRBS7 reads 98.12 % at ss_hot_low and 98.18 % at ff_hot_low, against 99 %, because at 1.62 V
and 85 C the unit switches work in their linear region and no longer cascode the unit drains. A
calibration at the temperature of use removes the drift. The eye shortfall at 1.62 V and 85 C
stays after a calibration there.

Vod at code 63, found at tt, 25 C and 1.8 V, moves from 495.38 mV at -40 C to 501.55 mV at 85 C and
from 494.26 mV at 1.62 V to 500.92 mV at 1.98 V without recalibration (``make datasheet``,
vod_conditions at tt, extracted). At tt it leaves 495 to 505 mV below 1.64 V. At fast corners
and 85 C Vod moves more with the supply, so a part must be calibrated again after its supply
changes.

Calibration timing
------------------

The rising edge of wake passes a two-flop synchroniser, loads code_init and raises hold, which
forces OUTP high and powers the comparators and phase_gen. After four wake-up clocks the controller
makes one step per CLK from the pair that smp sampled 250 ns into the previous phase II.

.. list-table::
   :header-rows: 1

   * - cmp_hi
     - cmp_lo
     - Vod
     - Action
   * - 1
     - 1
     - above Vref+
     - step down, stop at code 0
   * - 0
     - 0
     - below Vref-
     - step up, stop at code 127
   * - 0
     - 1
     - inside the window
     - raise done, release the bridge
   * - 1
     - 0
     - impossible
     - hold the code

After 160 clocks without reaching the window the controller raises fail and releases the bridge
with the code it has. A calibration takes the number of steps from code_init to the final code
plus the wake-up, so a code_init near the last final code keeps it short. From either end code the
calibration at tt with nominal Iref and load stops at code 63 or 64 after 71 clocks (71 us at
1 MHz, ``make datasheet``, schematic with the extracted array).

Comparator noise
----------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
comparator noise is an estimate from ``.noise`` at the two static operating points of a comparator
(``make noise``, which runs without KLU because KLU breaks ``.noise``, on the schematic). Referred to
Vod, the sum of the noise frozen at the end of phase I and the noise of the open-loop amplifier in
phase II is 396 uV rms at tt, 315 uV rms at ss_cold and 476 uV rms at ff_hot, or 1.19, 0.95 and
1.43 mV at 3 sigma. The kit's poly resistors carry 3 to 8 % of the noise power in both phases.
Flicker noise below about 0.5 MHz, which the auto-zero removes, is still counted, so the estimate
errs high. The noise adds to the residual offset of the specification's row (1.5 mV at 3 sigma),
which the benches judge without noise, and it blurs the window's edges by about 1 mV at 3 sigma.

Layout
------

The trim array is drawn in Magic as a common-centroid grid of 16 by 8 units with a dummy ring, a
met4 and met5 VDD mesh and a shielded vbp bus. It is DRC clean in Magic and KLayout and matches its
schematic. Magic's antenna check of the array finds no violation. The other analog cells have no
layout yet. The controller goes through the kit's OpenROAD flow on the sky130hd cells.

The seven code-line inverters are kit standard cells whose VGND is vcas, not VSS. They must be
placed in the analog area with their own vcas rail and substrate taps, never in a standard-cell
row, whose tap cells would tie VGND to the substrate and take the cascode gate from every selected
switch. No simulation shows this fault.

.. image:: trim_array_layout.png

.. image:: abbcal_ctrl_layout.png

Plots
-----

The runs behind each plot are listed in ``doc/datasheet_runs.rst``.

.. image:: datasheet_vod_code.png

.. image:: datasheet_calibration.png

.. image:: datasheet_eye.png

.. image:: datasheet_drift.png

.. image:: model_vod_histogram.png

# abbcal_subdrive

abbcal_subdrive is a self-calibrating current-mode differential output driver for the pixel-data
lanes of an image sensor, on SKY130 with the 1.8 V devices. It holds 500 mV across a 50 ohm floating
load within 1 % at 400 Mb/s. At every wake-up the lane stops transmitting, holds the bridge with OUTP
high, and two switched-capacitor auto-zeroed window comparators step a 7-bit binary trim of the
source current until Vod lies between Vref- (497 mV) and Vref+ (503 mV). The scheme follows "An
Accurate Current Source with On-Chip Self-Calibration Circuits for Low-Voltage Differential
Transmitter Drivers" (Zhang, Liu, Jung), sections 2 and 3, with seven trim bits in place of four and
the reference subtracted on one comparator input.

```
            VDD
             |
  IREF ->[ref_mirror]--vcp-->[gate_bus]--vbp--+-----------------+
             |                               |                 |
          biases                       [main_source]      [trim_array] <-- code_b[6:0] -- inverters <-- code[6:0]
                            +------ vsrc -----+                                          |
                                    |                                                    |
   DATA --[predriver]--gates--[hbridge]--- OUTP ---+--- RL 50 ohm, 2 pF per pin          |
   hold --^                         |      OUTN ---+                                     |
                               vsnk |        [sense_res] -> vmid                         |
                                 [sink] <-- [cmfb_amp] <-- vmid, VCM                     |
                                                                                         |
   OUTP, OUTN, VREFP --[sc_comparator]-- cmp_hi --+                                      |
   OUTP, OUTN, VREFN --[sc_comparator]-- cmp_lo --+--> [abbcal_ctrl] --------------------+
   CLK --[phase_gen]--> s1a s1b s1c s2 share (both comparators), smp ---^
```

## Results

Every figure below comes from `.ci/run` on a clean clone of commit e8dbd22 (2026-12-24), that is
from one `signoff run signoff/abbcal.toml` and one `signoff run signoff/trim_array.toml`. No figure
comes from the model, which is not written yet.

The whole-IP benches (calibrate, code_sweep, transmit, drift, cmfb_loop) simulate the drawn trim
array extracted from its layout with its wiring capacitance, with the parallel fingers merged; the
other cells are xschem schematics, the code lines are kit standard cells, and the controller runs in
Icarus through d_cosim in calibrate. signoff prints these rows as met "on the schematic", because
the other cells have no layout. The comparator rows (offsets, comp_phase_margin) simulate
schematics only. The worst value over tt, ss_cold and ff_hot is given.

| Row | Limit | Worst | Where | Array |
|---|---|---|---|---|
| Calibrated Vod, typical, whole loop (cal_vod_typ) | 495 to 505 mV | 496.95 mV | tt, code 0 start, code 60 after 68 clocks | extracted |
| Calibrated Vod from code 0, Iref -10 %, 48 ohm (cal_vod_up) | 495 to 505 mV | 497.14 mV | ss_cold | extracted |
| Calibrated Vod from code 127, Iref +10 %, 53 ohm (cal_vod_down) | 495 to 505 mV | 502.95 mV | tt | extracted |
| Settling from code 0 (settle_up) | 140 clocks | 108 | ss_cold | extracted |
| Settling from code 127 (settle_down) | 140 clocks | 109 | ff_hot | extracted |
| Vod at code 0, Iref +10 %, 53 ohm (range_low) | 500 mV at most | 433.5 mV | ff_hot | extracted |
| Vod at code 127, Iref -10 %, 48 ohm (range_high) | 500 mV at least | 547.4 mV | ss_cold | extracted |
| Smallest step (step_min) | 0.32 % at least | 0.421 % | ss_cold | extracted |
| Largest step (step_max) | 0.55 % at most | 0.455 % | tt | extracted |
| Steps with mismatch, 10 samples (step_min_mismatch, step_max_mismatch) | 0.32 to 0.55 % | 0.412 to 0.460 % | tt | extracted |
| Comparator residual offset, mean and 3 sigma of 30 samples (offset_upper, offset_lower) | 1.5 mV | -0.51 and -0.54 mV | ss_cold | none |
| Output transition 20 to 80 %, PRBS7 (transition) | 500 ps | 162 ps | ss_cold | extracted |
| Supply current apart from the load, PRBS7 (supply_current) | 3 mA | 2.02 mA | tt | extracted |
| Common-mode loop phase margin (cmfb_phase_margin) | 45 degrees | 86.7 degrees | ss_cold | extracted |
| Comparator phase-I buffer phase margin (comp_phase_margin) | 45 degrees | 73.5 degrees | ff_hot | none |
| Drift over -40 to 85 C without recalibration (drift, stretch) | 1.5 % | -1.62 % (missed) | ff_hot, read at -40 C | extracted |
| Least bit-end Vod in PRBS7 as a share of the long-run Vod (eye_level, project stretch row) | 99 % at least | 96.25 % (missed) | ff_hot | extracted |

The trim array alone (`signoff/trim_array.toml`, the layout extracted with resistance and
capacitance): DRC clean in Magic and KLayout (signoff runs no antenna rules, and density rules
only on cells marked for them, which the array is not), LVS match, and every one of the 127 steps within
0.32 to 0.55 % at each corner (array_step: 0.4396 to 0.4481 % at tt, 0.4282 to 0.4385 % at ss_cold,
0.4426 to 0.4497 % at ff_hot). Both planted faults are caught: the sink's Miller capacitor returned
to VSS (cmfb_phase_margin) and a bit-5 unit's switch left off the vsrc rail (lvs).

The model rows, the logic bench and flow rows and the stretch yield row are not measured yet. They
stand in `signoff/pending` with the parts that are not built (the model, the logic bench and flow,
and two planted faults), beside the two missed stretch rows. A stretch row gates nothing. The drift
bench finds the code by a static search at the corner's own temperature, without the comparators,
and reads Vod at both ends of the temperature range.

## Use

A calibration at the typical corner from code 0 with nominal Iref and load prints the final code
(code_final), Vod in both bridge states (vod_cal_mv) and the clocks from wake to done
(settle_clocks). It takes about 4 minutes:

```
make calibrate
```

The tests (the controller against a window plant, the bench measurements on signals with known
answers, the trim array generator and the netlist merge):

```
make test
```

`make all` netlists the leaf cells, compiles the controller for d_cosim, draws the trim array in
Magic (`make layout`, into `build/layout/`) and extracts it with capacitance for the whole-IP benches
(`make merged`). `make array-rails` measures the mean VDD of each bit's units on the rc-extracted
array, and `make crossings` runs each block's shortest bench at the crossings beyond the CI corners
(34 minutes on 8 cores). Their results stand as short records in `doc/`: the rails record is
written from the bench's output, and `make crossings` writes its record itself.

The project needs `signoff`, the sign-off command installed on the design machines, besides
xschem, ngspice with d_cosim, Icarus Verilog, Magic and KLayout and the SKY130 PDK under
`$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. While the parts on
the pending list are open, the verdict is SIGNOFF OPEN. `.ci/run` builds everything from source,
runs the tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.
On 8 cores the whole CI run of the same clone took 19.0 minutes with both configurations
running at once, and the longest bench run (calibrate from code 127 at tt, Iref 110 uA, 53 ohm)
7.4 minutes.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; drive no input above VDD, so start CLK and DATA once the supply is up |
| IREF | in | 100 uA (+-10 %) sunk by the user, the gate node of the reference mirror |
| VCM | in | 0.75 V output common-mode reference |
| VREFP, VREFN | in | 503 mV and 497 mV window edges |
| CLK | in | 1 MHz calibration clock, phase I high |
| DATA | in | serial data, 400 Mb/s |
| OUTP, OUTN | out | differential output |
| wake | in | a rising edge starts one calibration; hold it high for at least two CLK periods, after which its level is ignored |
| rst_n | in | asynchronous reset, active low |
| code_init[6:0] | in | code loaded at the wake edge |
| code[6:0] | out | trim code |
| done, fail, hold | out | calibration ended inside the window, ended after 160 clocks, bridge held and comparators on |

## Calibration

A rising edge of wake passes a two-flop synchroniser, loads code_init and raises hold, which forces
OUTP high and powers the comparators and phase_gen. After four wake-up clocks the controller makes
one step per CLK from the pair that smp sampled 250 ns into the previous phase II:

| cmp_hi | cmp_lo | Vod | Action |
|---|---|---|---|
| 1 | 1 | above Vref+ | step down, stop at 0 |
| 0 | 0 | below Vref- | step up, stop at 127 |
| 0 | 1 | inside the window | done, release the bridge |
| 1 | 0 | impossible | hold the code |

After 160 clocks without reaching the window the controller raises fail and releases the bridge.
From code 0 at nominal conditions the calibration at tt stops at code 60 after 68 clocks.

## Design notes

The step_residue and comp_timing figures in these notes come from `signoff sim` runs of those
benches at tt, ss_cold and ff_hot on commit c5267b6, with the extracted array in place, and the
unity-gain and eye figures from the CI run above. The sizes are design values. The vsrc dip, the
30 pF and the 2 ns of the eye paragraph come from scratch transmit runs at tt outside CI, which
are not committed as records (review finding R22).

The source is a pfet_01v8_lvt main source of 162 unit equivalents (7.2 mA at tt) and 127 trim units
of 44.4 uA, each a separate W 160 L 4 device with its own series switch. The Iref diode, the main
source and the units are all built from one finger (W 40, L 4), so they share a model bin. The kit's
lvt PMOS mismatch needed 640 um2 per unit for 0.5 % sigma. The main source leaves about 25 codes of
margin at both ends of the range at the worst crossings.

The source gates hang on a bus driven by a diode at six times Iref (gate_bus), fed from the
reference mirror through a cascoded copy of Iref and a cascoded 1:6 NMOS mirror. Each code step
moves one unit's channel charge into that node, and the faster bus leaves at most 0.093 mV of Vod
error at smp (step_residue), where the first cut left 0.2 to 0.7 mV.

The common-mode loop uses a weak-inversion nfet_01v8_lvt pair and pole splitting at the sink
(2.9 pF), and crosses unity at 2.2 to 4.1 MHz in the CI run. The comparators are two-stage
PMOS-input amplifiers auto-zeroed in phase I with C3 switched in as a Miller capacitor with a
nulling resistor. A 160 kohm
resistor across the first-stage outputs speeds its recovery, and the first buffer inverter is
auto-zeroed too. At the CLK fall the bottom plates move break before make: the plates float, a
share phase joins them, and then they close onto their phase-II sources, so the move kicks Vod by
0.51 mV at most and by 0.0005 mV at most at smp (comp_timing).

The trim array is drawn by `layout/trim_array.tcl` as a common-centroid grid of 16 by 8 with a
dummy ring, a met4 and met5 VDD mesh and a shielded vbp bus. The whole-IP benches simulate it
extracted with capacitance, with the parallel fingers merged by `scripts/merge_fingers.py`, and
`signoff/trim_array.toml` judges it alone extracted with resistance.

![Trim array layout](doc/trim_array_layout.png)

In PRBS7 at 400 Mb/s the first bit after an edge still ends 2.4 to 3.8 % below the long-run Vod
(eye_level in the CI run, a project stretch row at 99 %). At each crossing both top switches conduct, vsrc dips
by about 160 mV, and the roughly 30 pF of source drains behind the switches must be recharged from
the source current, which the load misses for about 2 ns. This is not mended yet, see the review
table.

The review of the plan and its fixes are in `doc/design_review.rst`, the failures met while the
design was built in `doc/failures.rst`, the rails of the drawn array in `doc/trim_array_rails.rst`,
the crossings in `doc/crossings.rst` and the error budget in `doc/error_budget.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (schematic and symbol), drawn by hand; the trim array is typed out by `scripts/gen_trim_array.py` |
| `layout/` | the trim array's Magic script, its capacitance-only extraction configuration and its picture script |
| `spice/abbcal_analog.spice` | hand-written top level |
| `rtl/` | `abbcal_ctrl.sv` and the d_cosim wrapper |
| `benches/` | ngspice benches named as in the specification's rows |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | controller testbench, script tests, their cases and the planted faults |
| `crossings/` | the crossings configuration, its run script and its record writer |
| `scripts/` | the trim array generator, the netlist merge, the rail measurement and the PRBS7 writer |
| `doc/` | design review, design failures, records of runs outside CI, error budget, layout picture |

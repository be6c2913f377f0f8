# abbcal_subdrive

abbcal_subdrive is a self-calibrating current-mode differential output driver for the pixel-data
lanes of an image sensor, on SKY130 with the 1.8 V devices. It holds 500 mV across a 50 ohm floating
load within 1 % at 400 Mb/s. The 1 % is the settled level of each polarity. A lone bit after a
transition is lower at its centre and comes within 1 % of that level only near its end, where the
eye_level row reads it; at 1.62 V and 85 C it stays short even there. At every wake-up the lane
stops transmitting, holds the bridge with OUTP high, and two switched-capacitor auto-zeroed window
comparators step a 7-bit binary trim of the source current until Vod lies between Vref- (497 mV) and
Vref+ (503 mV). The scheme follows "An Accurate Current Source with On-Chip Self-Calibration
Circuits for Low-Voltage Differential Transmitter Drivers" (Zhang, Liu, Jung), sections 2 and 3,
with seven trim bits in place of four and the reference subtracted on one comparator input.

```
            VDD
             |
  IREF ->[ref_mirror]--vcp-->[gate_bus]--vbp--+-----------------+
             |                  |            |                 |
          biases                +-- vcas --[main_source]      [trim_array] <-- code_b[6:0] -- inverters <-- code[6:0]
                                +-- vcas (low level of the code lines) --------------------------^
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

Every figure below comes from `.ci/run` on a clean clone of commit 9e745a8 (2026-12-25), that is
from one `signoff run signoff/abbcal.toml` and one `signoff run signoff/trim_array.toml`, both
SIGNOFF PASS. The datasheet (`doc/datasheet.rst`) adds typical values and the crossings.

The whole-IP benches (calibrate, code_sweep, transmit, drift, cmfb_loop, step_residue,
comp_timing) simulate the drawn trim array extracted from its layout with its wiring capacitance,
with the parallel fingers merged; the other cells are xschem schematics, the code lines are kit
standard cells, and the controller runs in Icarus through d_cosim in calibrate. signoff prints these
rows as met "on the schematic", because the other cells have no layout. The comparator rows
(offsets, comp_phase_margin, decision_lead) simulate schematics only. The model rows come from the
real-number model (`model/abbcal_model.sv`) with its parameters from its own block runs at the same
corner, against two transistor runs of the whole loop for model_code and model_vod. The worst value
over tt, ss_cold and ff_hot is given.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Calibrated Vod, typical, whole loop (cal_vod_typ) | 495 to 505 mV | 498.75 mV | tt, code 0 start, code 63 after 71 clocks | extracted |
| Calibrated Vod from code 0, Iref -10 %, 48 ohm (cal_vod_up) | 495 to 505 mV | 497.93 mV | ss_cold | extracted |
| Calibrated Vod from code 127, Iref +10 %, 53 ohm (cal_vod_down) | 495 to 505 mV | 501.83 mV | ss_cold | extracted |
| Settling from code 0 (settle_up) | 140 clocks | 111 | ss_cold | extracted |
| Settling from code 127 (settle_down) | 140 clocks | 107 | ff_hot | extracted |
| Vod at code 0, Iref +10 %, 53 ohm (range_low) | 500 mV at most | 428.9 mV | ff_hot | extracted |
| Vod at code 127, Iref -10 %, 48 ohm (range_high) | 500 mV at least | 542.3 mV | ss_cold | extracted |
| Smallest step (step_min) | 0.32 % at least | 0.416 % | ss_cold | extracted |
| Largest step (step_max) | 0.55 % at most | 0.446 % | ff_hot | extracted |
| Steps with mismatch, 10 samples (step_min_mismatch, step_max_mismatch) | 0.32 to 0.55 % | 0.425 to 0.476 % | tt | extracted |
| Comparator residual offset, mean and 3 sigma of 30 samples (offset_upper, offset_lower) | 1.5 mV | -0.51 and -0.54 mV | ss_cold | schematic |
| Output transition 20 to 80 %, PRBS7 (transition) | 500 ps | 229 ps | ff_hot | extracted |
| Supply current apart from the load, PRBS7 (supply_current) | 3 mA | 2.10 mA | tt | extracted |
| Common-mode loop phase margin (cmfb_phase_margin) | 45 degrees | 87.96 degrees | ff_hot | extracted |
| Comparator phase-I buffer phase margin (comp_phase_margin) | 45 degrees | 73.5 degrees | ff_hot | schematic |
| Final code, model against transistors (model_code) | 1 step | 0 steps | every corner | model and extracted |
| Calibrated Vod, model against transistors (model_vod) | 0.6 % | 0.03 % | ss_cold | model and extracted |
| Model yield within 1 %, lower 95 % bound of 10,000 parts (model_yield, stretch) | 99.9 % | 99.97 % (no part missed) | every corner | model |
| Self-checking logic bench around the model (logic_bench) | 0 failures | 0 | Icarus | model and RTL |
| Outputs unknown after reset (logic_reset) | 0 | 0 | Icarus | model and RTL |
| Routing violations, stock OpenROAD flow (logic_route) | 0 | 0 | sky130hd | routed |
| Worst setup and hold slack, slow and fast, 5 % derate (logic_slack) | 0 ns at least | 0.168 ns | sky130hd | routed |
| Drift over -40 to 85 C without recalibration (drift, stretch) | 1.5 % | -2.28 % (missed) | ff_hot, read at -40 C | extracted |

The project's own rows, which the specification does not hold:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Least bit-end Vod in PRBS7 as a share of the long-run Vod (eye_level, stretch) | 99 % at least | 99.14 % | ss_cold | extracted |
| Vod residue at smp after a code step (residue_at_smp) | 0.2 mV | 0.052 mV | tt | extracted |
| Comparator kick left in Vod at smp (kick_at_smp) | 0.1 mV | 0.0006 mV | ss_cold | extracted |
| Common-mode move from the end of phase I to smp (cm_move_at_smp) | 0.1 mV | 0.0004 mV | ss_cold | extracted |
| Comparator decision lead over smp (decision_lead) | 100 ns at least | 193.0 ns | ff_hot | schematic |
| Both transistor loops of model_agreement end with done (model_loop_done) | 1 | 1 | every corner | extracted |
| Calibrated Vod of the model at nominal conditions (model_vod_nominal) | 495 to 505 mV | 497.31 mV | ff_hot | model |
| Parts whose every step lies within 0.32 to 0.55 % (model_step_yield, stretch) | 99.9 % at least | 99.98 % | tt | model |
| Logic bench on the routed netlist with the kit's cell models (logic_gates) | 0 failures | 0 | sky130hd | routed |

The trim array alone (`signoff/trim_array.toml`, the layout extracted with resistance and
capacitance): DRC clean in Magic and KLayout (signoff runs no antenna rules, and density rules
only on cells marked for them, which the array is not; `make antenna` records Magic's antenna
check), LVS match, and every one of the 127 steps within 0.32 to 0.55 % at each corner
(array_step: 0.4355 to 0.4437 % at tt, 0.4245 to 0.4345 % at ss_cold, 0.4381 to 0.4449 % at
ff_hot). The four planted faults are caught: the sink's Miller capacitors returned to VSS
(cmfb_phase_margin, 13.1 degrees), a bit-5 unit's switch left off the vsrc rail (lvs), the code
lines of bits 4 and 5 swapped in the top level (model_code, 11 to 15 steps) and the code wrapping
from 127 to 0 in the controller (logic_bench, 3 failures).

Two stretch rows stay open in `signoff/pending`, and a stretch row gates nothing. The drift row
misses at ff_hot, and eye_level, met at the CI corners, misses at the two crossings at 1.62 V and
85 C (98.12 and 98.18 %, `doc/crossings.rst`). The drift bench finds the code by a static search
at the corner's own temperature, without the comparators, and reads Vod at both ends of the
temperature range.

The CI run's simulations, from the run folders of the same CI run. A run holds one of its
configuration's cores for its wall time, and both configurations run at once with a core each
per physical core, so these minutes read up to twice the CPU time that the runs used. The model
benches run up to three ngspice processes in a run.

| Bench | Runs | Run-minutes | Longest run (minutes) |
|---|---|---|---|
| calibrate | 7 | 37.6 | 6.05 |
| code_sweep | 19 | 22.7 | 1.55 |
| array_steps (trim_array) | 3 | 21.6 | 7.67 |
| comp_offset | 90 | 21.5 | 0.31 |
| model_yield | 3 | 17.8 | 6.28 |
| model_agreement | 3 | 13.4 | 4.66 |
| transmit | 3 | 7.4 | 2.78 |
| comp_timing | 3 | 6.0 | 2.16 |
| step_residue | 3 | 4.2 | 1.61 |
| logic_flow | 1 | 3.0 | 2.98 |
| drift, comp_decision, cmfb_loop, logic_sim, comp_loop | 22 | 2.3 | 0.41 |
| fault code_lines_4_5_swapped (model_agreement at three corners) | 3 | 6.5 | 6.45 |
| faults sink_miller_to_vss, trim_array_vsrc_open, code_wraps_at_127 | | 1.9 | 1.03 |

## Use

A calibration at the typical corner from code 0 with nominal Iref and load prints the final code
(code_final), Vod in both bridge states (vod_cal_mv) and the clocks from wake to done
(settle_clocks). It takes about 4 minutes:

```
make calibrate
```

The tests (the controller against a window plant, the bench measurements and the model's and
flow's figure readers on inputs with known answers, the trim array generator and the netlist
merge):

```
make test
```

`make all` netlists the leaf cells, compiles the controller for d_cosim, draws the trim array in
Magic (`make layout`, into `build/layout/`) and extracts it with capacitance for the whole-IP benches
(`make merged`). The other targets run work outside CI and write short records or plots into
`doc/`:

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings beyond the CI corners, and one model agreement run at ff, 85 C and 1.62 V | `doc/crossings.rst` |
| `make model-records` | the model's calibration from every start code and its yield draws at tt, ss_cold and ff_hot | `doc/model_records.rst` and its two plots |
| `make datasheet` | the runs behind the datasheet's plots | `doc/datasheet_*.png`, `doc/datasheet_runs.rst` |
| `make noise` | the comparator's .noise at tt, ss_cold and ff_hot, without KLU | `doc/comparator_noise.rst` |
| `make antenna` | Magic's antenna check of the drawn array | `doc/trim_array_antenna.rst` |
| `make array-rails` | the mean VDD of each bit's units on the rc-extracted array | its figures, for `doc/trim_array_rails.rst` |
| `make flow`, `make flow-png` | the controller's OpenROAD flow and its picture | `doc/abbcal_ctrl_layout.png` |
| `make layout-png` | the picture of the drawn array | `doc/trim_array_layout.png` |

On 8 cores the recorded runs took 4.5 minutes (`make model-records`), 4 minutes (`make datasheet`,
four runs at once), 7 seconds (`make noise`) and 35 minutes (`make crossings`).
The targets that draw plots install matplotlib with pip.

The project needs `signoff`, the sign-off command installed on the design machines, besides
xschem, ngspice with d_cosim, Icarus Verilog, Yosys, OpenROAD with the kit's stock flow under
`$FLOW_HOME`, Magic, Netgen and KLayout and the SKY130 PDK under `$PDK_ROOT`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. While a row or part on the pending list is open, the
verdict is SIGNOFF OPEN. `.ci/run` checks for every tool, builds everything from source, runs the
tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.
On 8 cores the whole CI run took 26.0 minutes on a clean clone with an empty HOME, with both
configurations running at once, and used 151.2 minutes of CPU (`times` at its end). The longest
bench run was array_steps at ff_hot, 7.67 minutes of its 10, and the longest calibrate run
6.05 minutes. The CI run before it, on commit 165015f with the same figures, took 22.4 minutes,
132.6 minutes of CPU and 6.66 minutes for the same array_steps run. The CI run on commit
f3d0eb3, which changed only the README and the datasheet, gave the same figures in 30.0 minutes
with 174.3 minutes of CPU, so these times vary by up to a third from run to run.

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
From code 0 at nominal conditions the calibration at tt stops at code 63 after 71 clocks.

## Design notes

The step_residue and comp_timing figures in these notes come from `signoff sim` runs of those
benches at tt, ss_cold and ff_hot on commit c6e60f0, with the extracted array in place, and the
unity-gain and eye figures from the CI run above. The sizes are design values. The capacitance on
vsrc comes from an ac probe of the top level at tt, and the vcas levels and the units' Vsd from
operating points of signoff's decks at tt, ss_cold and ff_hot, all read outside CI and not
committed as records (review finding R22).

The source is a pfet_01v8_lvt main source of 162 unit equivalents (7.2 mA at tt) and 127 trim units
of 44.4 uA, each a separate W 160 L 4 device with its own series switch. A selected unit's switch
has its gate at vcas, not VSS, so it works as a cascode on the unit's drain; the main source's
switch copies share that gate. The Iref diode, the main
source and the units are all built from one finger (W 40, L 4), so they share a model bin. The kit's
lvt PMOS mismatch needed 640 um2 per unit for 0.5 % sigma. The main source leaves about 27 codes of
margin at the bottom of the range and 22 at the top at the worst crossings.

The source gates hang on a bus driven by a diode at six times Iref (gate_bus), fed from the
reference mirror through a cascoded copy of Iref and a cascoded 1:6 NMOS mirror. Each code step
moves one unit's channel charge into that node, and the faster bus leaves at most 0.068 mV of Vod
error at smp (step_residue), where the first cut left 0.2 to 0.7 mV. The same cell makes vcas, the
low level of the code lines, with a diode of five W 1 L 1.5 lvt fingers at 50 uA and a gate
capacitor of 12.3 pF to VDD (tt, an ac run at the vcas bias): 1.16 V below VDD at tt, 1.26 V at
ss_cold and 1.06 V at ff_hot. At tt that leaves each unit 0.43 V of Vsd.

The common-mode loop uses a weak-inversion nfet_01v8_lvt pair and pole splitting from the outputs
to the sink gate (two 27 x 27 um MIM capacitors, about 3 pF in all), and crosses unity at 2.2 to
2.9 MHz in the CI run. The comparators are two-stage
PMOS-input amplifiers auto-zeroed in phase I with C3 switched in as a Miller capacitor with a
nulling resistor. A 160 kohm
resistor across the first-stage outputs speeds its recovery, and the first buffer inverter is
auto-zeroed too. At the CLK fall the bottom plates move break before make: the plates float, a
share phase joins them, and then they close onto their phase-II sources, so the move kicks Vod by
0.60 mV at most and by 0.0006 mV at most at smp (comp_timing).

The trim array is drawn by `layout/trim_array.tcl` as a common-centroid grid of 16 by 8 with a
dummy ring, a met4 and met5 VDD mesh and a shielded vbp bus. The whole-IP benches simulate it
extracted with capacitance, with the parallel fingers merged by `scripts/merge_fingers.py`, and
`signoff/trim_array.toml` judges it alone extracted with resistance.

![Trim array layout](doc/trim_array_layout.png)

In PRBS7 at 400 Mb/s the least bit end lies 99.14 to 99.33 % of the long-run Vod over the three
corners (eye_level in the CI run, a project stretch row at 99 %). At each crossing vsrc dips and
vsnk rises. Three choices keep that from reaching the load: the switch cascode hides the source
drains behind the switches, leaving 9.7 pF on vsrc apart from the bridge; the sink's
Miller capacitors hang on the outputs, whose common mode hardly moves, instead of on vsnk, so the
crossing no longer kicks the sink gate; and 10 pF on vsnk matches vsrc, so that the charge the two
tails move cancels in the common mode (review finding R22). The price is a slower edge (229 ps at
worst, within the 500 ps row) and 5 mV less at the top of the range at ss_cold. At the two
crossings at 1.62 V and 85 C the row still misses (98.12 and 98.18 %, `doc/crossings.rst`): there
vsrc stands too close to VDD for the switches to work as cascodes, and the case stays on the
pending list.

The real-number model (`model/abbcal_model.sv`) runs around the same `rtl/abbcal_ctrl.sv` in
Icarus. Its source current is the main source plus the selected bits, each measured at the corner
at 48 and 53 ohm, less a loss for every pair of selected bits, read at codes 63 and 127. Each share
has its own gain and supply slope read at Iref 90, 100 and 110 uA, because at 1.62 V a unit with
less gate drive loses less to its headroom. Vod is that current in the load beside the sense pair,
and each comparator reads Vod at smp, with the step residue and the kick, against its window edge
and its offset. model_agreement and model_yield take every parameter from their own block runs at
the corner, each block driven at its own pins, so a slip in the top level (the planted swap of
code lines 4 and 5) moves the transistors and not the model. The model's calibration from every
start code and the yield histogram are in `doc/model_records.rst`.

The controller goes through the kit's stock OpenROAD flow on sky130hd (`flow/run_flow.sh`) with
CLK and smp as 1 MHz clocks, smp at its worst phase, and a false path only into the wake
synchroniser. logic_sim runs the self-checking testbench (`model/logic_tb.sv`) around the model
and the RTL, and logic_flow runs it again on the routed netlist with the kit's cell models.

![Routed controller](doc/abbcal_ctrl_layout.png)

The user's document is `doc/datasheet.rst`. The review of the plan and its fixes are in
`doc/design_review.rst`, the failures met while the design was built in `doc/failures.rst`, the
rails of the drawn array in `doc/trim_array_rails.rst`, its antenna check in
`doc/trim_array_antenna.rst`, the crossings in `doc/crossings.rst`, the comparator noise in
`doc/comparator_noise.rst` and the error budget in `doc/error_budget.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (schematic and symbol), drawn by hand; the trim array is typed out by `scripts/gen_trim_array.py` |
| `layout/` | the trim array's Magic script, its antenna check, its capacitance-only extraction configuration and the rails bench's configuration |
| `spice/abbcal_analog.spice` | hand-written top level |
| `rtl/` | `abbcal_ctrl.sv` and the d_cosim wrapper |
| `benches/` | ngspice benches named as in the specification's rows |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | controller testbench, script tests, their cases and the planted faults |
| `model/` | the real-number model, its testbenches, its block runs and the agreement, yield, logic and record scripts |
| `flow/` | the controller's OpenROAD flow script, constraints and timing reads |
| `noise/` | the comparator's .noise deck, configuration, run script and record writer |
| `datasheet/` | the datasheet's extra deck, its configuration and the plot script |
| `crossings/` | the crossings configuration, its run script and its record writer |
| `scripts/` | the trim array generator, the netlist merge, the rail measurement, the PRBS7 writer and the layout picture script |
| `doc/` | datasheet, design review, design failures, records of runs outside CI, error budget, plots and layout pictures |

abbcal_subdrive trim array steps at every code, vsrc held where the driver holds it

.include ../build/xschem/ref_mirror.spice
.include ../build/xschem/gate_bus.spice
.include ../build/xschem/trim_array.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8 iref=100u
.options klu

* vsrc as the whole driver holds it at code 48 with 100 uA and 50 ohm: drift.sp's
* circuit at that code, one operating point through signoff sim at each corner, on
* the schematic netlists of commit fe583c6 (tt 1.1188 V, ss_cold 1.1328 V, ff_hot
* 1.1132 V). The corners differ in supply, so vdd picks the value.
.param vsrc_held={vdd < 1.71 ? 1.1328 : (vdd > 1.89 ? 1.1132 : 1.1188)}

vdd VDD 0 {vdd}
vvss VSS 0 0
iiref IREF 0 {iref}
riref IREF 0 1meg
ciref IREF 0 10p
vheld vsrc 0 {vsrc_held}

* bias and gate bus, with the other branches loaded as when calibrating
xref VDD VSS IREF vcp vbias ib_cmfb ibn_cmp_hi ibn_cmp_lo ibn_phase ref_mirror
xgate VDD VSS IREF vcp vbp gate_bus
rcmfb ib_cmfb VSS 20k
rhi VDD ibn_cmp_hi 20k
rlo VDD ibn_cmp_lo 20k
rphase VDD ibn_phase 80k

xtrim VDD vbp vsrc code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 trim_array

* code bits through the top level's inverters, set by the loop below
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vcode6 code6 0 0
xcode0 code0 VSS VSS VDD VDD code_b0 sky130_fd_sc_hd__inv_1
xcode1 code1 VSS VSS VDD VDD code_b1 sky130_fd_sc_hd__inv_1
xcode2 code2 VSS VSS VDD VDD code_b2 sky130_fd_sc_hd__inv_1
xcode3 code3 VSS VSS VDD VDD code_b3 sky130_fd_sc_hd__inv_2
xcode4 code4 VSS VSS VDD VDD code_b4 sky130_fd_sc_hd__inv_2
xcode5 code5 VSS VSS VDD VDD code_b5 sky130_fd_sc_hd__inv_4
xcode6 code6 VSS VSS VDD VDD code_b6 sky130_fd_sc_hd__inv_4

.control
* Codes are set with alter, since a reset would read the extracted array again.
* Each op makes a new plot, so the loop state is kept in variables. A step is
* the current change from the previous code, as a share of 500 mV across 50 ohm.
op
let supply = v(VDD)
let current = i(vheld)
set supply = "$&supply"
set current_before = "$&current"
set code_now = 1
while $code_now < 128
  let level = $supply * (floor($code_now / 1) - 2 * floor($code_now / 2))
  alter vcode0 dc = $&level
  let level = $supply * (floor($code_now / 2) - 2 * floor($code_now / 4))
  alter vcode1 dc = $&level
  let level = $supply * (floor($code_now / 4) - 2 * floor($code_now / 8))
  alter vcode2 dc = $&level
  let level = $supply * (floor($code_now / 8) - 2 * floor($code_now / 16))
  alter vcode3 dc = $&level
  let level = $supply * (floor($code_now / 16) - 2 * floor($code_now / 32))
  alter vcode4 dc = $&level
  let level = $supply * (floor($code_now / 32) - 2 * floor($code_now / 64))
  alter vcode5 dc = $&level
  let level = $supply * (floor($code_now / 64) - 2 * floor($code_now / 128))
  alter vcode6 dc = $&level
  op
  let current = i(vheld)
  let step_pct = 100 * (current - $current_before) / 10m
  echo "step_pct = $&step_pct"
  set current_before = "$&current"
  let code_next = $code_now + 1
  set code_now = "$&code_next"
  destroy all
end
.endc

.end

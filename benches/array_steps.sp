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
xgate VDD VSS IREF vcp vbp vcas gate_bus
rcmfb ib_cmfb VSS 20k
rhi VDD ibn_cmp_hi 20k
rlo VDD ibn_cmp_lo 20k
rphase VDD ibn_phase 80k

xtrim VDD vbp vsrc code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 trim_array

* The inverters' low level is gate_bus's vcas through an ideal unity buffer. The code lines draw no
* DC current, so the level is the same; without the buffer the switch gates followed every small
* move of vcas in Newton's iterations, device bypass stayed off for every unit, and the sweep took
* twice as long.
evcas vcas_buf 0 vcas 0 1

* Code bits through the top level's inverters, low at vcas as in the driver, from one swept count.
* The bench's bit sources are ideal, because the inverters stand between them and the array.
vcount count 0 0

* Starting guesses for the bias nodes, from the operating point of the rc-extracted array (read
* from signoff's decks at tt, ss_cold and ff_hot; the supply picks the corner as for vsrc_held). Without
* them the first operating point of the rc-extracted array falls back to gmin stepping, which takes
* minutes. They only shorten the first Newton iterations and set no value. vcas was read with the
* array left out, which draws no current from it.
.param slow={vdd < 1.71 ? 1 : 0} fast={vdd > 1.89 ? 1 : 0}
.nodeset v(IREF)={slow ? 0.761 : (fast ? 1.449 : 1.109)} v(vcp)={slow ? 0.608 : (fast ? 1.213 : 0.913)}
+ v(vbp)={slow ? 0.770 : (fast ? 1.455 : 1.116)} v(xgate.m1)={slow ? 1.440 : (fast ? 1.711 : 1.573)}
+ v(xgate.x)={slow ? 0.666 : (fast ? 0.594 : 0.629)} v(xgate.vcn)={slow ? 0.945 : (fast ? 0.948 : 0.950)}
+ v(xgate.nd)={slow ? 0.237 : (fast ? 0.296 : 0.270)} v(xgate.ns)={slow ? 0.237 : (fast ? 0.300 : 0.273)}
+ v(vcas)={slow ? 0.356 : (fast ? 0.917 : 0.636)}
bcode0 code0 0 v = {vdd} * (floor((v(count) + 0.5) / 1) - 2 * floor((v(count) + 0.5) / 2))
bcode1 code1 0 v = {vdd} * (floor((v(count) + 0.5) / 2) - 2 * floor((v(count) + 0.5) / 4))
bcode2 code2 0 v = {vdd} * (floor((v(count) + 0.5) / 4) - 2 * floor((v(count) + 0.5) / 8))
bcode3 code3 0 v = {vdd} * (floor((v(count) + 0.5) / 8) - 2 * floor((v(count) + 0.5) / 16))
bcode4 code4 0 v = {vdd} * (floor((v(count) + 0.5) / 16) - 2 * floor((v(count) + 0.5) / 32))
bcode5 code5 0 v = {vdd} * (floor((v(count) + 0.5) / 32) - 2 * floor((v(count) + 0.5) / 64))
bcode6 code6 0 v = {vdd} * (floor((v(count) + 0.5) / 64) - 2 * floor((v(count) + 0.5) / 128))
xcode0 code0 vcas_buf VSS VDD VDD code_b0 sky130_fd_sc_hd__inv_1
xcode1 code1 vcas_buf VSS VDD VDD code_b1 sky130_fd_sc_hd__inv_1
xcode2 code2 vcas_buf VSS VDD VDD code_b2 sky130_fd_sc_hd__inv_1
xcode3 code3 vcas_buf VSS VDD VDD code_b3 sky130_fd_sc_hd__inv_2
xcode4 code4 vcas_buf VSS VDD VDD code_b4 sky130_fd_sc_hd__inv_2
xcode5 code5 vcas_buf VSS VDD VDD code_b5 sky130_fd_sc_hd__inv_4
xcode6 code6 vcas_buf VSS VDD VDD code_b6 sky130_fd_sc_hd__inv_4

.control
* One DC sweep of the count, so that each code starts from the solution of the one before. A step
* is the current change from the previous code, as a share of 500 mV across 50 ohm.
dc vcount 0 127 1
let current = i(vheld)
let step = current[1,127] - current[0,126]
let index = 0
while index < 127
  let step_pct = 100 * step[index] / 10m
  echo "step_pct = $&step_pct"
  let index = index + 1
end
.endc

.end

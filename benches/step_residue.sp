abbcal_subdrive Vod residue at smp after single code steps at the carries, bridge held by DATA

.include abbcal_top.spice

.param vdd=1.8 iref=100u rload=50
.param ramp=5u edge=200p

vdd vdd 0 pwl(0 0 {ramp} {vdd})
iiref iref 0 pwl(0 0 {ramp} {iref})
riref iref 0 1meg
ciref iref 0 10p
vvcm vcm_src 0 pwl(0 0 {ramp} 0.75)
rvcm vcm_src vcm 1k
cvcm vcm 0 100p
vvrefp vrefp_src 0 pwl(0 0 {ramp} 0.503)
rvrefp vrefp_src vrefp 1k
cvrefp vrefp 0 100p
vvrefn vrefn_src 0 pwl(0 0 {ramp} 0.497)
rvrefn vrefn_src vrefn 1k
cvrefn vrefn 0 100p
vclk clk_src 0 0
rclk clk_src clk 50
vdata data_src 0 pwl(0 0 {ramp} {vdd})
rdata data_src data 50

rload outp outn {rload}
coutp outp 0 2p
coutn outn 0 2p

xdut vdd 0 iref vcm vrefp vrefn clk data outp outn
+ code0 code1 code2 code3 code4 code5 code6 hold cmp_hi cmp_lo smp abbcal_analog
vhold hold 0 0
rhi cmp_hi 0 1meg
rlo cmp_lo 0 1meg
rsmp smp 0 1meg

* Codes 31, 32, 31, 63, 64, 63, one every 25 us from 30 us. The move from 31 to 63 is not measured.
.param t1=30u t2=55u t3=80u t4=105u t5=130u
vcode0 code0 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd})
vcode1 code1 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd})
vcode2 code2 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd})
vcode3 code3 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd})
vcode4 code4 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2} 0 {t2+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd})
vcode5 code5 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0 {t5} 0 {t5+edge} {vdd})
vcode6 code6 0 pwl(0 0 {t4} 0 {t4+edge} {vdd} {t5} {vdd} {t5+edge} 0)

.control
save v(outp) v(outn)
tran 2n 155u 0 20n uic
let vod = v(outp) - v(outn)

* Vod at smp, 750 ns after each step, against Vod just before the next step
meas tran smp_up_31 find vod at=30.75u
meas tran settled_up_31 find vod at=54.98u
meas tran smp_down_32 find vod at=55.75u
meas tran settled_down_32 find vod at=79.98u
meas tran smp_up_63 find vod at=105.75u
meas tran settled_up_63 find vod at=129.98u
meas tran smp_down_64 find vod at=130.75u
meas tran settled_down_64 find vod at=154.98u

let residue_up_31_mv = 1000 * (smp_up_31 - settled_up_31)
let residue_down_32_mv = 1000 * (smp_down_32 - settled_down_32)
let residue_up_63_mv = 1000 * (smp_up_63 - settled_up_63)
let residue_down_64_mv = 1000 * (smp_down_64 - settled_down_64)
let residue = vector(4)
let residue[0] = residue_up_31_mv
let residue[1] = residue_down_32_mv
let residue[2] = residue_up_63_mv
let residue[3] = residue_down_64_mv
let residue_max_mv = vecmax(abs(residue))
print residue_up_31_mv residue_down_32_mv residue_up_63_mv residue_down_64_mv residue_max_mv
.endc

.end

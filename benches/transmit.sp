abbcal_subdrive PRBS7 at 400 Mb/s into 50 ohm with 2 pF per pin, code 48

.include abbcal_top.spice

.param vdd=1.8 iref=100u rload=50

vdd vdd 0 {vdd}
iiref iref 0 {iref}
riref iref 0 1meg
ciref iref 0 10p
vvcm vcm_src 0 0.75
rvcm vcm_src vcm 1k
cvcm vcm 0 100p
vvrefp vrefp_src 0 0.503
rvrefp vrefp_src vrefp 1k
cvrefp vrefp 0 100p
vvrefn vrefn_src 0 0.497
rvrefn vrefn_src vrefn 1k
cvrefn vrefn 0 100p
vclk clk_src 0 0
rclk clk_src clk 50

* PRBS7 from 10 ns, repeating
.include prbs7_data.spice
rdata data_src data 50

rload outp outn {rload}
coutp outp 0 2p
coutn outn 0 2p

xdut vdd 0 iref vcm vrefp vrefn clk data outp outn
+ code0 code1 code2 code3 code4 code5 code6 hold cmp_hi cmp_lo smp abbcal_analog

* code 48, calibration off
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}
vcode5 code5 0 {vdd}
vcode6 code6 0 0
vhold hold 0 0
rhi cmp_hi 0 1meg
rlo cmp_lo 0 1meg
rsmp smp 0 1meg

.control
save v(outp) v(outn) i(vdd) v(xdut.vsrc) v(vdd) @rload[i]

* one settling period, then one measured period of 127 bits
tran 5p 655n 0 50p
set wr_singlescale
set wr_vecnames
let vod = v(outp) - v(outn)
let supply_current = i(vdd)
let load_current = @rload[i]
let vsd_source = v(vdd) - v(xdut.vsrc)
wrdata transmit_wave.txt vod supply_current load_current vsd_source
echo "t_from 327.5e-9" > transmit_params.txt
echo "t_to 645e-9" >> transmit_params.txt
echo "unit_interval 2.5e-9" >> transmit_params.txt
.endc

.end

abbcal_subdrive Vod at every static code, bridge held by DATA

.include abbcal_top.spice

.param vdd=1.8 iref=100u rload=50
.param ramp=5u tstart=15u tcode=1u
.csparam t_start={tstart}
.csparam t_code={tcode}
.csparam t_end={tstart+129*tcode}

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

* Binary count from tstart, one code each tcode: bit k toggles every 2^k codes.
vcode0 code0 0 pulse(0 {vdd} {tstart+1*tcode} 200p 200p {1*tcode-200p} {2*tcode})
vcode1 code1 0 pulse(0 {vdd} {tstart+2*tcode} 200p 200p {2*tcode-200p} {4*tcode})
vcode2 code2 0 pulse(0 {vdd} {tstart+4*tcode} 200p 200p {4*tcode-200p} {8*tcode})
vcode3 code3 0 pulse(0 {vdd} {tstart+8*tcode} 200p 200p {8*tcode-200p} {16*tcode})
vcode4 code4 0 pulse(0 {vdd} {tstart+16*tcode} 200p 200p {16*tcode-200p} {32*tcode})
vcode5 code5 0 pulse(0 {vdd} {tstart+32*tcode} 200p 200p {32*tcode-200p} {64*tcode})
vcode6 code6 0 pulse(0 {vdd} {tstart+64*tcode} 200p 200p {64*tcode-200p} {128*tcode})

.control
save v(outp) v(outn)
tran 2n $&t_end 0 20n uic

* Vod through the whole count; each code is read 20 ns before the next one
set wr_singlescale
set wr_vecnames
let vod = v(outp) - v(outn)
wrdata code_sweep_wave.txt vod
echo "t_start $&t_start" > code_sweep_params.txt
echo "t_code $&t_code" >> code_sweep_params.txt
echo "t_before 20e-9" >> code_sweep_params.txt
.endc

.end

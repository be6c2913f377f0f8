abbcal_subdrive calibration from a supply ramp, transistors with the logic in the loop

.include abbcal_top.spice

.param vdd=1.8 iref=100u rload=50 start_code=0
.param ramp=5u twake=15.25u tclk=1u tdata=4u
.csparam t_wake={twake}
.csparam t_clock={tclk}
.csparam t_data={tdata}
.csparam v_supply={vdd}

* Supplies and references ramp up together from zero.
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

* CLK starts after the ramp, and DATA once the supply is up, because an input driven above an
* unpowered VDD stalls the start at ff_hot. DATA toggles every 2 us so both bridge states follow done.
vclk clk_src 0 pulse(0 {vdd} {ramp} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vdata data_src 0 pulse(0 {vdd} {2*tdata} 100p 100p {tdata/2} {tdata})
rdata data_src data 50

* load
rload outp outn {rload}
coutp outp 0 2p
coutn outn 0 2p

xdut vdd 0 iref vcm vrefp vrefn clk data outp outn
+ code0 code1 code2 code3 code4 code5 code6 hold cmp_hi cmp_lo smp abbcal_analog

* logic inputs
vrst rst_n 0 pwl(0 0 8u 0 8.001u {vdd})
vwake wake 0 pwl(0 0 {twake} 0 {twake+1n} {vdd})
vinit0 init0 0 {vdd*(floor(start_code/1)-2*floor(start_code/2))}
vinit1 init1 0 {vdd*(floor(start_code/2)-2*floor(start_code/4))}
vinit2 init2 0 {vdd*(floor(start_code/4)-2*floor(start_code/8))}
vinit3 init3 0 {vdd*(floor(start_code/8)-2*floor(start_code/16))}
vinit4 init4 0 {vdd*(floor(start_code/16)-2*floor(start_code/32))}
vinit5 init5 0 {vdd*(floor(start_code/32)-2*floor(start_code/64))}
vinit6 init6 0 {vdd*(floor(start_code/64)-2*floor(start_code/128))}

* Calibration logic in Icarus. Each vector fills from its first node (bit 0).
* The input bridge has no unknown band, because Icarus counts 0 to x and x to 1 as two clock edges.
aadc [clk rst_n wake smp cmp_hi cmp_lo init0 init1 init2 init3 init4 init5 init6]
+ [d_clk d_rst_n d_wake d_smp d_cmp_hi d_cmp_lo d_init0 d_init1 d_init2 d_init3 d_init4 d_init5 d_init6] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
actrl [d_clk d_rst_n d_wake d_smp d_cmp_hi d_cmp_lo d_init0 d_init1 d_init2 d_init3 d_init4 d_init5 d_init6]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_done d_fail d_hold] abbcal_ctrl
.model abbcal_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/abbcal_cosim.vvp"]
adac [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_done d_fail d_hold]
+ [code0 code1 code2 code3 code4 code5 code6 done fail hold] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p input_load=1f
rdone done 0 1meg
rfail fail 0 1meg

* Solver settings for speed, each checked on one run (tt, Iref 110 uA, 53 ohm, from code 127, which
* ends at code 31 after 104 clocks in every case). A charge tolerance of 0.1 pC in place of 10 fC
* lets the solver take longer steps through the phase edges (29 % fewer time points) and leaves Vod
* at 502.917 mV in both bridge states. Bypassing the evaluation of devices whose terminal voltages
* have not moved halves the load time and moves Vod to 502.952 and 502.920 mV (0.035 mV at most).
* Together they take the run from 10.7 to 4.2 minutes (ngspice by hand, one thread, beside one other run).
* They leave up to 0.76 mV of numerical wander within a clock at ff_hot, so they suit this bench,
* which reads only the final code and Vod, and no settling read; model_agreement runs this deck
* without them (design review R37).
.options chgtol=1e-13 bypass=1

.control
save v(outp) v(outn) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)

* Run until done or fail, then 8.2 us more, which holds the next high and low halves of DATA.
stop when v(done) > 0.9
stop when v(fail) > 0.9
tran 2n 300u 0 10n uic
let t_end = time[length(time)-1] + 8.2u
delete all
stop when time > $&t_end
resume

set wr_singlescale
set wr_vecnames
let vod = v(outp) - v(outn)
let done = v(done)
let fail = v(fail)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
let code5 = v(code5)
let code6 = v(code6)
wrdata calibrate_wave.txt vod done fail code0 code1 code2 code3 code4 code5 code6
echo "t_wake $&t_wake" > calibrate_params.txt
echo "t_clock $&t_clock" >> calibrate_params.txt
echo "t_data $&t_data" >> calibrate_params.txt
echo "vdd $&v_supply" >> calibrate_params.txt
.endc

.end

comp_timing: bottom-plate switch gaps and the Vod kick at the CLK fall, whole driver at a static code

.include abbcal_top.spice

.param vdd=1.8 iref=100u rload=50 code=48
.param ramp=5u tclk=1u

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
vclk clk_src 0 pulse(0 {vdd} {ramp} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vdata data_src 0 0
rdata data_src data 50

* load
rload outp outn {rload}
coutp outp 0 2p
coutn outn 0 2p

xdut vdd 0 iref vcm vrefp vrefn clk data outp outn
+ code0 code1 code2 code3 code4 code5 code6 hold cmp_hi cmp_lo smp abbcal_analog

* Bridge held and comparators on, logic inputs loaded
vhold hold 0 pwl(0 0 {ramp} {vdd})
rhi cmp_hi 0 1meg
rlo cmp_lo 0 1meg
rsmp smp 0 1meg

* static code
vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vcode6 code6 0 {vdd*(floor(code/64)-2*floor(code/128))}

.control
save v(vdd) v(clk) v(smp) v(outp) v(outn) v(xdut.s2) v(xdut.s2_b) v(xdut.share) v(xdut.xcmp_hi.s2_b_inv)
tran 1n 21.2u 0 1n uic

* The bias still creeps after the supply ramp, so the clock period
* that starts at 20 us is the one measured.
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let vod = v(outp) - v(outn)

* CLK fall, its smp, and the next CLK rise
meas tran t_fall when v(clk)=half fall=1 td=20u
meas tran t_smp when v(smp)=half rise=1 td=$&t_fall
meas tran t_rise when v(clk)=half rise=1 td=$&t_fall

* A switch counts as off below 10 % of the supply and as on above it.
* The PMOS halves of the OUTP switches follow s2_b_inv, so share must
* wait for that node too.
meas tran s2b_off when v(xdut.s2_b)=low fall=1 td=$&t_fall
meas tran s2b_inv_off when v(xdut.xcmp_hi.s2_b_inv)=high rise=1 td=$&t_fall
meas tran share_on when v(xdut.share)=low rise=1 td=$&t_fall
meas tran share_off when v(xdut.share)=low fall=1 td=$&t_fall
meas tran s2_on when v(xdut.s2)=low rise=1 td=$&t_fall
meas tran s2_off when v(xdut.s2)=low fall=1 td=$&t_rise
meas tran s2b_on when v(xdut.s2_b)=low rise=1 td=$&t_rise
let t_stop = t_rise + 100n
meas tran share_rise_max max v(xdut.share) from=$&t_rise to=$&t_stop

let gap_fall_ns = 1e9*(s2_on - s2b_off)
let gap_rise_ns = 1e9*(s2b_on - s2_off)
let s2b_open = (s2b_off + s2b_inv_off + abs(s2b_off - s2b_inv_off))/2
let share_lead_ns = 1e9*(share_on - s2b_open)
let share_lag_ns = 1e9*(s2_on - share_off)
let share_rise_v = share_rise_max

* Vod just before the fall against Vod at smp
let t_before = t_fall - 5n
meas tran vod_before find vod at=$&t_before
meas tran vod_smp find vod at=$&t_smp
meas tran vod_max max vod from=$&t_fall to=$&t_smp
meas tran vod_min min vod from=$&t_fall to=$&t_smp
let vod_error_mv = 1000*(vod_smp - vod_before)
let kick_left_mv = abs(vod_error_mv)
let kick_up = vod_max - vod_before
let kick_down = vod_before - vod_min
let kick_mv = 500*(kick_up + kick_down + abs(kick_up - kick_down))
let smp_delay_ns = 1e9*(t_smp - t_fall)

* Common mode at the same two instants. The comparator takes OUTP at the
* end of phase I and OUTN at smp, so a common-mode rise between them reads
* as that much less Vod.
let cm = (v(outp) + v(outn))/2
meas tran cm_before find cm at=$&t_before
meas tran cm_smp find cm at=$&t_smp
let cm_move_mv = 1000*(cm_smp - cm_before)
let cm_move_abs_mv = abs(cm_move_mv)

print gap_fall_ns gap_rise_ns share_lead_ns share_lag_ns share_rise_v
print vod_error_mv kick_left_mv kick_mv smp_delay_ns
print cm_move_mv cm_move_abs_mv
.endc

.end

comp_decision: time between the last output crossing and smp for a 1 mV input on both window comparators
.include ../build/xschem/ref_mirror.spice
.include ../build/xschem/phase_gen.spice
.include ../build/xschem/sc_comparator.spice

.param vdd=1.8
.param iref=100u
.param step=1m

VDD vdd 0 {vdd}

* reference current
IREF vbp 0 pwl(0 0 100n {iref})
RIREF vbp 0 1Meg
CIREF vbp 0 10p
Xbias vdd 0 vbp vcp vbias ib_cmfb ibn_upper ibn_lower ibn_phase ref_mirror
Rcmfb ib_cmfb 0 100k

* clock and enable
VCLK clk_src 0 pulse({vdd} 0 500n 1n 1n 499n 1u)
RCLK clk_src clk 50
VEN en_src 0 {vdd}
REN en_src en 1k
Xphase vdd 0 clk ibn_phase en s1a s1b s1c s2 s2_b share smp phase_gen

* window edges
VVRP vrefp_src 0 503m
RVRP vrefp_src vrefp 1k
CVRP vrefp 0 100p
VVRN vrefn_src 0 497m
RVRN vrefn_src vrefn 1k
CVRN vrefn 0 100p

* Driver outputs, a separate pair for each comparator. Vod is step above
* the window edge for four clocks and step below it in the fifth. It moves
* at the CLK rise, where a code step would.
VPU outp_upper_src 0 pwl(0 {0.75 + (503m + step)/2} 4u {0.75 + (503m + step)/2} 4.001u {0.75 + (503m - step)/2})
RPU outp_upper_src outp_upper 25
CPU outp_upper 0 2p
VNU outn_upper_src 0 pwl(0 {0.75 - (503m + step)/2} 4u {0.75 - (503m + step)/2} 4.001u {0.75 - (503m - step)/2})
RNU outn_upper_src outn_upper 25
CNU outn_upper 0 2p
VPL outp_lower_src 0 pwl(0 {0.75 + (497m + step)/2} 4u {0.75 + (497m + step)/2} 4.001u {0.75 + (497m - step)/2})
RPL outp_lower_src outp_lower 25
CPL outp_lower 0 2p
VNL outn_lower_src 0 pwl(0 {0.75 - (497m + step)/2} 4u {0.75 - (497m + step)/2} 4.001u {0.75 - (497m - step)/2})
RNL outn_lower_src outn_lower 25
CNL outn_lower 0 2p

* comparators and logic input load
Xupper vdd 0 outp_upper outn_upper vrefp vbias ibn_upper en s1a s1b s1c s2 s2_b share out_upper sc_comparator
Xlower vdd 0 outp_lower outn_lower vrefn vbias ibn_lower en s1a s1b s1c s2 s2_b share out_lower sc_comparator
CLU out_upper 0 5f
CLL out_lower 0 5f

.control
save v(vdd) v(clk) v(smp) v(out_upper) v(out_lower)
tran 0.5n 4.95u 0 0.5n

* The decisions after the fourth CLK fall (input above the edge) and the
* fifth (below it). vbias needs about three clocks after the start.
let half = v(vdd)[0]/2
meas tran t_fall_above when v(clk)=half fall=4
meas tran t_fall_below when v(clk)=half fall=5
meas tran t_smp_above when v(smp)=half rise=1 td=$&t_fall_above
meas tran t_smp_below when v(smp)=half rise=1 td=$&t_fall_below
meas tran upper_above find v(out_upper) at=$&t_smp_above
meas tran lower_above find v(out_lower) at=$&t_smp_above
meas tran upper_below find v(out_upper) at=$&t_smp_below
meas tran lower_below find v(out_lower) at=$&t_smp_below

* Last crossing of each output between its CLK fall and smp. An output
* that does not cross there has held its level since the fall.
let cross_upper_above = t_fall_above
let cross_lower_above = t_fall_above
let cross_upper_below = t_fall_below
let cross_lower_below = t_fall_below
meas tran cross_upper_above when v(out_upper)=half cross=LAST from=$&t_fall_above to=$&t_smp_above
meas tran cross_lower_above when v(out_lower)=half cross=LAST from=$&t_fall_above to=$&t_smp_above
meas tran cross_upper_below when v(out_upper)=half cross=LAST from=$&t_fall_below to=$&t_smp_below
meas tran cross_lower_below when v(out_lower)=half cross=LAST from=$&t_fall_below to=$&t_smp_below

* Lead of the decision over smp, negative when the level at smp is wrong
let right_upper_above = 2*(upper_above gt half) - 1
let right_lower_above = 2*(lower_above gt half) - 1
let right_upper_below = 2*(upper_below lt half) - 1
let right_lower_below = 2*(lower_below lt half) - 1
let lead_upper_above_ns = 1e9*(t_smp_above - cross_upper_above)*right_upper_above
let lead_lower_above_ns = 1e9*(t_smp_above - cross_lower_above)*right_lower_above
let lead_upper_below_ns = 1e9*(t_smp_below - cross_upper_below)*right_upper_below
let lead_lower_below_ns = 1e9*(t_smp_below - cross_lower_below)*right_lower_below
let lead_above = (lead_upper_above_ns + lead_lower_above_ns - abs(lead_upper_above_ns - lead_lower_above_ns))/2
let lead_below = (lead_upper_below_ns + lead_lower_below_ns - abs(lead_upper_below_ns - lead_lower_below_ns))/2
let lead_min_ns = (lead_above + lead_below - abs(lead_above - lead_below))/2
let smp_delay_ns = 1e9*(t_smp_above - t_fall_above)

print lead_upper_above_ns lead_lower_above_ns lead_upper_below_ns lead_lower_below_ns
print lead_min_ns smp_delay_ns
.endc
.end

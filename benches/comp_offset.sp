comp_offset: residual offset of both window comparators after auto-zero
.include ../build/xschem/ref_mirror.spice
.include ../build/xschem/phase_gen.spice
.include ../build/xschem/sc_comparator.spice

.param vdd=1.8
.param iref=100u
.param vod_upper=503m
.param vod_lower=497m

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

* driver outputs, a separate pair for each comparator
VPU outp_upper_src 0 {0.75 + vod_upper/2}
RPU outp_upper_src outp_upper 25
CPU outp_upper 0 2p
VNU outn_upper_src 0 {0.75 - vod_upper/2}
RNU outn_upper_src outn_upper 25
CNU outn_upper 0 2p
VPL outp_lower_src 0 {0.75 + vod_lower/2}
RPL outp_lower_src outp_lower 25
CPL outp_lower 0 2p
VNL outn_lower_src 0 {0.75 - vod_lower/2}
RNL outn_lower_src outn_lower 25
CNL outn_lower 0 2p

* comparators and logic input load
Xupper vdd 0 outp_upper outn_upper vrefp vbias ibn_upper en s1a s1b s1c s2 s2_b share out_upper sc_comparator
Xlower vdd 0 outp_lower outn_lower vrefn vbias ibn_lower en s1a s1b s1c s2 s2_b share out_lower sc_comparator
CLU out_upper 0 5f
CLL out_lower 0 5f

.save v(out_upper) v(out_lower) v(smp) v(vdd)

* Binary search on the input Vod of each comparator, nine steps over +-4 mV
* around its window edge, so the resolution is 16 uV (an offset beyond 4 mV
* reads as 4 mV, above the row's bound either way). One transient runs on:
* three clocks let vbias recover from the start-up charge of the V6 nodes,
* then each decision is read at a rising edge of smp (4th to 12th), and the
* next input is applied 5 ns after the following CLK rise, where the trim
* code of the whole loop would change. The decision is the output at the first
* time point past the smp threshold.
.csparam smp_threshold={vdd/2}
.control
let upper_low = 499m
let upper_high = 507m
let lower_low = 493m
let lower_high = 501m
let upper_mid = (upper_low + upper_high)/2
let lower_mid = (lower_low + lower_high)/2
alterparam vod_upper = $&upper_mid
alterparam vod_lower = $&lower_mid
reset
let found = 1
let clock = 1
let step = 0
stop when v(smp) > $&smp_threshold
tran 1n 12.9u
while step < 9
  let last = length(time) - 1
  if time[last] > 12.85u
    let found = 0
    break
  end
  if clock > 3
    let decision_upper = v(out_upper)[last]
    let decision_lower = v(out_lower)[last]
    if decision_upper > smp_threshold
      let upper_high = upper_mid
    else
      let upper_low = upper_mid
    end
    if decision_lower > smp_threshold
      let lower_high = lower_mid
    else
      let lower_low = lower_mid
    end
    let step = step + 1
    if step > 8
      break
    end
  end
  let t_next = clock * 1u + 5n
  delete all
  stop when time > $&t_next
  resume
  if clock > 3
    let upper_mid = (upper_low + upper_high)/2
    let lower_mid = (lower_low + lower_high)/2
    let vpu_value = 0.75 + upper_mid/2
    let vnu_value = 0.75 - upper_mid/2
    let vpl_value = 0.75 + lower_mid/2
    let vnl_value = 0.75 - lower_mid/2
    alter vpu dc = $&vpu_value
    alter vnu dc = $&vnu_value
    alter vpl dc = $&vpl_value
    alter vnl dc = $&vnl_value
  end
  delete all
  stop when v(smp) > $&smp_threshold
  resume
  let clock = clock + 1
end
if found
  let offset_upper_mv = ((upper_low + upper_high)/2 - 503m)*1e3
  let offset_lower_mv = ((lower_low + lower_high)/2 - 497m)*1e3
  echo "offset_upper_mv = $&offset_upper_mv"
  echo "offset_lower_mv = $&offset_lower_mv"
else
  echo "comp_offset: smp edge missing, no figure"
end
.endc

.end

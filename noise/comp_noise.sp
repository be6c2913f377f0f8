comp_noise: small-signal noise of one window comparator in its phase-I and phase-II states
.include ../build/xschem/ref_mirror.spice
.include ../build/xschem/phase_gen.spice
.include ../build/xschem/sc_comparator.spice

.param vdd=1.8
.param iref=100u

VDD vdd 0 {vdd}

* reference current, the other comparator's branch loaded
IREF vbp 0 {iref}
RIREF vbp 0 1Meg
CIREF vbp 0 10p
Xbias vdd 0 vbp vcp vbias ib_cmfb ibn_upper ibn_lower ibn_phase ref_mirror
Rcmfb ib_cmfb 0 100k
Rlower vdd ibn_lower 20k

* CLK is held: high gives the phase-I switch levels, low those of phase II
VCLK clk_src 0 {vdd}
RCLK clk_src clk 50
VEN en_src 0 {vdd}
REN en_src en 1k
Xphase vdd 0 clk ibn_phase en s1a s1b s1c s2 s2_b share smp phase_gen

* window edge
VVRP vrefp_src 0 503m
RVRP vrefp_src vrefp 1k
CVRP vrefp 0 100p

* driver outputs at the upper window edge; OUTN carries the test input
VPU outp_src 0 {0.75 + 503m/2}
RPU outp_src outp 25
CPU outp 0 2p
VNU outn_src 0 {0.75 - 503m/2} ac 1
RNU outn_src outn 25
CNU outn 0 2p

Xc vdd 0 outp outn vrefp vbias ibn_upper en s1a s1b s1c s2 s2_b share out sc_comparator
CL out 0 5f

* V5, V6, the buffer input and the top of C3 float in phase II. For the operating point, 1 TH
* inductors tie each to where phase I leaves it, so the open-loop amplifier sits at its trip point
* whatever the leakage. Without the one on the buffer input the operating point of the noise run
* fails at ff_hot. Above 1 Hz they are open, and inductors make no noise.
LSERVO5 xc.amp_out xc.v5 1t
LSERVO6 vbias xc.v6 1t
LSERVOB xc.buffer_mid xc.buffer_in 1t
LSERVOT xc.amp_out xc.comp_top 1t

* temperature of the run, for kT/C
BTEMP temperature 0 v = temper

.control
set wr_singlescale
set wr_vecnames

* phase I: the first stage and second stage as a unity-gain buffer onto V5
op
let temperature = v(temperature)
let supply = v(vdd)
let c_v6_first = @c.xc.xc1.c1[capacitance]
let c_v6_second = @c.xc.xc2.c1[capacitance]
let c_v6_wire = @c.xc.cw4[capacitance]
let c_v5 = @c.xc.xc4.c1[capacitance]
let c_v5_wire = @c.xc.cw3[capacitance]
echo "temperature $&temperature" > comp_noise_params.txt
echo "vdd $&supply" >> comp_noise_params.txt
echo "c_v6_first $&c_v6_first" >> comp_noise_params.txt
echo "c_v6_second $&c_v6_second" >> comp_noise_params.txt
echo "c_v6_wire $&c_v6_wire" >> comp_noise_params.txt
echo "c_v5 $&c_v5" >> comp_noise_params.txt
echo "c_v5_wire $&c_v5_wire" >> comp_noise_params.txt
foreach switch s1a s1b s1c s2 s2_b share
  let level = v($switch)
  echo "phase1_$switch $&level" >> comp_noise_params.txt
end

* What the end of phase I leaves on C4 against C1 and C2 is V5 less V6.
noise v(xc.v5, xc.v6) vnu dec 20 1k 10g 1
print all > comp_noise_phase1_totals.txt
setplot previous
wrdata comp_noise_phase1.txt onoise_spectrum

* phase II: open loop, OUTN through C2 onto V6
alter vclk dc = 0
op
foreach switch s1a s1b s1c s2 s2_b share
  let level = v($switch)
  echo "phase2_$switch $&level" >> comp_noise_params.txt
end
ac dec 20 1k 10g
let gain = mag(v(xc.stage1_out))
let coupling = mag(v(xc.v6))
let gain_out = mag(v(xc.amp_out))
wrdata comp_noise_gain.txt gain coupling gain_out
noise v(xc.amp_out) vnu dec 20 1k 10g 1
print all > comp_noise_phase2_totals.txt
setplot previous
wrdata comp_noise_phase2.txt inoise_spectrum onoise_spectrum
.endc
.end

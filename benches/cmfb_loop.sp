abbcal_subdrive common-mode loop gain

.param vdd=1.8 iref=100u code=48

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/ref_mirror.spice
.include ../build/xschem/gate_bus.spice
.include ../build/xschem/main_source.spice
.include ../build/xschem/trim_array.spice
.include ../build/xschem/predriver.spice
.include ../build/xschem/hbridge.spice
.include ../build/xschem/sense_res.spice
.include ../build/xschem/cmfb_amp.spice
.include ../build/xschem/sink.spice

* supply and references
VDD vdd 0 {vdd}
IIREF vbp 0 DC {iref} PWL(0 0 10u {iref})
RIREF vbp 0 1Meg
CIREF vbp 0 10p
VVCM vcm_source 0 0.75
RVCM vcm_source vcm 1k
CVCM vcm 0 100p
RDATA data 0 50

* trim code through kit inverters, low selects the bit
Vcode0 a0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vcode1 a1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 a2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode3 a3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vcode4 a4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vcode5 a5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vcode6 a6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Xinv0 a0 vcas 0 vdd vdd code_b0 sky130_fd_sc_hd__inv_4
Xinv1 a1 vcas 0 vdd vdd code_b1 sky130_fd_sc_hd__inv_4
Xinv2 a2 vcas 0 vdd vdd code_b2 sky130_fd_sc_hd__inv_4
Xinv3 a3 vcas 0 vdd vdd code_b3 sky130_fd_sc_hd__inv_4
Xinv4 a4 vcas 0 vdd vdd code_b4 sky130_fd_sc_hd__inv_4
Xinv5 a5 vcas 0 vdd vdd code_b5 sky130_fd_sc_hd__inv_4
Xinv6 a6 vcas 0 vdd vdd code_b6 sky130_fd_sc_hd__inv_4
Xhold 0 0 0 vdd vdd hold sky130_fd_sc_hd__inv_4

* driver held with OUTP high
Xref vdd 0 vbp vcp vbias ib_cmfb ibn_cmp_hi ibn_cmp_lo ibn_phase ref_mirror
Xgate vdd 0 vbp vcp vbus vcas gate_bus
Xmain vdd 0 vbus vcas vsrc main_source
Xtrim vdd vbus vsrc code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 trim_array
Xpre vdd 0 data hold gate_pp gate_pn gate_np gate_nn predriver
Xbridge vsrc vsnk outp outn gate_pp gate_pn gate_np gate_nn 0 hbridge
Xsense outp outn vmid 0 sense_res
Xamp vdd 0 vmid vcm ib_cmfb vg_amp cmfb_amp
Xsink outp outn vsnk vg 0 sink
RL outp outn 50
CLP outp 0 2p
CLN outn 0 2p

* comparator bias loads
RHI vdd ibn_cmp_hi 20k
RLO vdd ibn_cmp_lo 20k
RPH vdd ibn_phase 80k

* loop break between the amplifier output and the sink gate
Vinj vg vg_amp DC 0 AC 1
Iinj 0 vg_amp DC 0 AC 0

.control
ac dec 20 1 1G
let voltage_ratio = -v(vg_amp)/v(vg)
set voltage_run = $curplot
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1 1G
let current_ratio = -(1+i(vinj))/i(vinj)
let voltage_ratio = {$voltage_run}.voltage_ratio
set wr_singlescale
set wr_vecnames
wrdata cmfb_loop_ratios.txt voltage_ratio current_ratio
.endc

.end

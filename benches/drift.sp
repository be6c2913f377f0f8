abbcal_subdrive Vod drift over temperature at the code found at the corner's own temperature

.param vdd=1.8 iref=100u rload=50 code=0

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

vdd vdd 0 {vdd}
iiref vbp 0 {iref}
riref vbp 0 1meg
ciref vbp 0 10p
vvcm vcm_src 0 0.75
rvcm vcm_src vcm 1k
cvcm vcm 0 100p
rdata data 0 50

* code bits, set by the search below
vcode0 a0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 a1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 a2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 a3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 a4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 a5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vcode6 a6 0 {vdd*(floor(code/64)-2*floor(code/128))}
xinv0 a0 vcas 0 vdd vdd code_b0 sky130_fd_sc_hd__inv_1
xinv1 a1 vcas 0 vdd vdd code_b1 sky130_fd_sc_hd__inv_1
xinv2 a2 vcas 0 vdd vdd code_b2 sky130_fd_sc_hd__inv_1
xinv3 a3 vcas 0 vdd vdd code_b3 sky130_fd_sc_hd__inv_2
xinv4 a4 vcas 0 vdd vdd code_b4 sky130_fd_sc_hd__inv_2
xinv5 a5 vcas 0 vdd vdd code_b5 sky130_fd_sc_hd__inv_4
xinv6 a6 vcas 0 vdd vdd code_b6 sky130_fd_sc_hd__inv_4
xhold 0 0 0 vdd vdd hold sky130_fd_sc_hd__inv_2

xref vdd 0 vbp vcp vbias ib_cmfb ibn_cmp_hi ibn_cmp_lo ibn_phase ref_mirror
xgate vdd 0 vbp vcp vbus vcas gate_bus
xmain vdd 0 vbus vcas vsrc main_source
xtrim vdd vbus vsrc_trim code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 trim_array
vtrim vsrc_trim vsrc 0
xpre vdd 0 data hold gate_pp gate_pn gate_np gate_nn predriver
xbridge vsrc vsnk outp outn gate_pp gate_pn gate_np gate_nn 0 hbridge
xsense outp outn vmid 0 sense_res
xamp vdd 0 vmid vcm ib_cmfb vg cmfb_amp
xsink outp outn vsnk vg 0 sink
rload outp outn {rload}
coutp outp 0 2p
coutn outn 0 2p

* comparator and phase bias branches, loaded as when calibrating
rhi vdd ibn_cmp_hi 20k
rlo vdd ibn_cmp_lo 20k
rphase vdd ibn_phase 80k

.control
* Each op makes a new plot, so the search state is kept in variables.
* Lowest code with Vod at or above Vref- (497 mV), as the loop finds it from code 0
set low = 0
set high = 127
while $low < $high
  let middle = floor(($low + $high) / 2)
  set middle = "$&middle"
  alterparam code = $middle
  reset
  op
  let vod = v(outp) - v(outn)
  if vod ge 0.497
    set high = $middle
  else
    let next = $middle + 1
    set low = "$&next"
  end
end
alterparam code = $low
reset
op
let code_cal = $low
print code_cal
let vod_error_pct = 100 * (v(outp) - v(outn) - 0.5) / 0.5
print vod_error_pct

* the same code at both ends of the temperature range
option temp=-40
op
let vod_error_pct = 100 * (v(outp) - v(outn) - 0.5) / 0.5
print vod_error_pct
option temp=85
op
let vod_error_pct = 100 * (v(outp) - v(outn) - 0.5) / 0.5
print vod_error_pct

* Array current at code 0, every switch off, so all of it is leakage. reset
* also puts the temperature back to the corner's own.
alterparam code = 0
reset
op
let leak_code0_ua = 1e6 * i(vtrim)
print leak_code0_ua
option temp=-40
op
let leak_code0_cold_ua = 1e6 * i(vtrim)
print leak_code0_cold_ua
option temp=85
op
let leak_code0_hot_ua = 1e6 * i(vtrim)
print leak_code0_hot_ua

* every switch on, for the mean unit current at the corner
alterparam code = 127
reset
op
let array_code127_ua = 1e6 * i(vtrim)
print array_code127_ua
.endc

.end

* Driver block for the model's block runs: bias, sources, code lines, bridge and common mode,
* wired here from the leaf cells and not through the top level, with the bridge held (OUTP high).
* a0 to a6 are the code bits; vsource measures the source current into the bridge.

.subckt driver_block vdd vss iref vcm a0 a1 a2 a3 a4 a5 a6 outp outn

* bias
xref vdd vss iref vcp vbias ib_cmfb ibn_cmp_hi ibn_cmp_lo ibn_phase ref_mirror
xgate vdd vss iref vcp vbp vcas gate_bus

* comparator and phase bias branches, loaded as when calibrating
rhi vdd ibn_cmp_hi 20k
rlo vdd ibn_cmp_lo 20k
rphase vdd ibn_phase 80k

* sources
xmain vdd vss vbp vcas vsources main_source
xtrim vdd vbp vsources code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 trim_array
vsource vsources vsrc 0

* code lines, low level at vcas as in the top level
xcode0 a0 vcas vss vdd vdd code_b0 sky130_fd_sc_hd__inv_1
xcode1 a1 vcas vss vdd vdd code_b1 sky130_fd_sc_hd__inv_1
xcode2 a2 vcas vss vdd vdd code_b2 sky130_fd_sc_hd__inv_1
xcode3 a3 vcas vss vdd vdd code_b3 sky130_fd_sc_hd__inv_2
xcode4 a4 vcas vss vdd vdd code_b4 sky130_fd_sc_hd__inv_2
xcode5 a5 vcas vss vdd vdd code_b5 sky130_fd_sc_hd__inv_4
xcode6 a6 vcas vss vdd vdd code_b6 sky130_fd_sc_hd__inv_4

* bridge, held
xhold vss vss vss vdd vdd hold sky130_fd_sc_hd__inv_2
rdata data vss 50
xpre vdd vss data hold gate_pp gate_pn gate_np gate_nn predriver
xbridge vsrc vsnk outp outn gate_pp gate_pn gate_np gate_nn vss hbridge

* common mode
xsense outp outn vmid vss sense_res
xamp vdd vss vmid vcm ib_cmfb vg cmfb_amp
xsink outp outn vsnk vg vss sink

.ends driver_block

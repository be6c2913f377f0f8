* abbcal_subdrive analog top level (hand-written)

.subckt abbcal_analog VDD VSS IREF VCM VREFP VREFN CLK DATA OUTP OUTN
+ code0 code1 code2 code3 code4 code5 code6 hold cmp_hi cmp_lo smp

* bias
xref VDD VSS IREF vcp vbias ib_cmfb ibn_cmp_hi ibn_cmp_lo ibn_phase ref_mirror
xgate VDD VSS IREF vcp vbp vcas gate_bus

* source and trim
xmain VDD VSS vbp vcas vsrc main_source
xtrim VDD vbp vsrc code_b0 code_b1 code_b2 code_b3 code_b4 code_b5 code_b6 trim_array

* Code lines. Bit k switches 2^k unit gates, so the drive grows with the bit. A selected
* bit's gates sit at vcas, not VSS, so its switches cascode the unit drains (design review R22).
* These seven inverters are placed in the analog area with their own vcas rail and substrate
* taps, never in a standard-cell row, whose tap cells would tie VGND (vcas) to VNB (the
* substrate at VSS) and take the cascode gate from every selected switch (design review R29).
xcode0 code0 vcas VSS VDD VDD code_b0 sky130_fd_sc_hd__inv_1
xcode1 code1 vcas VSS VDD VDD code_b1 sky130_fd_sc_hd__inv_1
xcode2 code2 vcas VSS VDD VDD code_b2 sky130_fd_sc_hd__inv_1
xcode3 code3 vcas VSS VDD VDD code_b3 sky130_fd_sc_hd__inv_2
xcode4 code4 vcas VSS VDD VDD code_b4 sky130_fd_sc_hd__inv_2
xcode5 code5 vcas VSS VDD VDD code_b5 sky130_fd_sc_hd__inv_4
xcode6 code6 vcas VSS VDD VDD code_b6 sky130_fd_sc_hd__inv_4

* hold to predriver, comparators and phases
xhold hold VSS VSS VDD VDD hold_buf sky130_fd_sc_hd__buf_2

* bridge
xpre VDD VSS DATA hold_buf gate_pp gate_pn gate_np gate_nn predriver
xbridge vsrc vsnk OUTP OUTN gate_pp gate_pn gate_np gate_nn VSS hbridge

* common mode
xsense OUTP OUTN vmid VSS sense_res
xcmfb VDD VSS vmid VCM ib_cmfb vg cmfb_amp
xsink OUTP OUTN vsnk vg VSS sink

* window comparators
xphase VDD VSS CLK ibn_phase hold_buf s1a s1b s1c s2 s2_b share smp_raw phase_gen
xcmp_hi VDD VSS OUTP OUTN VREFP vbias ibn_cmp_hi hold_buf s1a s1b s1c s2 s2_b share cmp_hi_raw sc_comparator
xcmp_lo VDD VSS OUTP OUTN VREFN vbias ibn_cmp_lo hold_buf s1a s1b s1c s2 s2_b share cmp_lo_raw sc_comparator

* logic inputs
xsmp smp_raw VSS VSS VDD VDD smp sky130_fd_sc_hd__buf_1
xhi cmp_hi_raw VSS VSS VDD VDD cmp_hi sky130_fd_sc_hd__buf_1
xlo cmp_lo_raw VSS VSS VDD VDD cmp_lo sky130_fd_sc_hd__buf_1

.ends abbcal_analog

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-mode sense} 40 -320 0 0 0.4 0.4 {}
T {W 0.35 L 7.2, 8.1 kohm each at tt: 16 kohm across 50 ohm costs 0.31 % of Vod, trimmed out} 40 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 160 -140 0 0 {name=R1
W=0.35
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 360 -140 0 0 {name=R2
W=0.35
L=7.2
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 -170 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 160 -110 0 0 {name=l2 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 140 -140 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -170 0 0 {name=l4 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 360 -110 0 0 {name=l5 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 340 -140 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {wire load estimate} 40 -40 0 0 0.3 0.3 {}
C {capa.sym} 500 -140 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 500 -170 0 0 {name=l7 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 500 -110 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {iopin.sym} 40 -200 0 1 {name=p1 lab=OUTP}
C {iopin.sym} 40 -170 0 1 {name=p2 lab=OUTN}
C {opin.sym} 620 -200 0 0 {name=p3 lab=vmid}
C {iopin.sym} 620 -170 0 0 {name=p4 lab=VSS}

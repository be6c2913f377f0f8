v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {main source} 40 -620 0 0 0.4 0.4 {}
C {iopin.sym} 60 -560 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 -530 0 1 {name=p2 lab=VSS}
C {ipin.sym} 80 -420 0 0 {name=p3 lab=vbp}
N 80 -420 220 -420 {lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -420 0 0 {name=MS[31:0]
W=920
L=4
nf=23
mult=1
ad=139.2
pd=966.96
as=139.2
ps=966.96
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 260 -480 260 -450 {lab=VDD}
N 260 -450 260 -420 {lab=VDD}
C {lab_pin.sym} 260 -480 0 1 {name=l1 sig_type=std_logic lab=VDD}
T {184 trim units at the unit density, 7.7 mA.
It stays 3.5 % under 80 x Iref, because at ff_hot
the source sees more Vsd than the diode and would
give 8.4 mA, too close to the range_low limit.
32 separate instances, because the bins end at
W 1010 and each copy must draw its own mismatch} 340 -520 0 0 0.2 0.2 {}
N 260 -390 260 -360 {lab=drain}
N 260 -360 260 -330 {lab=drain}
C {lab_pin.sym} 260 -360 0 0 {name=l2 sig_type=std_logic lab=drain}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 0 {name=MW
W=552
L=0.35
nf=92
mult=2
ad=80.04
pd=578.68
as=81.78
ps=591.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -300 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {184 unit switches, gate at VSS, so the
main source sees the same Vsd as a trim unit} 340 -330 0 0 0.2 0.2 {}
N 260 -270 260 -200 {lab=vsrc}
N 260 -200 400 -200 {lab=vsrc}
C {opin.sym} 400 -200 0 0 {name=p4 lab=vsrc}
T {wire load estimate} 40 -120 0 0 0.3 0.3 {}
C {capa.sym} 80 -20 0 0 {name=Cw1 value=30f}
C {lab_pin.sym} 80 -50 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 10 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {capa.sym} 240 -20 0 0 {name=Cw2 value=40f}
C {lab_pin.sym} 240 -50 0 0 {name=l6 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 240 10 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {capa.sym} 400 -20 0 0 {name=Cw3 value=30f}
C {lab_pin.sym} 400 -50 0 0 {name=l8 sig_type=std_logic lab=drain}
C {lab_pin.sym} 400 10 0 0 {name=l9 sig_type=std_logic lab=VSS}

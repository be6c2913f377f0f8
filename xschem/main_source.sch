v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {main source} 40 -620 0 0 0.4 0.4 {}
T {Always on. It is built from the trim unit's finger and switch, so it follows the units over corners.} 40 -580 0 0 0.25 0.25 {}
C {iopin.sym} 60 -520 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 -490 0 1 {name=p2 lab=VSS}
C {ipin.sym} 80 -400 0 0 {name=p3 lab=vbp}
C {ipin.sym} 80 -280 0 0 {name=p5 lab=vcas}
N 80 -280 220 -280 {lab=vcas}
N 80 -400 220 -400 {lab=vbp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -400 0 0 {name=MS[26:0]
W=960
L=4
nf=24
mult=1
ad=139.2
pd=966.96
as=150.8
ps=1047.54
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 260 -460 260 -430 {lab=VDD}
N 260 -430 260 -400 {lab=VDD}
C {lab_pin.sym} 260 -460 0 1 {name=l1 sig_type=std_logic lab=VDD}
T {27 x 24 fingers of W 40 L 4, 162 units, 7.2 mA at
100 uA. 162 leaves about 25 codes at each end of the
range over the corners and crossings. Separate
instances, because the bins stop at W 1010 and each
copy draws its own mismatch.} 340 -470 0 0 0.2 0.2 {}
N 260 -370 260 -340 {lab=drain}
N 260 -340 260 -310 {lab=drain}
C {lab_pin.sym} 260 -340 0 0 {name=l2 sig_type=std_logic lab=drain}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -280 0 0 {name=MW
W=6
L=0.35
nf=1
mult=162
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -280 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {The trim unit's switch, once per unit, gate at vcas
like a selected unit's switch, so every unit of the
main source sees the Vsd of a trim unit and the
switches cascode the source drains. The copies are in parallel and their
matching does not count, so mult keeps the
whole-IP benches fast.} 340 -310 0 0 0.2 0.2 {}
N 260 -250 260 -180 {lab=vsrc}
N 260 -180 400 -180 {lab=vsrc}
C {opin.sym} 400 -180 0 0 {name=p4 lab=vsrc}
T {wire load estimate} 40 -100 0 0 0.3 0.3 {}
C {capa.sym} 80 0 0 0 {name=Cw1 value=30f}
C {lab_pin.sym} 80 -30 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 80 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {capa.sym} 240 0 0 0 {name=Cw2 value=40f}
C {lab_pin.sym} 240 -30 0 0 {name=l7 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 240 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {capa.sym} 400 0 0 0 {name=Cw3 value=30f}
C {lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=drain}
C {lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=VSS}

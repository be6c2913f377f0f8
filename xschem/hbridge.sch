v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {H-bridge switches} 40 -660 0 0 0.4 0.4 {}
C {iopin.sym} 60 -600 0 0 {name=p1 lab=vsrc}
C {iopin.sym} 60 -570 0 0 {name=p2 lab=vsnk}
C {iopin.sym} 60 -540 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 60 -510 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 60 -480 0 0 {name=p5 lab=gate_pp}
C {ipin.sym} 60 -450 0 0 {name=p6 lab=gate_pn}
C {ipin.sym} 60 -420 0 0 {name=p7 lab=gate_np}
C {ipin.sym} 60 -390 0 0 {name=p8 lab=gate_nn}
C {iopin.sym} 60 -360 0 0 {name=p9 lab=VSS}
N 450 -500 450 -460 {lab=vsrc}
C {lab_pin.sym} 450 -500 0 1 {name=l1 sig_type=std_logic lab=vsrc}
N 300 -460 600 -460 {lab=vsrc}
N 300 -460 300 -430 {lab=vsrc}
N 600 -460 600 -430 {lab=vsrc}
N 180 -400 260 -400 {lab=gate_pp}
C {lab_pin.sym} 180 -400 0 0 {name=l2 sig_type=std_logic lab=gate_pp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -400 0 0 {name=MPP
W=640
L=0.35
nf=40
mult=1
ad=92.8
pd=651.6
as=97.44
ps=684.18
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 300 -400 0 1 {name=l3 sig_type=std_logic lab=vsrc}
T {W 640 L 0.35: 11.3 ohm at ss -40 C and 13.2 mA, 1.95 pF of gate.
The n-well on vsrc removes the body effect and saves about 13 % of width.} 820 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -400 0 1 {name=MPN
W=640
L=0.35
nf=40
mult=1
ad=92.8
pd=651.6
as=97.44
ps=684.18
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 600 -400 0 0 {name=l4 sig_type=std_logic lab=vsrc}
N 640 -400 720 -400 {lab=gate_pn}
C {lab_pin.sym} 720 -400 0 1 {name=l5 sig_type=std_logic lab=gate_pn}
N 300 -370 300 -330 {lab=OUTP}
N 300 -330 300 -290 {lab=OUTP}
N 300 -330 380 -330 {lab=OUTP}
C {lab_pin.sym} 380 -330 0 1 {name=l6 sig_type=std_logic lab=OUTP}
N 600 -370 600 -330 {lab=OUTN}
N 600 -330 600 -290 {lab=OUTN}
N 520 -330 600 -330 {lab=OUTN}
C {lab_pin.sym} 520 -330 0 0 {name=l7 sig_type=std_logic lab=OUTN}
N 180 -260 260 -260 {lab=gate_np}
C {lab_pin.sym} 180 -260 0 0 {name=l8 sig_type=std_logic lab=gate_np}
C {sky130_fd_pr/nfet_01v8.sym} 280 -260 0 0 {name=MNP
W=200
L=0.15
nf=20
mult=1
ad=29
pd=205.8
as=31.9
ps=226.38
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 -260 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {W 200 L 0.15: 6.2 ohm at ss -40 C and 13.2 mA, 0.35 pF of gate} 820 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -260 0 1 {name=MNN
W=200
L=0.15
nf=20
mult=1
ad=29
pd=205.8
as=31.9
ps=226.38
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 -260 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 640 -260 720 -260 {lab=gate_nn}
C {lab_pin.sym} 720 -260 0 1 {name=l11 sig_type=std_logic lab=gate_nn}
N 300 -230 300 -200 {lab=vsnk}
N 600 -230 600 -200 {lab=vsnk}
N 300 -200 600 -200 {lab=vsnk}
N 450 -200 450 -160 {lab=vsnk}
C {lab_pin.sym} 450 -160 0 1 {name=l12 sig_type=std_logic lab=vsnk}
T {wire load estimate} 40 -60 0 0 0.3 0.3 {}
C {capa.sym} 80 40 0 0 {name=Cw1 value=40f}
C {lab_pin.sym} 80 10 0 0 {name=l13 sig_type=std_logic lab=vsrc}
C {lab_pin.sym} 80 70 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {capa.sym} 200 40 0 0 {name=Cw2 value=40f}
C {lab_pin.sym} 200 10 0 0 {name=l15 sig_type=std_logic lab=vsnk}
C {lab_pin.sym} 200 70 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {capa.sym} 320 40 0 0 {name=Cw3 value=30f}
C {lab_pin.sym} 320 10 0 0 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 70 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {capa.sym} 440 40 0 0 {name=Cw4 value=30f}
C {lab_pin.sym} 440 10 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 440 70 0 0 {name=l20 sig_type=std_logic lab=VSS}

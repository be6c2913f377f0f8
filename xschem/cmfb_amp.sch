v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-mode error amplifier} 40 -660 0 0 0.4 0.4 {}
T {The output sits on the VCM side, so vg rises when vmid rises and the sink pulls the outputs down.} 40 -620 0 0 0.2 0.2 {}
C {iopin.sym} 60 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 -500 0 0 {name=p3 lab=vmid}
C {ipin.sym} 60 -470 0 0 {name=p4 lab=VCM}
C {ipin.sym} 60 -440 0 0 {name=p5 lab=ib}
C {opin.sym} 60 -410 0 0 {name=p6 lab=vg}
N 280 -500 580 -500 {lab=VDD}
N 280 -500 280 -470 {lab=VDD}
N 580 -500 580 -470 {lab=VDD}
C {lab_pin.sym} 280 -500 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -440 0 1 {name=MLA
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 -440 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -440 0 0 {name=MLB
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -440 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {W 2 L 1: mirror load at 2.5 uA} 700 -480 0 0 0.2 0.2 {}
N 320 -440 430 -440 {lab=mirror}
N 430 -440 540 -440 {lab=mirror}
N 280 -410 280 -390 {lab=mirror}
N 280 -390 280 -330 {lab=mirror}
N 280 -390 430 -390 {lab=mirror}
N 430 -390 430 -440 {lab=mirror}
C {lab_wire.sym} 360 -390 0 0 {name=l20 sig_type=std_logic lab=mirror}
N 580 -410 580 -370 {lab=vg}
N 580 -370 580 -330 {lab=vg}
N 580 -370 760 -370 {lab=vg}
C {lab_pin.sym} 760 -370 0 1 {name=l4 sig_type=std_logic lab=vg}
N 160 -300 240 -300 {lab=vmid}
C {lab_pin.sym} 160 -300 0 0 {name=l5 sig_type=std_logic lab=vmid}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -300 0 0 {name=MIA
W=10
L=1
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 280 -300 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 1 {name=MIB
W=10
L=1
nf=1
mult=1
ad=2.9
pd=20.58
as=2.9
ps=20.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -300 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 620 -300 700 -300 {lab=VCM}
C {lab_pin.sym} 700 -300 0 1 {name=l8 sig_type=std_logic lab=VCM}
T {W 10 L 1: weak inversion at 2.5 uA, gm 75 to 95 uS} 760 -340 0 0 0.2 0.2 {}
N 280 -270 280 -240 {lab=tail}
N 580 -270 580 -240 {lab=tail}
N 280 -240 430 -240 {lab=tail}
N 430 -240 580 -240 {lab=tail}
N 430 -240 430 -210 {lab=tail}
C {lab_wire.sym} 500 -240 0 0 {name=l19 sig_type=std_logic lab=tail}
N 210 -260 210 -230 {lab=ib}
N 210 -230 210 -210 {lab=ib}
N 210 -230 320 -230 {lab=ib}
N 320 -230 320 -180 {lab=ib}
N 250 -180 320 -180 {lab=ib}
N 320 -180 390 -180 {lab=ib}
C {lab_pin.sym} 210 -260 0 0 {name=l9 sig_type=std_logic lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 230 -180 0 1 {name=MTD
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 210 -180 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 410 -180 0 0 {name=MT
W=4
L=1
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 430 -180 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {W 4 L 1: 5 uA tail, Vdsat near 0.1 V.
The tail node sits at 0.18 V at ss_cold} 500 -200 0 0 0.2 0.2 {}
N 210 -150 210 -120 {lab=VSS}
N 430 -150 430 -120 {lab=VSS}
N 210 -120 430 -120 {lab=VSS}
C {lab_pin.sym} 210 -120 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {wire load estimate} 40 -40 0 0 0.3 0.3 {}
C {capa.sym} 80 60 0 0 {name=Cw1 value=15f}
C {lab_pin.sym} 80 30 0 0 {name=l13 sig_type=std_logic lab=vg}
C {lab_pin.sym} 80 90 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {capa.sym} 200 60 0 0 {name=Cw2 value=10f}
C {lab_pin.sym} 200 30 0 0 {name=l15 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 200 90 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {capa.sym} 320 60 0 0 {name=Cw3 value=20f}
C {lab_pin.sym} 320 30 0 0 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 90 0 0 {name=l18 sig_type=std_logic lab=VSS}

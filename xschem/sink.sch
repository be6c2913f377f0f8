v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output sink with Miller capacitor} 40 -560 0 0 0.4 0.4 {}
C {iopin.sym} 60 -500 0 0 {name=p1 lab=vsnk}
C {ipin.sym} 60 -470 0 0 {name=p2 lab=vg}
C {iopin.sym} 60 -440 0 0 {name=p3 lab=VSS}
N 380 -440 380 -420 {lab=vsnk}
N 240 -420 380 -420 {lab=vsnk}
N 380 -420 380 -330 {lab=vsnk}
C {lab_pin.sym} 380 -440 0 1 {name=l1 sig_type=std_logic lab=vsnk}
N 240 -420 240 -390 {lab=vsnk}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -360 0 0 {name=CM model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
T {38 x 38: about 3 pF for pole splitting.
The loop crosses unity near gm / CM, 1.6 to 4.8 MHz} -230 -380 0 0 0.2 0.2 {}
N 240 -330 240 -300 {lab=vg}
N 140 -300 240 -300 {lab=vg}
N 240 -300 340 -300 {lab=vg}
C {lab_pin.sym} 140 -300 0 0 {name=l2 sig_type=std_logic lab=vg}
C {sky130_fd_pr/nfet_01v8.sym} 360 -300 0 0 {name=MK
W=500
L=0.5
nf=25
mult=1
ad=75.4
pd=527.54
as=75.4
ps=527.54
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -300 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {W 500 L 0.5 nf 25: 7.2 to 14.7 mA at Vds near 0.3 V.
Vgs stays between 0.75 V (ff_hot) and 1.05 V (ss_cold),
inside the amplifier output range} 470 -320 0 0 0.2 0.2 {}
N 380 -270 380 -240 {lab=VSS}
C {lab_pin.sym} 380 -240 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {wire load estimate} 40 -140 0 0 0.3 0.3 {}
C {capa.sym} 80 -40 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 80 -70 0 0 {name=l5 sig_type=std_logic lab=vg}
C {lab_pin.sym} 80 -10 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {capa.sym} 200 -40 0 0 {name=Cw2 value=60f}
C {lab_pin.sym} 200 -70 0 0 {name=l7 sig_type=std_logic lab=vsnk}
C {lab_pin.sym} 200 -10 0 0 {name=l8 sig_type=std_logic lab=VSS}

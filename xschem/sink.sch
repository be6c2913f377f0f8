v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output sink with Miller capacitors from the outputs} 40 -640 0 0 0.4 0.4 {}
C {iopin.sym} 60 -580 0 0 {name=p4 lab=OUTP}
C {iopin.sym} 60 -550 0 0 {name=p5 lab=OUTN}
C {iopin.sym} 60 -500 0 0 {name=p1 lab=vsnk}
C {ipin.sym} 60 -470 0 0 {name=p2 lab=vg}
C {iopin.sym} 60 -440 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} 140 -420 0 0 {name=l9 sig_type=std_logic lab=OUTP}
N 140 -420 140 -390 {lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -360 0 0 {name=CMP model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -420 0 0 {name=l10 sig_type=std_logic lab=OUTN}
N 240 -420 240 -390 {lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -360 0 0 {name=CMN model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
T {27 x 27 each: about 3 pF in all for pole splitting. The loop
crosses unity near gm / (CMP + CMN), 1.8 to 3.5 MHz. Taken from
the outputs, not from vsnk: vsnk jumps by about 190 mV at every
crossing, which kicked vg and left the sink current low for
nanoseconds; the outputs' common mode hardly moves} -450 -420 0 0 0.2 0.2 {}
N 140 -330 140 -300 {lab=vg}
N 240 -330 240 -300 {lab=vg}
N 80 -300 140 -300 {lab=vg}
N 140 -300 240 -300 {lab=vg}
N 240 -300 340 -300 {lab=vg}
C {lab_pin.sym} 80 -300 0 0 {name=l2 sig_type=std_logic lab=vg}
N 380 -460 380 -330 {lab=vsnk}
N 380 -400 520 -400 {lab=vsnk}
C {lab_pin.sym} 380 -460 0 1 {name=l1 sig_type=std_logic lab=vsnk}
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
inside the amplifier output range} 420 -280 0 0 0.2 0.2 {}
N 380 -270 380 -240 {lab=VSS}
C {lab_pin.sym} 380 -240 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 520 -400 520 -390 {lab=vsnk}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -360 0 0 {name=CK model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
N 520 -330 520 -240 {lab=VSS}
C {lab_pin.sym} 520 -240 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {70 x 70: about 10 pF, like the 9.7 pF that vsrc holds
apart from the bridge (ac probe of the top level at tt).
vsrc dips and vsnk rises by about the same at every
crossing, so with like capacitance on both the charge
they move cancels in the common mode} 580 -420 0 0 0.2 0.2 {}
T {wire load estimate} 40 -140 0 0 0.3 0.3 {}
C {capa.sym} 80 -40 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 80 -70 0 0 {name=l5 sig_type=std_logic lab=vg}
C {lab_pin.sym} 80 -10 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {capa.sym} 200 -40 0 0 {name=Cw2 value=60f}
C {lab_pin.sym} 200 -70 0 0 {name=l7 sig_type=std_logic lab=vsnk}
C {lab_pin.sym} 200 -10 0 0 {name=l8 sig_type=std_logic lab=VSS}

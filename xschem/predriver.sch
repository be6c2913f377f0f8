v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bridge predriver} 40 -1260 0 0 0.4 0.4 {}
C {iopin.sym} 60 -1180 0 0 {name=p1 lab=VDD}
C {iopin.sym} 60 -1150 0 0 {name=p2 lab=VSS}
C {ipin.sym} 60 -1120 0 0 {name=p3 lab=DATA}
C {ipin.sym} 60 -1090 0 0 {name=p4 lab=hold}
C {opin.sym} 60 -1060 0 0 {name=p5 lab=gate_pp}
C {opin.sym} 60 -1030 0 0 {name=p6 lab=gate_pn}
C {opin.sym} 60 -1000 0 0 {name=p7 lab=gate_np}
C {opin.sym} 60 -970 0 0 {name=p8 lab=gate_nn}
T {data or hold} 140 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -620 0 0 {name=MP1
W=8
L=0.15
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 -520 0 0 {name=MP2
W=8
L=0.15
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=MN1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 -400 0 0 {name=MN2
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -620 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -520 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -400 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 320 -650 320 -680 {lab=VDD}
C {lab_pin.sym} 320 -680 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 320 -590 320 -550 {lab=hold_s}
C {lab_wire.sym} 320 -570 0 1 {name=l6 sig_type=std_logic lab=hold_s}
N 160 -620 280 -620 {lab=hold}
C {lab_pin.sym} 160 -620 0 0 {name=l7 sig_type=std_logic lab=hold}
N 160 -520 220 -520 {lab=DATA}
N 220 -520 280 -520 {lab=DATA}
C {lab_pin.sym} 160 -520 0 0 {name=l8 sig_type=std_logic lab=DATA}
N 220 -520 220 -400 {lab=DATA}
N 220 -400 280 -400 {lab=DATA}
N 400 -400 440 -400 {lab=hold}
C {lab_pin.sym} 400 -400 0 0 {name=l9 sig_type=std_logic lab=hold}
N 320 -490 320 -460 {lab=data_b}
N 320 -460 320 -430 {lab=data_b}
N 320 -460 480 -460 {lab=data_b}
N 480 -460 480 -430 {lab=data_b}
N 480 -460 560 -460 {lab=data_b}
N 320 -370 320 -340 {lab=VSS}
N 480 -370 480 -340 {lab=VSS}
N 320 -340 480 -340 {lab=VSS}
C {lab_pin.sym} 320 -340 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {8/8 series PMOS evens out the rise
and fall delays, 15 fF on DATA} 140 -800 0 0 0.2 0.2 {}
C {lab_wire.sym} 520 -460 0 0 {name=l11 sig_type=std_logic lab=data_b}
T {phase splitter} 560 -760 0 0 0.3 0.3 {}
N 560 -600 560 -460 {lab=data_b}
N 560 -460 560 -330 {lab=data_b}
N 560 -600 620 -600 {lab=data_b}
N 560 -330 610 -330 {lab=data_b}
C {sky130_fd_pr/pfet_01v8.sym} 640 -660 0 0 {name=MPS1
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 -540 0 0 {name=MNS1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -660 620 -600 {lab=data_b}
N 620 -600 620 -540 {lab=data_b}
N 660 -630 660 -600 {lab=ph_t}
N 660 -600 660 -570 {lab=ph_t}
C {lab_pin.sym} 660 -660 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -540 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -690 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -510 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 660 -600 760 -600 {lab=ph_t}
C {lab_pin.sym} 760 -600 0 1 {name=l16 sig_type=std_logic lab=ph_t}
T {pass gate matches the inverter delay} 700 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -400 3 0 {name=MPS2
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 640 -260 1 0 {name=MNS2
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 610 -420 610 -330 {lab=data_b}
N 610 -330 610 -240 {lab=data_b}
N 670 -420 670 -330 {lab=ph_c}
N 670 -330 670 -240 {lab=ph_c}
C {lab_pin.sym} 640 -380 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -280 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 -420 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 -240 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 670 -330 760 -330 {lab=ph_c}
C {lab_pin.sym} 760 -330 0 1 {name=l21 sig_type=std_logic lab=ph_c}
T {weak latch aligns the two phases} 880 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -620 0 0 {name=MPK1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 980 -500 0 0 {name=MNK1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 960 -620 960 -560 {lab=ph_t}
N 960 -560 960 -500 {lab=ph_t}
N 1000 -590 1000 -560 {lab=ph_c}
N 1000 -560 1000 -530 {lab=ph_c}
C {lab_pin.sym} 1000 -620 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -500 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -650 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -470 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 900 -560 960 -560 {lab=ph_t}
C {lab_pin.sym} 900 -560 0 0 {name=l26 sig_type=std_logic lab=ph_t}
N 1000 -560 1060 -560 {lab=ph_c}
C {lab_pin.sym} 1060 -560 0 1 {name=l27 sig_type=std_logic lab=ph_c}
C {sky130_fd_pr/pfet_01v8.sym} 980 -360 0 0 {name=MPK2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 980 -240 0 0 {name=MNK2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 960 -360 960 -300 {lab=ph_c}
N 960 -300 960 -240 {lab=ph_c}
N 1000 -330 1000 -300 {lab=ph_t}
N 1000 -300 1000 -270 {lab=ph_t}
C {lab_pin.sym} 1000 -360 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -240 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -390 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -210 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 900 -300 960 -300 {lab=ph_c}
C {lab_pin.sym} 900 -300 0 0 {name=l32 sig_type=std_logic lab=ph_c}
N 1000 -300 1060 -300 {lab=ph_t}
C {lab_pin.sym} 1060 -300 0 1 {name=l33 sig_type=std_logic lab=ph_t}
T {PMOS gate, OUTP side} 1160 -1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1060 0 0 {name=MPPP1
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -940 0 0 {name=MNPP1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1280 -1060 1280 -1000 {lab=ph_c}
N 1280 -1000 1280 -940 {lab=ph_c}
N 1320 -1030 1320 -1000 {lab=pp1}
N 1320 -1000 1320 -970 {lab=pp1}
C {lab_pin.sym} 1320 -1060 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -940 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1320 -1090 1320 -1110 {lab=VDD}
N 1320 -910 1320 -890 {lab=VSS}
N 1220 -1000 1280 -1000 {lab=ph_c}
C {lab_pin.sym} 1220 -1000 0 0 {name=l36 sig_type=std_logic lab=ph_c}
T {taper about 4, stages alternately skewed
so the turn-on edge leads} 1340 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1060 0 0 {name=MPPP2
W=8
L=0.15
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -940 0 0 {name=MNPP2
W=8
L=0.15
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1480 -1060 1480 -1000 {lab=pp1}
N 1480 -1000 1480 -940 {lab=pp1}
N 1520 -1030 1520 -1000 {lab=pp2}
N 1520 -1000 1520 -970 {lab=pp2}
C {lab_pin.sym} 1520 -1060 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -940 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 1520 -1090 1520 -1110 {lab=VDD}
N 1520 -910 1520 -890 {lab=VSS}
N 1320 -1000 1480 -1000 {lab=pp1}
C {lab_wire.sym} 1400 -1000 0 0 {name=l39 sig_type=std_logic lab=pp1}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1060 0 0 {name=MPPP3
W=48
L=0.15
nf=8
mult=1
ad=6.96
pd=50.32
as=8.7
ps=62.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -940 0 0 {name=MNPP3
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1680 -1060 1680 -1000 {lab=pp2}
N 1680 -1000 1680 -940 {lab=pp2}
N 1720 -1030 1720 -1000 {lab=pp3}
N 1720 -1000 1720 -970 {lab=pp3}
C {lab_pin.sym} 1720 -1060 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -940 0 1 {name=l41 sig_type=std_logic lab=VSS}
N 1720 -1090 1720 -1110 {lab=VDD}
N 1720 -910 1720 -890 {lab=VSS}
N 1520 -1000 1680 -1000 {lab=pp2}
C {lab_wire.sym} 1600 -1000 0 0 {name=l42 sig_type=std_logic lab=pp2}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1060 0 0 {name=MPPP4
W=140
L=0.15
nf=28
mult=1
ad=20.3
pd=148.12
as=21.75
ps=158.7
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -940 0 0 {name=MNPP4
W=100
L=0.15
nf=20
mult=1
ad=14.5
pd=105.8
as=15.95
ps=116.38
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1880 -1060 1880 -1000 {lab=pp3}
N 1880 -1000 1880 -940 {lab=pp3}
N 1920 -1030 1920 -1000 {lab=gate_pp}
N 1920 -1000 1920 -970 {lab=gate_pp}
C {lab_pin.sym} 1920 -1060 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -940 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 1920 -1090 1920 -1110 {lab=VDD}
N 1920 -910 1920 -890 {lab=VSS}
N 1920 -1000 1980 -1000 {lab=gate_pp}
C {lab_pin.sym} 1980 -1000 0 1 {name=l45 sig_type=std_logic lab=gate_pp}
N 1720 -1000 1880 -1000 {lab=pp3}
C {lab_wire.sym} 1800 -1000 0 0 {name=l46 sig_type=std_logic lab=pp3}
T {100/140: 2 pF falls in 50 ps,
rises in 85 ps at ss -40 C} 1940 -870 0 0 0.2 0.2 {}
N 1320 -1110 1920 -1110 {lab=VDD}
C {lab_pin.sym} 1320 -1110 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 1320 -890 1920 -890 {lab=VSS}
C {lab_pin.sym} 1320 -890 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {PMOS gate, OUTN side} 1160 -810 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -710 0 0 {name=MPPN1
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -590 0 0 {name=MNPN1
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1280 -710 1280 -650 {lab=ph_t}
N 1280 -650 1280 -590 {lab=ph_t}
N 1320 -680 1320 -650 {lab=pn1}
N 1320 -650 1320 -620 {lab=pn1}
C {lab_pin.sym} 1320 -710 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -590 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 1320 -740 1320 -760 {lab=VDD}
N 1320 -560 1320 -540 {lab=VSS}
N 1220 -650 1280 -650 {lab=ph_t}
C {lab_pin.sym} 1220 -650 0 0 {name=l51 sig_type=std_logic lab=ph_t}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -710 0 0 {name=MPPN2
W=8
L=0.15
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -590 0 0 {name=MNPN2
W=8
L=0.15
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1480 -710 1480 -650 {lab=pn1}
N 1480 -650 1480 -590 {lab=pn1}
N 1520 -680 1520 -650 {lab=pn2}
N 1520 -650 1520 -620 {lab=pn2}
C {lab_pin.sym} 1520 -710 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -590 0 1 {name=l53 sig_type=std_logic lab=VSS}
N 1520 -740 1520 -760 {lab=VDD}
N 1520 -560 1520 -540 {lab=VSS}
N 1320 -650 1480 -650 {lab=pn1}
C {lab_wire.sym} 1400 -650 0 0 {name=l54 sig_type=std_logic lab=pn1}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -710 0 0 {name=MPPN3
W=48
L=0.15
nf=8
mult=1
ad=6.96
pd=50.32
as=8.7
ps=62.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -590 0 0 {name=MNPN3
W=12
L=0.15
nf=2
mult=1
ad=1.74
pd=12.58
as=3.48
ps=25.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1680 -710 1680 -650 {lab=pn2}
N 1680 -650 1680 -590 {lab=pn2}
N 1720 -680 1720 -650 {lab=pn3}
N 1720 -650 1720 -620 {lab=pn3}
C {lab_pin.sym} 1720 -710 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -590 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 1720 -740 1720 -760 {lab=VDD}
N 1720 -560 1720 -540 {lab=VSS}
N 1520 -650 1680 -650 {lab=pn2}
C {lab_wire.sym} 1600 -650 0 0 {name=l57 sig_type=std_logic lab=pn2}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -710 0 0 {name=MPPN4
W=140
L=0.15
nf=28
mult=1
ad=20.3
pd=148.12
as=21.75
ps=158.7
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -590 0 0 {name=MNPN4
W=100
L=0.15
nf=20
mult=1
ad=14.5
pd=105.8
as=15.95
ps=116.38
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1880 -710 1880 -650 {lab=pn3}
N 1880 -650 1880 -590 {lab=pn3}
N 1920 -680 1920 -650 {lab=gate_pn}
N 1920 -650 1920 -620 {lab=gate_pn}
C {lab_pin.sym} 1920 -710 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -590 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 1920 -740 1920 -760 {lab=VDD}
N 1920 -560 1920 -540 {lab=VSS}
N 1920 -650 1980 -650 {lab=gate_pn}
C {lab_pin.sym} 1980 -650 0 1 {name=l60 sig_type=std_logic lab=gate_pn}
N 1720 -650 1880 -650 {lab=pn3}
C {lab_wire.sym} 1800 -650 0 0 {name=l61 sig_type=std_logic lab=pn3}
T {The PMOS gates cross below 0.05 V,
so vsrc always has a path.} 1940 -520 0 0 0.2 0.2 {}
N 1320 -760 1920 -760 {lab=VDD}
C {lab_pin.sym} 1320 -760 0 0 {name=l62 sig_type=std_logic lab=VDD}
N 1320 -540 1920 -540 {lab=VSS}
C {lab_pin.sym} 1320 -540 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {NMOS gate, OUTP side} 1160 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -360 0 0 {name=MPNP1
W=2.4
L=0.15
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -240 0 0 {name=MNNP1
W=0.6
L=0.15
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1280 -360 1280 -300 {lab=ph_t}
N 1280 -300 1280 -240 {lab=ph_t}
N 1320 -330 1320 -300 {lab=np1}
N 1320 -300 1320 -270 {lab=np1}
C {lab_pin.sym} 1320 -360 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -240 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 1320 -390 1320 -410 {lab=VDD}
N 1320 -210 1320 -190 {lab=VSS}
N 1220 -300 1280 -300 {lab=ph_t}
C {lab_pin.sym} 1220 -300 0 0 {name=l66 sig_type=std_logic lab=ph_t}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -360 0 0 {name=MPNP2
W=5
L=0.15
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -240 0 0 {name=MNNP2
W=5
L=0.15
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1480 -360 1480 -300 {lab=np1}
N 1480 -300 1480 -240 {lab=np1}
N 1520 -330 1520 -300 {lab=np2}
N 1520 -300 1520 -270 {lab=np2}
C {lab_pin.sym} 1520 -360 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -240 0 1 {name=l68 sig_type=std_logic lab=VSS}
N 1520 -390 1520 -410 {lab=VDD}
N 1520 -210 1520 -190 {lab=VSS}
N 1320 -300 1480 -300 {lab=np1}
C {lab_wire.sym} 1400 -300 0 0 {name=l69 sig_type=std_logic lab=np1}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -360 0 0 {name=MPNP3
W=30
L=0.15
nf=6
mult=1
ad=4.35
pd=31.74
as=5.8
ps=42.32
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -240 0 0 {name=MNNP3
W=8
L=0.15
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1680 -360 1680 -300 {lab=np2}
N 1680 -300 1680 -240 {lab=np2}
N 1720 -330 1720 -300 {lab=gate_np}
N 1720 -300 1720 -270 {lab=gate_np}
C {lab_pin.sym} 1720 -360 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -240 0 1 {name=l71 sig_type=std_logic lab=VSS}
N 1720 -390 1720 -410 {lab=VDD}
N 1720 -210 1720 -190 {lab=VSS}
N 1720 -300 1780 -300 {lab=gate_np}
C {lab_pin.sym} 1780 -300 0 1 {name=l72 sig_type=std_logic lab=gate_np}
N 1520 -300 1680 -300 {lab=np2}
C {lab_wire.sym} 1600 -300 0 0 {name=l73 sig_type=std_logic lab=np2}
T {8/30: 0.37 pF rises in 120 ps at ss -40 C,
the gates cross above VDD - 0.1 V} 1740 -170 0 0 0.2 0.2 {}
N 1320 -410 1720 -410 {lab=VDD}
C {lab_pin.sym} 1320 -410 0 0 {name=l74 sig_type=std_logic lab=VDD}
N 1320 -190 1720 -190 {lab=VSS}
C {lab_pin.sym} 1320 -190 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {NMOS gate, OUTN side} 1160 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -10 0 0 {name=MPNN1
W=2.4
L=0.15
nf=1
mult=1
ad=0.696
pd=5.38
as=0.696
ps=5.38
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 110 0 0 {name=MNNN1
W=0.6
L=0.15
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1280 -10 1280 50 {lab=ph_c}
N 1280 50 1280 110 {lab=ph_c}
N 1320 20 1320 50 {lab=nn1}
N 1320 50 1320 80 {lab=nn1}
C {lab_pin.sym} 1320 -10 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 110 0 1 {name=l77 sig_type=std_logic lab=VSS}
N 1320 -40 1320 -60 {lab=VDD}
N 1320 140 1320 160 {lab=VSS}
N 1220 50 1280 50 {lab=ph_c}
C {lab_pin.sym} 1220 50 0 0 {name=l78 sig_type=std_logic lab=ph_c}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -10 0 0 {name=MPNN2
W=5
L=0.15
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 110 0 0 {name=MNNN2
W=5
L=0.15
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1480 -10 1480 50 {lab=nn1}
N 1480 50 1480 110 {lab=nn1}
N 1520 20 1520 50 {lab=nn2}
N 1520 50 1520 80 {lab=nn2}
C {lab_pin.sym} 1520 -10 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 110 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 1520 -40 1520 -60 {lab=VDD}
N 1520 140 1520 160 {lab=VSS}
N 1320 50 1480 50 {lab=nn1}
C {lab_wire.sym} 1400 50 0 0 {name=l81 sig_type=std_logic lab=nn1}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -10 0 0 {name=MPNN3
W=30
L=0.15
nf=6
mult=1
ad=4.35
pd=31.74
as=5.8
ps=42.32
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1700 110 0 0 {name=MNNN3
W=8
L=0.15
nf=2
mult=1
ad=1.16
pd=8.58
as=2.32
ps=17.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1680 -10 1680 50 {lab=nn2}
N 1680 50 1680 110 {lab=nn2}
N 1720 20 1720 50 {lab=gate_nn}
N 1720 50 1720 80 {lab=gate_nn}
C {lab_pin.sym} 1720 -10 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 110 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 1720 -40 1720 -60 {lab=VDD}
N 1720 140 1720 160 {lab=VSS}
N 1720 50 1780 50 {lab=gate_nn}
C {lab_pin.sym} 1780 50 0 1 {name=l84 sig_type=std_logic lab=gate_nn}
N 1520 50 1680 50 {lab=nn2}
C {lab_wire.sym} 1600 50 0 0 {name=l85 sig_type=std_logic lab=nn2}
N 1320 -60 1720 -60 {lab=VDD}
C {lab_pin.sym} 1320 -60 0 0 {name=l86 sig_type=std_logic lab=VDD}
N 1320 160 1720 160 {lab=VSS}
C {lab_pin.sym} 1320 160 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {wire load estimate} 140 100 0 0 0.3 0.3 {}
C {capa.sym} 180 200 0 0 {name=Cw1 value=30f}
C {lab_pin.sym} 180 170 0 0 {name=l88 sig_type=std_logic lab=gate_pp}
C {lab_pin.sym} 180 230 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {capa.sym} 300 200 0 0 {name=Cw2 value=30f}
C {lab_pin.sym} 300 170 0 0 {name=l90 sig_type=std_logic lab=gate_pn}
C {lab_pin.sym} 300 230 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {capa.sym} 420 200 0 0 {name=Cw3 value=20f}
C {lab_pin.sym} 420 170 0 0 {name=l92 sig_type=std_logic lab=gate_np}
C {lab_pin.sym} 420 230 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {capa.sym} 540 200 0 0 {name=Cw4 value=20f}
C {lab_pin.sym} 540 170 0 0 {name=l94 sig_type=std_logic lab=gate_nn}
C {lab_pin.sym} 540 230 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {capa.sym} 660 200 0 0 {name=Cw5 value=10f}
C {lab_pin.sym} 660 170 0 0 {name=l96 sig_type=std_logic lab=DATA}
C {lab_pin.sym} 660 230 0 0 {name=l97 sig_type=std_logic lab=VSS}

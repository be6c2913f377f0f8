v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate buses of the main source and trim units} 40 -900 0 0 0.4 0.4 {}
T {A copy of Iref, mirrored six times into the bus diode, sets vbp. The diode's gm, six times that of the Iref diode,
sets how fast vbp recovers from the charge that each code step moves into the 1 nF of source gates.} 40 -850 0 0 0.25 0.25 {}
C {iopin.sym} 60 -760 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 -730 0 1 {name=p2 lab=VSS}
C {ipin.sym} 80 -600 0 0 {name=p3 lab=iref}
N 80 -600 220 -600 {lab=iref}
C {ipin.sym} 80 -480 0 0 {name=p4 lab=vcp}
N 80 -480 220 -480 {lab=vcp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -600 0 0 {name=M1
W=360
L=4
nf=9
mult=1
ad=58
pd=402.9
as=58
ps=402.9
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 260 -660 260 -630 {lab=VDD}
N 260 -630 260 -600 {lab=VDD}
C {lab_pin.sym} 260 -660 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 260 -570 260 -540 {lab=m1}
N 260 -540 260 -510 {lab=m1}
C {lab_pin.sym} 260 -540 0 0 {name=l2 sig_type=std_logic lab=m1}
T {Copy of the Iref diode MD
in ref_mirror, same nine
fingers and same cascode,
so both see the same Vsd} 360 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -480 0 0 {name=M1C
W=720
L=4
nf=18
mult=1
ad=104.4
pd=725.22
as=116
ps=805.8
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -480 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 260 -450 260 -420 {lab=x}
N 260 -420 260 -360 {lab=x}
N 160 -420 260 -420 {lab=x}
N 160 -420 160 -210 {lab=x}
N 160 -210 220 -210 {lab=x}
N 160 -210 160 -130 {lab=x}
N 160 -130 880 -130 {lab=x}
N 880 -130 880 -210 {lab=x}
N 880 -210 920 -210 {lab=x}
C {lab_pin.sym} 160 -130 0 0 {name=l4 sig_type=std_logic lab=x}
T {Same cascode as MDC} 360 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -330 0 0 {name=MNDC
W=80
L=4
nf=1
mult=1
ad=23.2
pd=160.58
as=23.2
ps=160.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 0 {name=l5 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 260 -330 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 260 -300 260 -270 {lab=nd}
N 260 -270 260 -240 {lab=nd}
C {lab_pin.sym} 260 -270 0 0 {name=l40 sig_type=std_logic lab=nd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -210 0 0 {name=MND
W=80
L=4
nf=1
mult=1
ad=23.2
pd=160.58
as=23.2
ps=160.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 260 -180 260 -210 {lab=VSS}
N 260 -180 260 -150 {lab=VSS}
C {lab_pin.sym} 260 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {lvt, W 80 L 4 at 100 uA: low Vth and
Vov, so the sink stack fits under vbp
(0.77 V at ss_cold). The cascodes keep
the bottom pair at equal Vds. With
nfet_01v8 the calibrate bench could
not start at ff_hot (time step too
small while DATA rises before VDD)} 360 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -330 0 0 {name=MNSC
W=480
L=4
nf=6
mult=1
ad=69.6
pd=481.74
as=92.8
ps=642.32
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 0 {name=l8 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 960 -330 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 960 -300 960 -270 {lab=ns}
N 960 -270 960 -240 {lab=ns}
C {lab_pin.sym} 960 -270 0 0 {name=l41 sig_type=std_logic lab=ns}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -210 0 0 {name=MNS
W=480
L=4
nf=6
mult=1
ad=69.6
pd=481.74
as=92.8
ps=642.32
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 960 -180 960 -210 {lab=VSS}
N 960 -180 960 -150 {lab=VSS}
C {lab_pin.sym} 960 -150 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {Six fingers of the
W 80 device: 600 uA} 1000 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -600 0 0 {name=MBUS[2:0]
W=720
L=4
nf=18
mult=1
ad=104.4
pd=725.22
as=116
ps=805.8
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 960 -660 960 -630 {lab=VDD}
N 960 -630 960 -600 {lab=VDD}
C {lab_pin.sym} 960 -660 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 960 -570 960 -540 {lab=vbp}
N 960 -540 960 -450 {lab=vbp}
N 960 -450 960 -360 {lab=vbp}
N 880 -540 960 -540 {lab=vbp}
N 880 -600 880 -540 {lab=vbp}
N 880 -600 920 -600 {lab=vbp}
N 960 -450 1160 -450 {lab=vbp}
C {opin.sym} 1160 -450 0 0 {name=p5 lab=vbp}
T {Bus diode, 3 x 18 = 54 fingers of W 40 L 4
at 600 uA: the density of the Iref diode,
so vbp equals iref and a trim unit of four
fingers carries 4/9 Iref. Its 1/gm against
the source gates gives 0.2 to 0.3 us} 1030 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -600 0 0 {name=MPCN
W=36
L=4
nf=1
mult=1
ad=10.44
pd=72.58
as=10.44
ps=72.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1760 -660 1760 -630 {lab=VDD}
N 1760 -630 1760 -600 {lab=VDD}
C {lab_pin.sym} 1760 -660 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -600 0 0 {name=l13 sig_type=std_logic lab=iref}
N 1760 -570 1760 -450 {lab=vcn}
N 1760 -450 1760 -360 {lab=vcn}
N 1680 -450 1760 -450 {lab=vcn}
N 1680 -450 1680 -330 {lab=vcn}
N 1680 -330 1720 -330 {lab=vcn}
C {lab_pin.sym} 1760 -450 0 1 {name=l14 sig_type=std_logic lab=vcn}
T {10 uA} 1830 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -330 0 0 {name=MCN
W=1.5
L=4
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 1760 -300 1760 -330 {lab=VSS}
N 1760 -300 1760 -270 {lab=VSS}
C {lab_pin.sym} 1760 -270 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {Cascode bias: 10 uA in W 1.5 L 4
runs 5.3 times denser than MND
(100 uA in W 80), leaving the
bottom pair 0.24 to 0.30 V} 1870 -360 0 0 0.2 0.2 {}
T {wire load estimate} 2000 -250 0 0 0.3 0.3 {}
T {cascode gate of the switches} 1260 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -600 0 0 {name=MPV
W=5
L=1.5
nf=5
mult=1
ad=0.87
pd=7.74
as=0.87
ps=7.74
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1340 -660 1340 -630 {lab=VDD}
N 1340 -630 1340 -600 {lab=VDD}
C {lab_pin.sym} 1340 -660 0 1 {name=l20 sig_type=std_logic lab=VDD}
N 1340 -570 1340 -540 {lab=vcas}
N 1260 -600 1300 -600 {lab=vcas}
N 1260 -600 1260 -540 {lab=vcas}
N 1260 -540 1340 -540 {lab=vcas}
N 1340 -540 1340 -450 {lab=vcas}
N 1340 -450 1340 -240 {lab=vcas}
N 1340 -450 1600 -450 {lab=vcas}
C {opin.sym} 1600 -450 0 0 {name=p6 lab=vcas}
T {Diode, five fingers of W 1 L 1.5 at 50 uA: vcas sits
1.16 V below VDD at tt, 1.26 V at ss_cold and 1.06 V
at ff_hot. At tt that leaves each unit 0.43 V of Vsd,
and a selected switch stays in saturation while vsrc
is below vcas plus its threshold. It follows VDD and
the PMOS threshold, as both of those need} 1360 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -210 0 0 {name=MNV
W=40
L=4
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1300 -210 0 0 {name=l21 sig_type=std_logic lab=x}
N 1340 -180 1340 -210 {lab=VSS}
N 1340 -180 1340 -150 {lab=VSS}
C {lab_pin.sym} 1340 -150 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {Half of MND: 50 uA. No cascode,
vcas leaves too little room} 1420 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -600 0 0 {name=MCV
W=100
L=20
nf=10
mult=1
ad=14.5
pd=102.9
as=17.4
ps=123.48
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1500 -600 1460 -600 {lab=vcas}
N 1460 -600 1460 -450 {lab=vcas}
N 1540 -660 1540 -630 {lab=VDD}
N 1540 -630 1540 -600 {lab=VDD}
N 1540 -600 1540 -570 {lab=VDD}
C {lab_pin.sym} 1540 -660 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {Gate capacitor to VDD, W 100 L 20:
12.3 pF at tt (11.6 to 13.0 pF over
the corners, ac at the vcas bias)
holds vcas when a code step pulls
the switch gates to it} 1570 -560 0 0 0.2 0.2 {}
C {capa.sym} 2040 -150 0 0 {name=Cw1 value=50f}
C {lab_pin.sym} 2040 -180 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2040 -120 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {capa.sym} 2200 -150 0 0 {name=Cw2 value=10f}
C {lab_pin.sym} 2200 -180 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 2200 -120 0 0 {name=l19 sig_type=std_logic lab=VSS}

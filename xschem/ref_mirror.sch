v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference mirror and bias currents} 40 -900 0 0 0.4 0.4 {}
T {Iref enters at iref. Every bias current of the IP is a copy of it, and vcp biases the cascodes of the Iref copies.} 40 -850 0 0 0.25 0.25 {}
C {iopin.sym} 60 -790 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 -760 0 1 {name=p2 lab=VSS}
C {iopin.sym} 80 -420 0 1 {name=p3 lab=iref}
N 80 -420 180 -420 {lab=iref}
N 180 -420 260 -420 {lab=iref}
N 260 -450 260 -420 {lab=iref}
N 180 -600 180 -420 {lab=iref}
N 180 -600 220 -600 {lab=iref}
N 180 -700 180 -600 {lab=iref}
N 180 -700 660 -700 {lab=iref}
N 660 -700 660 -600 {lab=iref}
N 660 -600 700 -600 {lab=iref}
N 660 -700 1140 -700 {lab=iref}
N 1140 -700 1140 -600 {lab=iref}
N 1140 -600 1180 -600 {lab=iref}
N 1140 -700 1620 -700 {lab=iref}
N 1620 -700 1620 -600 {lab=iref}
N 1620 -600 1660 -600 {lab=iref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -600 0 0 {name=MD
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
C {lab_pin.sym} 260 -660 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 260 -630 260 -600 {lab=VDD}
T {Iref diode, nine fingers of
W 40 L 4 like the trim units,
so a copy of 9k fingers
carries k x Iref} 370 -680 0 0 0.2 0.2 {}
N 260 -570 260 -540 {lab=md}
N 260 -540 260 -510 {lab=md}
C {lab_pin.sym} 260 -540 0 0 {name=l27 sig_type=std_logic lab=md}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -480 0 0 {name=MDC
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
C {lab_pin.sym} 220 -480 0 0 {name=l28 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 260 -480 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {Cascode, 18 fingers. The wide
device leaves MD about 0.2 V of
Vsd and itself enough to stay
saturated at ff_hot, where MD's
Vsg is only 0.53 V. MD and its
copy M1 in gate_bus then match} 370 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -600 0 0 {name=MC
W=17
L=4
nf=1
mult=1
ad=4.93
pd=34.58
as=4.93
ps=34.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 740 -660 740 -630 {lab=VDD}
C {lab_pin.sym} 740 -660 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 740 -630 740 -600 {lab=VDD}
N 740 -570 740 -480 {lab=ib_cmfb}
N 740 -480 860 -480 {lab=ib_cmfb}
C {opin.sym} 1460 -480 0 0 {name=p4 lab=vbias}
C {opin.sym} 860 -480 0 0 {name=p5 lab=ib_cmfb}
T {5 uA into the cmfb_amp
tail diode. MC, MB and MN
are about 5 % under the ratio
because MD has less Vsd} 810 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -600 0 0 {name=MB
W=34
L=4
nf=1
mult=1
ad=9.86
pd=68.58
as=9.86
ps=68.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1220 -660 1220 -630 {lab=VDD}
C {lab_pin.sym} 1220 -660 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 1220 -630 1220 -600 {lab=VDD}
T {10 uA into RB} 1290 -560 0 0 0.2 0.2 {}
N 1220 -570 1220 -480 {lab=vbias}
N 1220 -480 1220 -420 {lab=vbias}
N 1220 -480 1360 -480 {lab=vbias}
N 1360 -480 1360 -420 {lab=vbias}
N 1360 -480 1460 -480 {lab=vbias}
C {sky130_fd_pr/res_high_po.sym} 1220 -390 0 0 {name=RB
W=0.35
L=38
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -390 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 1220 -360 1220 -330 {lab=VSS}
C {lab_pin.sym} 1220 -330 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {about 40 kohm,
vbias 0.4 V} 1080 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 -390 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1360 -360 1360 -330 {lab=VSS}
C {lab_pin.sym} 1360 -330 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {1.8 pF holds vbias against
the comparator switch kicks} 1290 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -600 0 0 {name=MN
W=68
L=4
nf=2
mult=1
ad=9.86
pd=68.58
as=19.72
ps=137.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1700 -660 1700 -630 {lab=VDD}
C {lab_pin.sym} 1700 -660 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 1700 -630 1700 -600 {lab=VDD}
T {20 uA into the
NMOS reference} 1770 -560 0 0 0.2 0.2 {}
N 1700 -570 1700 -480 {lab=nref}
N 1700 -480 1700 -420 {lab=nref}
N 1700 -480 1780 -480 {lab=nref}
N 1780 -480 1780 -390 {lab=nref}
N 1740 -390 1780 -390 {lab=nref}
N 1780 -390 1780 -300 {lab=nref}
N 1780 -300 2100 -300 {lab=nref}
C {lab_pin.sym} 1780 -300 0 0 {name=l26 sig_type=std_logic lab=nref}
N 2100 -300 2100 -390 {lab=nref}
N 2100 -390 2140 -390 {lab=nref}
N 2100 -300 2420 -300 {lab=nref}
N 2420 -300 2420 -390 {lab=nref}
N 2420 -390 2460 -390 {lab=nref}
N 2420 -300 2740 -300 {lab=nref}
N 2740 -300 2740 -390 {lab=nref}
N 2740 -390 2780 -390 {lab=nref}
N 2740 -300 3060 -300 {lab=nref}
N 3060 -300 3060 -390 {lab=nref}
N 3060 -390 3100 -390 {lab=nref}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -390 0 1 {name=MR
W=8
L=2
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
N 1700 -360 1700 -390 {lab=VSS}
N 1700 -360 1700 -330 {lab=VSS}
C {lab_pin.sym} 1700 -330 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {20 uA NMOS
reference} 1800 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -390 0 0 {name=MH
W=8
L=2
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
N 2180 -360 2180 -390 {lab=VSS}
N 2180 -360 2180 -330 {lab=VSS}
C {lab_pin.sym} 2180 -330 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 2180 -420 2180 -500 {lab=ibn_cmp_hi}
N 2180 -500 2240 -500 {lab=ibn_cmp_hi}
C {opin.sym} 2240 -500 0 0 {name=p6 lab=ibn_cmp_hi}
T {20 uA} 2200 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -390 0 0 {name=ML
W=8
L=2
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
N 2500 -360 2500 -390 {lab=VSS}
N 2500 -360 2500 -330 {lab=VSS}
C {lab_pin.sym} 2500 -330 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 2500 -420 2500 -560 {lab=ibn_cmp_lo}
N 2500 -560 2560 -560 {lab=ibn_cmp_lo}
C {opin.sym} 2560 -560 0 0 {name=p7 lab=ibn_cmp_lo}
T {20 uA} 2520 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -390 0 0 {name=MP
W=2
L=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2820 -360 2820 -390 {lab=VSS}
N 2820 -360 2820 -330 {lab=VSS}
C {lab_pin.sym} 2820 -330 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 2820 -420 2820 -620 {lab=ibn_phase}
N 2820 -620 2880 -620 {lab=ibn_phase}
C {opin.sym} 2880 -620 0 0 {name=p8 lab=ibn_phase}
T {5 uA} 2840 -460 0 0 0.2 0.2 {}
T {wire load estimate} 80 -300 0 0 0.3 0.3 {}
C {capa.sym} 120 -200 0 0 {name=Cw1 value=50f}
C {lab_pin.sym} 120 -230 0 0 {name=l20 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 -170 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {capa.sym} 280 -200 0 0 {name=Cw2 value=10f}
C {lab_pin.sym} 280 -230 0 0 {name=l22 sig_type=std_logic lab=nref}
C {lab_pin.sym} 280 -170 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {capa.sym} 440 -200 0 0 {name=Cw3 value=20f}
C {lab_pin.sym} 440 -230 0 0 {name=l24 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 440 -170 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3120 -600 0 0 {name=MCP
W=9
L=4
nf=1
mult=1
ad=2.61
pd=18.58
as=2.61
ps=18.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 3140 -660 3140 -630 {lab=VDD}
N 3140 -630 3140 -600 {lab=VDD}
C {lab_pin.sym} 3140 -660 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 3140 -570 3140 -520 {lab=vcp}
N 3140 -520 3140 -420 {lab=vcp}
N 3060 -520 3140 -520 {lab=vcp}
N 3060 -600 3060 -520 {lab=vcp}
N 3060 -600 3100 -600 {lab=vcp}
N 3140 -520 3240 -520 {lab=vcp}
C {opin.sym} 3240 -520 0 0 {name=p9 lab=vcp}
T {Cascode bias. At 10 uA in W 9
this diode runs 4 times denser
than MD (100 uA in W 360), so
MD keeps enough Vsd at ss_cold} 3230 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -390 0 0 {name=MNCP
W=4
L=2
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
N 3140 -360 3140 -390 {lab=VSS}
N 3140 -360 3140 -330 {lab=VSS}
C {lab_pin.sym} 3140 -330 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {10 uA from nref, which does not
pass the cascode, so vcp comes up
from a supply ramp} 3180 -460 0 0 0.2 0.2 {}
C {capa.sym} 600 -200 0 0 {name=Cw4 value=10f}
C {lab_pin.sym} 600 -230 0 0 {name=l32 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 600 -170 0 0 {name=l33 sig_type=std_logic lab=VSS}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 360 -1780 340 -1780 {}
N 340 -1780 340 -1720 {}
N 340 -1720 340 -1660 {}
N 340 -1660 360 -1660 {}
N 300 -1720 340 -1720 {}
N 400 -1750 400 -1720 {}
N 400 -1720 400 -1690 {}
N 400 -1720 460 -1720 {}
N 400 -1780 400 -1810 {}
N 400 -1660 400 -1630 {}
N 400 -1810 400 -1840 {}
N 400 -1630 400 -1600 {}
N 400 -1600 400 -1580 {}
N 620 -1780 620 -1810 {}
N 780 -1780 780 -1810 {}
N 620 -1810 620 -1840 {}
N 780 -1810 780 -1840 {}
N 400 -1840 620 -1840 {}
N 620 -1840 780 -1840 {}
N 780 -1750 780 -1720 {}
N 780 -1720 720 -1720 {}
N 720 -1720 720 -1780 {}
N 720 -1780 740 -1780 {}
N 620 -1750 620 -1720 {}
N 620 -1720 720 -1720 {}
N 780 -1720 780 -1690 {}
N 780 -1690 960 -1690 {}
N 780 -1630 780 -1600 {}
N 780 -1600 960 -1600 {}
N 960 -1600 960 -1630 {}
N 780 -1600 780 -1570 {}
N 780 -1720 1000 -1720 {}
N 640 -1500 770 -1500 {}
N 800 -1500 800 -1480 {}
N 770 -1380 740 -1380 {}
N 740 -1380 740 -1320 {}
N 740 -1320 740 -1260 {}
N 740 -1260 770 -1260 {}
N 640 -1320 740 -1320 {}
N 830 -1380 860 -1380 {}
N 860 -1380 860 -1320 {}
N 860 -1320 860 -1260 {}
N 860 -1260 830 -1260 {}
N 800 -1380 800 -1360 {}
N 800 -1260 800 -1240 {}
N 830 -1500 960 -1500 {}
N 960 -1500 960 -1420 {}
N 960 -1420 960 -1320 {}
N 960 -1320 960 -1200 {}
N 960 -1420 1070 -1420 {}
N 860 -1320 960 -1320 {}
N 640 -1040 770 -1040 {}
N 800 -1040 800 -1020 {}
N 960 -1140 960 -1040 {}
N 960 -1040 960 -880 {}
N 830 -1040 960 -1040 {}
N 960 -1040 1070 -1040 {}
N 770 -940 740 -940 {}
N 740 -940 740 -880 {}
N 740 -880 740 -820 {}
N 740 -820 770 -820 {}
N 830 -940 860 -940 {}
N 860 -940 860 -880 {}
N 860 -880 860 -820 {}
N 860 -820 830 -820 {}
N 860 -880 960 -880 {}
N 800 -940 800 -920 {}
N 800 -820 800 -800 {}
N 480 -1260 460 -1260 {}
N 460 -1260 460 -1200 {}
N 460 -1200 460 -1140 {}
N 460 -1140 480 -1140 {}
N 420 -1200 460 -1200 {}
N 520 -1230 520 -1200 {}
N 520 -1200 520 -1170 {}
N 520 -1200 580 -1200 {}
N 520 -1260 520 -1290 {}
N 520 -1140 520 -1110 {}
N 1130 -1420 1200 -1420 {}
N 1130 -1040 1200 -1040 {}
N 1200 -1420 1200 -1040 {}
N 1200 -1040 1200 -1000 {}
N 1280 -1640 1420 -1640 {}
N 1420 -1640 2300 -1640 {}
N 1420 -1610 1420 -1640 {}
N 1420 -1580 1420 -1610 {}
N 1200 -1420 1280 -1420 {}
N 1420 -1550 1420 -1470 {}
N 1320 -1450 1320 -1470 {}
N 1320 -1470 1420 -1470 {}
N 1420 -1470 1520 -1470 {}
N 1520 -1470 1520 -1450 {}
N 1320 -1390 1320 -1290 {}
N 1320 -1290 1320 -1190 {}
N 1520 -1390 1520 -1230 {}
N 1520 -1230 1520 -1190 {}
N 1360 -1160 1420 -1160 {}
N 1420 -1160 1480 -1160 {}
N 1420 -1160 1420 -1230 {}
N 1420 -1230 1460 -1230 {}
N 1460 -1230 1520 -1230 {}
N 1320 -1160 1320 -1130 {}
N 1520 -1160 1520 -1130 {}
N 1320 -1130 1320 -1060 {}
N 1520 -1130 1520 -1060 {}
N 1280 -1060 1320 -1060 {}
N 1320 -1060 1520 -1060 {}
N 1520 -1060 2300 -1060 {}
N 2300 -1060 2440 -1060 {}
N 1560 -1420 1660 -1420 {}
N 1660 -1420 1660 -1520 {}
N 1660 -1520 1740 -1520 {}
N 1740 -1520 1870 -1520 {}
N 1900 -1520 1900 -1490 {}
N 2300 -1610 2300 -1640 {}
N 2300 -1580 2300 -1610 {}
N 2300 -1160 2300 -1130 {}
N 2300 -1130 2300 -1060 {}
N 2300 -1550 2300 -1520 {}
N 2300 -1520 2300 -1400 {}
N 2300 -1400 2300 -1290 {}
N 2300 -1290 2300 -1190 {}
N 1930 -1520 2300 -1520 {}
N 1320 -1390 1320 -1290 {}
N 1320 -1290 1460 -1290 {}
N 1460 -1290 1990 -1290 {}
N 1990 -1290 2200 -1290 {}
N 2200 -1290 2200 -1160 {}
N 2200 -1160 2260 -1160 {}
N 1990 -1290 1990 -1400 {}
N 2050 -1400 2100 -1400 {}
N 2160 -1400 2200 -1400 {}
N 2260 -1400 2300 -1400 {}
N 2230 -1440 2230 -1470 {}
N 2230 -1400 2230 -1370 {}
N 2020 -1380 2020 -1360 {}
N 2440 -1160 2440 -1130 {}
N 2440 -1130 2440 -1060 {}
N 2300 -1290 2440 -1290 {}
N 2440 -1290 2440 -1190 {}
N 2440 -1290 2530 -1290 {}
N 2700 -1480 2700 -1510 {}
N 2700 -1510 2700 -1530 {}
N 2700 -1450 2700 -1410 {}
N 2700 -1380 2740 -1380 {}
N 2700 -1200 2700 -1170 {}
N 2700 -1170 2700 -1150 {}
N 2590 -1290 2640 -1290 {}
N 2660 -1380 2640 -1380 {}
N 2640 -1380 2640 -1290 {}
N 2640 -1290 2640 -1200 {}
N 2640 -1200 2660 -1200 {}
N 2640 -1200 2640 -1020 {}
N 2640 -1020 2700 -1020 {}
N 2700 -1350 2700 -1290 {}
N 2700 -1290 2700 -1230 {}
N 2700 -1290 2780 -1290 {}
N 2780 -1290 2820 -1290 {}
N 2820 -1290 2860 -1290 {}
N 2780 -1290 2780 -1230 {}
N 2780 -1200 2780 -1170 {}
N 2780 -1170 2780 -1150 {}
N 2820 -1290 2820 -1020 {}
N 2820 -1020 2760 -1020 {}
N 2640 -1020 2640 -900 {}
N 2640 -900 2700 -900 {}
N 2820 -1020 2820 -900 {}
N 2820 -900 2760 -900 {}
N 2730 -1020 2730 -1000 {}
N 2730 -900 2730 -880 {}
N 2480 -1000 2460 -1000 {}
N 2460 -1000 2460 -940 {}
N 2460 -940 2460 -880 {}
N 2460 -880 2480 -880 {}
N 2420 -940 2460 -940 {}
N 2520 -970 2520 -940 {}
N 2520 -940 2520 -910 {}
N 2520 -940 2580 -940 {}
N 2520 -1000 2520 -1030 {}
N 2520 -880 2520 -850 {}
N 2880 -1380 2860 -1380 {}
N 2860 -1380 2860 -1290 {}
N 2860 -1290 2860 -1200 {}
N 2860 -1200 2880 -1200 {}
N 2920 -1350 2920 -1290 {}
N 2920 -1290 2920 -1230 {}
N 2920 -1290 3020 -1290 {}
N 3040 -1380 3020 -1380 {}
N 3020 -1380 3020 -1290 {}
N 3020 -1290 3020 -1200 {}
N 3020 -1200 3040 -1200 {}
N 3080 -1350 3080 -1290 {}
N 3080 -1290 3080 -1230 {}
N 3080 -1290 3180 -1290 {}
N 2920 -1380 2920 -1410 {}
N 2920 -1410 2920 -1430 {}
N 3080 -1380 3080 -1410 {}
N 3080 -1410 3080 -1430 {}
N 2920 -1200 2920 -1170 {}
N 2920 -1170 2920 -1150 {}
N 3080 -1200 3080 -1170 {}
N 3080 -1170 3080 -1150 {}
T {switched-capacitor comparator} 0 -2000 0 0 0.5 0.5 {}
C {iopin.sym} 40 -1880 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 40 -1850 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} 40 -1820 0 0 {name=p_vbias lab=vbias}
C {iopin.sym} 40 -1790 0 0 {name=p_ibn lab=ibn}
C {ipin.sym} 40 -1760 0 0 {name=p_en lab=en}
C {ipin.sym} 40 -1730 0 0 {name=p_s1a lab=s1a}
C {ipin.sym} 40 -1700 0 0 {name=p_s1b lab=s1b}
C {ipin.sym} 40 -1670 0 0 {name=p_s1c lab=s1c}
C {ipin.sym} 40 -1640 0 0 {name=p_s2 lab=s2}
C {ipin.sym} 40 -1610 0 0 {name=p_s2_b lab=s2_b}
C {ipin.sym} 40 -1580 0 0 {name=p_share lab=share}
T {bias and enable} 300 -1940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -1780 0 0 {name=M5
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 -1660 0 0 {name=M6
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
C {lab_pin.sym} 300 -1720 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 460 -1720 0 1 {name=l2 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 400 -1580 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1780 0 0 {name=M4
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -1780 0 0 {name=M1
W=32
L=2
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 400 -1840 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -1780 0 0 {name=l5 sig_type=std_logic lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 760 -1660 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -1660 0 1 {name=M3
W=1
L=0.35
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 780 -1570 0 0 {name=l6 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 740 -1660 0 0 {name=l7 sig_type=std_logic lab=en}
C {lab_pin.sym} 1000 -1660 0 1 {name=l8 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 780 -1660 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -1660 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -1720 0 1 {name=l11 sig_type=std_logic lab=pbias}
T {M1 W 32 L 2: diode for the 20 uA
sunk at ibn, Vsd 0.85 V at ss_cold} 840 -1910 0 0 0.2 0.2 {}
T {M2 M3 open while en is
low, so ibn draws nothing} 800 -1560 0 0 0.2 0.2 {}
T {M4 parks pbias at VDD while
en is low, every source off} 520 -1910 0 0 0.2 0.2 {}
T {M5 M6 minimum:
en_b drives gates only} 240 -1640 0 0 0.2 0.2 {}
T {input network and auto-zero} 300 -1600 0 0 0.3 0.3 {}
C {ipin.sym} 640 -1500 0 0 {name=p_inn lab=inn}
C {ipin.sym} 640 -1320 0 0 {name=p_inp lab=inp}
C {ipin.sym} 640 -1040 0 0 {name=p_VREF lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1520 1 0 {name=M20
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
C {lab_pin.sym} 800 -1540 0 0 {name=l12 sig_type=std_logic lab=s2}
C {lab_pin.sym} 800 -1480 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1400 1 0 {name=M22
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1280 1 0 {name=M23
W=8
L=0.35
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 800 -1420 0 0 {name=l14 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 800 -1300 0 0 {name=l15 sig_type=std_logic lab=s2_b_inv}
C {lab_pin.sym} 800 -1360 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -1240 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -1420 1 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_wire.sym} 1040 -1420 0 0 {name=l18 sig_type=std_logic lab=c2_bottom}
C {sky130_fd_pr/nfet_01v8.sym} 940 -1170 0 0 {name=M28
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -1170 0 0 {name=l19 sig_type=std_logic lab=share}
C {lab_pin.sym} 960 -1170 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1060 1 0 {name=M18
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
C {lab_pin.sym} 800 -1080 0 0 {name=l21 sig_type=std_logic lab=s2}
C {lab_pin.sym} 800 -1020 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -1040 1 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_wire.sym} 1040 -1040 0 0 {name=l23 sig_type=std_logic lab=c1_bottom}
C {sky130_fd_pr/nfet_01v8.sym} 800 -960 1 0 {name=M19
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -840 1 0 {name=M21
W=8
L=0.35
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 -880 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -980 0 0 {name=l25 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 800 -860 0 0 {name=l26 sig_type=std_logic lab=s2_b_inv}
C {lab_pin.sym} 800 -920 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -800 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1260 0 0 {name=M29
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -1140 0 0 {name=M30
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
C {lab_pin.sym} 420 -1200 0 0 {name=l29 sig_type=std_logic lab=s2_b}
C {lab_pin.sym} 580 -1200 0 1 {name=l30 sig_type=std_logic lab=s2_b_inv}
C {lab_pin.sym} 520 -1290 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -1110 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1260 -1420 0 0 {name=l33 sig_type=std_logic lab=v6}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -970 2 0 {name=M17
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
C {lab_pin.sym} 1240 -970 0 1 {name=l34 sig_type=std_logic lab=s1b}
C {lab_pin.sym} 1200 -940 0 0 {name=l35 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1200 -970 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {M22 M23 (s2_b): C2 takes inp in phase I. The lvt PMOS
passes inp up to 1.14 V at ss_cold.} 300 -1450 0 0 0.2 0.2 {}
T {M20 M18 (s2): C2 takes inn and C1 takes VREF in
phase II. Both sit near 0.5 V, so W 1 settles both
plates alike.} 1000 -1590 0 0 0.2 0.2 {}
T {M28 (share) joins the open bottom plates,
which meet near inp / 2, close to VREF and
inn. The move then draws almost no charge
from the driver and leaves no glitch on V6.} 980 -1300 0 0 0.2 0.2 {}
T {M19 M21 copy M22 M23 on C1, so both
plates carry the same junctions and
gate charge while they float} 880 -960 0 0 0.2 0.2 {}
T {M29 M30: local s2_b_inv for
the PMOS halves, minimum} 300 -1100 0 0 0.2 0.2 {}
T {C1 C2 1 pF each: 0.03 %
ratio sigma, 0.15 mV at Vref} 1020 -1500 0 0 0.2 0.2 {}
T {M17 (S1b) ties V6
to vbias in phase I} 1060 -900 0 0 0.2 0.2 {}
T {first stage} 1300 -1760 0 0 0.3 0.3 {}
C {lab_pin.sym} 1280 -1640 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1580 0 0 {name=M7
W=32
L=2
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1380 -1580 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -1420 0 0 {name=M9
W=40
L=2
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 -1420 0 1 {name=M8
W=40
L=2
nf=1
mult=1
ad=11.6
pd=80.58
as=11.6
ps=80.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_wire.sym} 1480 -1470 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 -1420 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -1420 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -1160 0 1 {name=M11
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -1160 0 0 {name=M10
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1460 -1260 0 0 {name=R2
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 -1260 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {R2 about 160 kohm across the two first-stage outputs: gain near 17 and a
pole near 9 MHz, so the kicks of S1c and of the plate move die out
long before smp. No current flows in R2 at balance.} 1300 -1000 0 0 0.2 0.2 {}
C {lab_wire.sym} 1500 -1230 0 0 {name=l43 sig_type=std_logic lab=stage1_mirror}
C {lab_pin.sym} 1280 -1060 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {M7 W 32 L 2: 20 uA tail,
0.35 V of Vsd at ss_cold} 1460 -1700 0 0 0.2 0.2 {}
T {M8 M9 W 40 L 2: 10 uA each in weak inversion. Wells at VDD raise |Vt|,
so the pair keeps its Vsd at ff_hot. Its offset is auto-zeroed.} 1300 -920 0 0 0.2 0.2 {}
T {M10 M11 W 4 L 2: lvt loads
keep stage1_out near 0.6 V} 1620 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1540 1 0 {name=M16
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -1490 0 0 {name=C4 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 1740 -1460 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1720 -1520 0 0 {name=l46 sig_type=std_logic lab=v5}
C {lab_pin.sym} 1900 -1560 0 0 {name=l47 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1900 -1490 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {C4 (Ch) 2 pF,
equal to C1 + C2} 1690 -1420 0 0 0.2 0.2 {}
T {M16 M17 (S1a S1b): minimum and equal,
so their injection cancels between V5 and V6} 1640 -1620 0 0 0.2 0.2 {}
T {second stage} 2240 -1760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -1580 0 0 {name=M12
W=32
L=2
nf=1
mult=1
ad=9.28
pd=64.58
as=9.28
ps=64.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2260 -1580 0 0 {name=l49 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 -1160 0 0 {name=M13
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_wire.sym} 1960 -1290 0 0 {name=l50 sig_type=std_logic lab=stage1_out}
C {sky130_fd_pr/res_high_po.sym} 2020 -1400 3 0 {name=R1
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2130 -1400 3 0 {name=C3 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2230 -1420 1 0 {name=M15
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
C {lab_wire.sym} 2095 -1400 0 0 {name=l51 sig_type=std_logic lab=comp_mid}
C {lab_wire.sym} 2195 -1400 0 0 {name=l52 sig_type=std_logic lab=comp_top}
C {lab_pin.sym} 2230 -1470 0 0 {name=l53 sig_type=std_logic lab=s1c}
C {lab_pin.sym} 2230 -1370 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -1360 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -1160 0 0 {name=M14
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
C {lab_pin.sym} 2400 -1160 0 0 {name=l56 sig_type=std_logic lab=en_b}
T {Phase-I compensation. R1 about 13 kohm, above
1/gm of M13. C3 2 pF Miller: unity gain near 10 MHz} 1900 -1350 0 0 0.2 0.2 {}
T {M15 (S1c) sits on the amp_out side, so in
phase II C3 hangs on stage1_out through
only the switch junction} 2040 -1720 0 0 0.2 0.2 {}
T {M12 W 32 L 2: 20 uA} 2440 -1600 0 0 0.2 0.2 {}
T {M13 W 8 L 2: density of M11. A wider
gate slows the open-loop decision
and raises the offset.} 1960 -1040 0 0 0.2 0.2 {}
T {M14 holds amp_out
low while en is low} 2470 -1110 0 0 0.2 0.2 {}
T {output buffer} 2560 -1760 0 0 0.3 0.3 {}
C {lab_wire.sym} 2420 -1290 0 0 {name=l57 sig_type=std_logic lab=amp_out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 -1290 1 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -1480 0 0 {name=M33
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -1380 0 0 {name=M24
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -1200 0 0 {name=M25
W=0.42
L=0.5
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
C {lab_pin.sym} 2700 -1530 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2660 -1480 0 0 {name=l59 sig_type=std_logic lab=en_b}
C {lab_wire.sym} 2700 -1430 0 0 {name=l60 sig_type=std_logic lab=buffer_top}
C {lab_pin.sym} 2740 -1380 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 -1150 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2620 -1290 0 0 {name=l63 sig_type=std_logic lab=buffer_in}
C {lab_wire.sym} 2850 -1290 0 0 {name=l64 sig_type=std_logic lab=buffer_mid}
C {sky130_fd_pr/nfet_01v8.sym} 2760 -1200 0 0 {name=M34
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
C {lab_pin.sym} 2740 -1200 0 0 {name=l65 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2780 -1150 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2730 -1040 1 0 {name=M35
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
C {sky130_fd_pr/pfet_01v8.sym} 2730 -920 1 0 {name=M36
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2730 -1060 0 0 {name=l67 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 2730 -940 0 0 {name=l68 sig_type=std_logic lab=s1a_b}
C {lab_pin.sym} 2730 -1000 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2730 -880 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -1000 0 0 {name=M37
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
C {sky130_fd_pr/nfet_01v8.sym} 2500 -880 0 0 {name=M38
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
C {lab_pin.sym} 2420 -940 0 0 {name=l71 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 2580 -940 0 1 {name=l72 sig_type=std_logic lab=s1a_b}
C {lab_pin.sym} 2520 -1030 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 -850 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -1380 0 0 {name=M26
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -1200 0 0 {name=M27
W=0.42
L=0.5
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
C {lab_wire.sym} 3010 -1290 0 0 {name=l75 sig_type=std_logic lab=out_b}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -1380 0 0 {name=M31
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
C {sky130_fd_pr/nfet_01v8.sym} 3060 -1200 0 0 {name=M32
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
C {opin.sym} 3180 -1290 0 0 {name=p_out lab=out}
C {lab_pin.sym} 2920 -1430 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3080 -1430 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -1150 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3080 -1150 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {C5 about 50 fF couples amp_out to an inverter
that M35 M36 hold at its own trip point while
S1a is closed, so a decision needs no swing of
amp_out away from its phase-I level. Only gates
and the open switch touch buffer_in.} 2480 -1720 0 0 0.2 0.2 {}
T {M24 M25 W 0.42 L 0.5, M35 M36 minimum.
M33 M34 cut the inverter and hold
buffer_mid low while en is low.} 2840 -1560 0 0 0.2 0.2 {}
T {M26 M27 L 0.5 limit the crowbar
current while buffer_mid sits at the
trip point in phase I. M31 M32 2 to 1.
Three inversions, because V6 falls
when Vod is above VREF.} 2960 -1130 0 0 0.2 0.2 {}
T {M37 M38: local
s1a_b, minimum} 2400 -820 0 0 0.2 0.2 {}
T {wire load estimate} 300 -860 0 0 0.3 0.3 {}
C {capa.sym} 380 -760 0 0 {name=Cw1 value=15f}
C {lab_pin.sym} 380 -790 0 0 {name=l80 sig_type=std_logic lab=amp_out}
C {lab_pin.sym} 380 -730 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {capa.sym} 540 -760 0 0 {name=Cw2 value=8f}
C {lab_pin.sym} 540 -790 0 0 {name=l82 sig_type=std_logic lab=stage1_out}
C {lab_pin.sym} 540 -730 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {capa.sym} 700 -760 0 0 {name=Cw3 value=10f}
C {lab_pin.sym} 700 -790 0 0 {name=l84 sig_type=std_logic lab=v5}
C {lab_pin.sym} 700 -730 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {capa.sym} 860 -760 0 0 {name=Cw4 value=15f}
C {lab_pin.sym} 860 -790 0 0 {name=l86 sig_type=std_logic lab=v6}
C {lab_pin.sym} 860 -730 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {capa.sym} 1020 -760 0 0 {name=Cw5 value=15f}
C {lab_pin.sym} 1020 -790 0 0 {name=l88 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 -730 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {capa.sym} 1180 -760 0 0 {name=Cw6 value=5f}
C {lab_pin.sym} 1180 -790 0 0 {name=l90 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 -730 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {capa.sym} 1340 -760 0 0 {name=Cw7 value=10f}
C {lab_pin.sym} 1340 -790 0 0 {name=l92 sig_type=std_logic lab=out}
C {lab_pin.sym} 1340 -730 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {capa.sym} 1500 -760 0 0 {name=Cw8 value=10f}
C {lab_pin.sym} 1500 -790 0 0 {name=l94 sig_type=std_logic lab=c2_bottom}
C {lab_pin.sym} 1500 -730 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {capa.sym} 1660 -760 0 0 {name=Cw9 value=10f}
C {lab_pin.sym} 1660 -790 0 0 {name=l96 sig_type=std_logic lab=c1_bottom}
C {lab_pin.sym} 1660 -730 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {capa.sym} 1820 -760 0 0 {name=Cw10 value=5f}
C {lab_pin.sym} 1820 -790 0 0 {name=l98 sig_type=std_logic lab=buffer_in}
C {lab_pin.sym} 1820 -730 0 0 {name=l99 sig_type=std_logic lab=VSS}

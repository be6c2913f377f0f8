v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 70 -80 70 80 {}
L 4 70 80 -70 80 {}
L 4 -70 80 -70 -80 {}
L 7 -90 -50 -70 -50 {}
T {VDD} -65 -56 0 0 0.15 0.15 {}
L 7 -90 -30 -70 -30 {}
T {VSS} -65 -36 0 0 0.15 0.15 {}
L 7 -90 -10 -70 -10 {}
T {iref} -65 -16 0 0 0.15 0.15 {}
L 7 90 -50 70 -50 {}
T {vcp} 65 -56 0 1 0.15 0.15 {}
L 7 90 -30 70 -30 {}
T {vbias} 65 -36 0 1 0.15 0.15 {}
L 7 90 -10 70 -10 {}
T {ib_cmfb} 65 -16 0 1 0.15 0.15 {}
L 7 90 10 70 10 {}
T {ibn_cmp_hi} 65 4 0 1 0.15 0.15 {}
L 7 90 30 70 30 {}
T {ibn_cmp_lo} 65 24 0 1 0.15 0.15 {}
L 7 90 50 70 50 {}
T {ibn_phase} 65 44 0 1 0.15 0.15 {}
T {@symname} -50 -100 0 0 0.2 0.2 {}
T {@name} -50 85 0 0 0.2 0.2 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=VDD dir=inout}
B 5 -92.5 -32.5 -87.5 -27.5 {name=VSS dir=inout}
B 5 -92.5 -12.5 -87.5 -7.5 {name=iref dir=inout}
B 5 87.5 -52.5 92.5 -47.5 {name=vcp dir=out}
B 5 87.5 -32.5 92.5 -27.5 {name=vbias dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=ib_cmfb dir=out}
B 5 87.5 7.5 92.5 12.5 {name=ibn_cmp_hi dir=out}
B 5 87.5 27.5 92.5 32.5 {name=ibn_cmp_lo dir=out}
B 5 87.5 47.5 92.5 52.5 {name=ibn_phase dir=out}

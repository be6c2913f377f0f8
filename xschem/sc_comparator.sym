v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -160 70 -160 {}
L 4 70 -160 70 160 {}
L 4 70 160 -70 160 {}
L 4 -70 160 -70 -160 {}
L 7 -90 -130 -70 -130 {}
T {VDD} -65 -136 0 0 0.15 0.15 {}
L 7 -90 -110 -70 -110 {}
T {VSS} -65 -116 0 0 0.15 0.15 {}
L 7 -90 -90 -70 -90 {}
T {inp} -65 -96 0 0 0.15 0.15 {}
L 7 -90 -70 -70 -70 {}
T {inn} -65 -76 0 0 0.15 0.15 {}
L 7 -90 -50 -70 -50 {}
T {VREF} -65 -56 0 0 0.15 0.15 {}
L 7 -90 -30 -70 -30 {}
T {vbias} -65 -36 0 0 0.15 0.15 {}
L 7 -90 -10 -70 -10 {}
T {ibn} -65 -16 0 0 0.15 0.15 {}
L 7 -90 10 -70 10 {}
T {en} -65 4 0 0 0.15 0.15 {}
L 7 -90 30 -70 30 {}
T {s1a} -65 24 0 0 0.15 0.15 {}
L 7 -90 50 -70 50 {}
T {s1b} -65 44 0 0 0.15 0.15 {}
L 7 -90 70 -70 70 {}
T {s1c} -65 64 0 0 0.15 0.15 {}
L 7 -90 90 -70 90 {}
T {s2} -65 84 0 0 0.15 0.15 {}
L 7 -90 110 -70 110 {}
T {s2_b} -65 104 0 0 0.15 0.15 {}
L 7 -90 130 -70 130 {}
T {share} -65 124 0 0 0.15 0.15 {}
L 7 90 -130 70 -130 {}
T {out} 65 -136 0 1 0.15 0.15 {}
T {@symname} -50 -180 0 0 0.2 0.2 {}
T {@name} -50 165 0 0 0.2 0.2 {}
B 5 -92.5 -132.5 -87.5 -127.5 {name=VDD dir=inout}
B 5 -92.5 -112.5 -87.5 -107.5 {name=VSS dir=inout}
B 5 -92.5 -92.5 -87.5 -87.5 {name=inp dir=in}
B 5 -92.5 -72.5 -87.5 -67.5 {name=inn dir=in}
B 5 -92.5 -52.5 -87.5 -47.5 {name=VREF dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=vbias dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=ibn dir=inout}
B 5 -92.5 7.5 -87.5 12.5 {name=en dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=s1a dir=in}
B 5 -92.5 47.5 -87.5 52.5 {name=s1b dir=in}
B 5 -92.5 67.5 -87.5 72.5 {name=s1c dir=in}
B 5 -92.5 87.5 -87.5 92.5 {name=s2 dir=in}
B 5 -92.5 107.5 -87.5 112.5 {name=s2_b dir=in}
B 5 -92.5 127.5 -87.5 132.5 {name=share dir=in}
B 5 87.5 -132.5 92.5 -127.5 {name=out dir=out}

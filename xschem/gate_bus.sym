v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 70 60 -70 60 {}
L 4 -70 60 -70 -60 {}
L 7 -90 -30 -70 -30 {}
T {VDD} -65 -36 0 0 0.15 0.15 {}
L 7 -90 -10 -70 -10 {}
T {VSS} -65 -16 0 0 0.15 0.15 {}
L 7 -90 10 -70 10 {}
T {iref} -65 4 0 0 0.15 0.15 {}
L 7 -90 30 -70 30 {}
T {vcp} -65 24 0 0 0.15 0.15 {}
L 7 90 -30 70 -30 {}
T {vbp} 65 -36 0 1 0.15 0.15 {}
L 7 90 -10 70 -10 {}
T {vcas} 65 -16 0 1 0.15 0.15 {}
T {@symname} -50 -80 0 0 0.2 0.2 {}
T {@name} -50 65 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=VDD dir=inout}
B 5 -92.5 -12.5 -87.5 -7.5 {name=VSS dir=inout}
B 5 -92.5 7.5 -87.5 12.5 {name=iref dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=vcp dir=in}
B 5 87.5 -32.5 92.5 -27.5 {name=vbp dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=vcas dir=out}

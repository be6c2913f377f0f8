v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -90 70 -90 {}
L 4 70 -90 70 90 {}
L 4 70 90 -70 90 {}
L 4 -70 90 -70 -90 {}
L 7 -90 -60 -70 -60 {}
T {VDD} -65 -66 0 0 0.15 0.15 {}
L 7 -90 -40 -70 -40 {}
T {VSS} -65 -46 0 0 0.15 0.15 {}
L 7 -90 -20 -70 -20 {}
T {CLK} -65 -26 0 0 0.15 0.15 {}
L 7 -90 0 -70 0 {}
T {ibn} -65 -6 0 0 0.15 0.15 {}
L 7 -90 20 -70 20 {}
T {en} -65 14 0 0 0.15 0.15 {}
L 7 90 -60 70 -60 {}
T {s1a} 65 -66 0 1 0.15 0.15 {}
L 7 90 -40 70 -40 {}
T {s1b} 65 -46 0 1 0.15 0.15 {}
L 7 90 -20 70 -20 {}
T {s1c} 65 -26 0 1 0.15 0.15 {}
L 7 90 0 70 0 {}
T {s2} 65 -6 0 1 0.15 0.15 {}
L 7 90 20 70 20 {}
T {s2_b} 65 14 0 1 0.15 0.15 {}
L 7 90 40 70 40 {}
T {share} 65 34 0 1 0.15 0.15 {}
L 7 90 60 70 60 {}
T {smp} 65 54 0 1 0.15 0.15 {}
T {@symname} -50 -110 0 0 0.2 0.2 {}
T {@name} -50 95 0 0 0.2 0.2 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=VDD dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VSS dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=CLK dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=ibn dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=en dir=in}
B 5 87.5 -62.5 92.5 -57.5 {name=s1a dir=out}
B 5 87.5 -42.5 92.5 -37.5 {name=s1b dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=s1c dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=s2 dir=out}
B 5 87.5 17.5 92.5 22.5 {name=s2_b dir=out}
B 5 87.5 37.5 92.5 42.5 {name=share dir=out}
B 5 87.5 57.5 92.5 62.5 {name=smp dir=out}

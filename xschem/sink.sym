v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 7 -90 -40 -70 -40 {}
T {OUTP} -65 -46 0 0 0.15 0.15 {}
L 7 90 -40 70 -40 {}
T {OUTN} 65 -46 0 1 0.15 0.15 {}
L 7 -90 -20 -70 -20 {}
T {vsnk} -65 -26 0 0 0.15 0.15 {}
L 7 -90 0 -70 0 {}
T {vg} -65 -6 0 0 0.15 0.15 {}
L 7 -90 20 -70 20 {}
T {VSS} -65 14 0 0 0.15 0.15 {}
T {@symname} -50 -70 0 0 0.2 0.2 {}
T {@name} -50 55 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=OUTP dir=inout}
B 5 87.5 -42.5 92.5 -37.5 {name=OUTN dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vsnk dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=vg dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=VSS dir=inout}

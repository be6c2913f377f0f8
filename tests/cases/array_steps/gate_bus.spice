* Stand-in for the gate bus in the array_steps bench tests, with the inner nodes the bench's
* starting guesses name.
.subckt gate_bus VDD VSS iref vcp vbp vcas
rvbp vbp VSS 10k
rm1 m1 VSS 10k
rx x VSS 10k
rvcn vcn VSS 10k
rnd nd VSS 10k
rns ns VSS 10k
rvcas vcas VSS 10k
.ends gate_bus

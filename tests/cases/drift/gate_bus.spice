* Stand-in for the gate bus in the drift bench tests.
.subckt gate_bus VDD VSS iref vcp vbp vcas
rvbp vbp VSS 10k
rvcas vcas VSS 10k
.ends gate_bus

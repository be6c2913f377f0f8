* Stand-in for the predriver in the drift bench tests: every gate held by a resistor.
.subckt predriver VDD VSS DATA hold gate_pp gate_pn gate_np gate_nn
rpp gate_pp VSS 10k
rpn gate_pn VSS 10k
rnp gate_np VSS 10k
rnn gate_nn VSS 10k
.ends predriver

* Stand-in for the bridge in the drift bench tests, held with OUTP high.
.subckt hbridge vsrc vsnk OUTP OUTN gate_pp gate_pn gate_np gate_nn VSS
vhigh vsrc OUTP 0
vlow OUTN vsnk 0
.ends hbridge

* Stand-in for the main source in the drift bench tests: an ideal 8 mA from VDD into vsrc.
.subckt main_source VDD VSS vbp vcas vsrc
bmain VDD vsrc i = 8m
.ends main_source

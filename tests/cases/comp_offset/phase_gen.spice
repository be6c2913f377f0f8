* Stand-in for phase_gen in the comp_offset measurement test: smp 250 ns into each low half of CLK
.subckt phase_gen VDD VSS CLK ibn en s1a s1b s1c s2 s2_b share smp
vsmp smp_source VSS pulse(0 {stub_smp_level} 750n 1n 1n 50n 1u)
rsmp smp_source smp 100
rclk CLK VSS 1meg
.ends phase_gen

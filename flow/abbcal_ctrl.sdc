# abbcal_ctrl at 1 MHz, in ns
set outputs [get_ports {code[*] hold done fail}]

# Clocks
create_clock -name CLK -period 1000 [get_ports clk]

# smp rises 150 to 400 ns after the CLK fall. We take the late end, 100 ns before the CLK rise,
# because the sampled comparator bits then have the least time to reach the step logic. Every
# other path to or from smp keeps hundreds of ns at either end.
create_clock -name smp -period 1000 -waveform {900 1000} [get_ports smp]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparators, resolved 100 ns before smp and steady until the next CLK rise
set_input_delay -clock smp -max 900 [get_ports {cmp_hi cmp_lo}]
set_input_delay -clock smp -min 100 [get_ports {cmp_hi cmp_lo}]

# code_init is static during a calibration. rst_n is asynchronous, and is timed as if released
# with a CLK rise so that its recovery and removal checks stay in.
set_input_delay -clock CLK 0 [get_ports {code_init[*] rst_n wake}]

# The outputs must be in place 400 ns after the CLK rise, when the driver must have settled
set_output_delay -clock CLK -max 600 $outputs
set_output_delay -clock CLK -min 0 $outputs

# wake is asynchronous and meets only the first flop of its synchroniser
set_false_path -from [get_ports wake] -to [get_pins {wake_sync\[0\]$_DFF_PN0_/D}]

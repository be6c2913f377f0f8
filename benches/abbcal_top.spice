* Leaf cells, kit standard cells and the top level, for the benches that hold the whole IP
.include ../build/xschem/ref_mirror.spice
.include ../build/xschem/gate_bus.spice
.include ../build/xschem/main_source.spice
.include ../build/xschem/trim_array.spice
.include ../build/xschem/sense_res.spice
.include ../build/xschem/cmfb_amp.spice
.include ../build/xschem/sink.spice
.include ../build/xschem/predriver.spice
.include ../build/xschem/hbridge.spice
.include ../build/xschem/sc_comparator.spice
.include ../build/xschem/phase_gen.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/abbcal_analog.spice

* Stand-in for the common-mode amplifier in the drift bench tests.
.subckt cmfb_amp VDD VSS vmid VCM ib vg
rvg vg VSS 10k
.ends cmfb_amp

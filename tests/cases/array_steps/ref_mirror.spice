* Stand-in for the reference mirror in the array_steps bench tests: every port held by a resistor.
.subckt ref_mirror VDD VSS iref vcp vbias ib_cmfb ibn_cmp_hi ibn_cmp_lo ibn_phase
riref iref VSS 10k
rvcp vcp VSS 10k
rvbias vbias VSS 10k
.ends ref_mirror

* Stand-in for the reference mirror in the drift bench tests: every port held by a resistor.
.subckt ref_mirror VDD VSS iref vcp vbias ib_cmfb ibn_cmp_hi ibn_cmp_lo ibn_phase
riref VDD iref 1k
rvcp vcp VSS 10k
rvbias vbias VSS 10k
rcmfb ib_cmfb VSS 10k
.ends ref_mirror

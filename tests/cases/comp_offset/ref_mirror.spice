* Stand-in for ref_mirror in the comp_offset measurement test: fixed bias levels, no devices
.subckt ref_mirror VDD VSS vbp vcp vbias ib_cmfb ibn_cmp_hi ibn_cmp_lo ibn_phase
rvbp VDD vbp 8k
rtop VDD vbias 35k
rbottom vbias VSS 10k
rcmfb VDD ib_cmfb 100k
rvcp vcp VSS 100k
rhi VDD ibn_cmp_hi 100k
rlo VDD ibn_cmp_lo 100k
rphase VDD ibn_phase 100k
.ends ref_mirror

* Stand-in for sc_comparator in the comp_offset measurement test: an ideal comparator whose
* threshold is VREF plus a known offset, stub_offset_upper above 0.5 V and stub_offset_lower below
.subckt sc_comparator VDD VSS inp inn VREF vbias ibn en s1a s1b s1c s2 s2_b share out
bout out VSS v = v(VDD) * (0.5 + 0.5 * tanh(1e5 * (v(inp) - v(inn) - v(VREF)
+ - (v(VREF) > 0.5 ? stub_offset_upper : stub_offset_lower))))
rload ibn VSS 1meg
.ends sc_comparator

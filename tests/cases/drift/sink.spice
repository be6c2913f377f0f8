* Stand-in for the sink in the drift bench tests: OUTN tied to VSS through vsnk.
.subckt sink OUTP OUTN vsnk vg VSS
vsink vsnk VSS 0
.ends sink

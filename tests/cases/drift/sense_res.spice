* Stand-in for the sense pair in the drift bench tests; it draws nothing from the load.
.subckt sense_res OUTP OUTN vmid VSS
rvmid vmid VSS 10k
.ends sense_res

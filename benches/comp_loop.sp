comp_loop: loop gain of the comparator in phase I
.include ../build/xschem/ref_mirror.spice
.include ../build/xschem/sc_comparator.spice

.param vdd=1.8
.param iref=100u

VDD vdd 0 {vdd}

* reference current
IREF vbp 0 dc {iref} pwl(0 0 100n {iref})
RIREF vbp 0 1Meg
CIREF vbp 0 10p
Xbias vdd 0 vbp vcp vbias ib_cmfb ibn_upper ibn_lower ibn_phase ref_mirror
Rcmfb ib_cmfb 0 100k

* phase I held by static levels
VHIGH high_src 0 {vdd}
RS1 high_src s1 1k
RS2B high_src s2_b 1k
REN high_src en 1k
RS2 s2 0 1k

* window edge and driver outputs
VVRP vrefp_src 0 503m
RVRP vrefp_src vrefp 1k
CVRP vrefp 0 100p
VOUTP outp_src 0 1.0
ROUTP outp_src outp 25
COUTP outp 0 2p
VOUTN outn_src 0 0.5
ROUTN outn_src outn 25
COUTN outn 0 2p

* The test signal enters at V6 through S1b and the loop stays closed, so the
* operating point is undisturbed. V5/(V6 - V5) is then the loop gain of the
* buffer, less a common-mode term that is negligible at its unity-gain frequency.
VTEST vbias vbias_test dc 0 ac 1
Xc vdd 0 outp outn vrefp vbias_test ibn_upper en s1 s1 s1 s2 s2_b s2 out sc_comparator
CL out 0 5f

.control
ac dec 50 10 1g
let v5 = v(xc.v5)
let v6 = v(xc.v6)
set wr_singlescale
set wr_vecnames
wrdata comp_loop_nodes.txt v5 v6
.endc
.end

* comparator_kick: what one decision leaves on v2 while the second integrator holds it in p1

.include @HEADER@
.include @NETLIST@

* SUPPLY, REFERENCES, BIAS
Vdd vdd 0 {vdd}
Vcm_src ncm 0 {vdd / 2}
Rcm ncm vcm 50
Vrefp_src nrefp 0 {vdd / 2 + 0.5}
Rrefp nrefp vrefp 50
Vrefn_src nrefn 0 {vdd / 2 - 0.5}
Rrefn nrefn vrefn 50
Xbias ib1 ib2 vdd 0 ibias
XMload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PHASE LEVELS, P1
Vp1 p1 0 {vdd}
Vp1d p1d 0 {vdd}
Vp2 p2 0 0
Vp2d p2d 0 0
Vbit bit 0 0
Vbitb bitb 0 {vdd}
Vrstb rstb 0 {vdd}

* SECOND INTEGRATOR HOLDING V2
* The switch sets the operating point with v2 at vg + vshift and opens before the strobe, so that Ci2 and ota2
* then hold v2 as they do in p1. A large inductor in its place stepped vg by a millivolt in the middle of the run.
Xsc2 vcm vcm vrefp vrefn vg v2 p1 p1d p2 p2d bit bitb rstb vdd 0 sc_int2
Xota2 vcm vg v2 ib2 vdd 0 ota2
Vhold hold 0 pwl(0 1 5n 1 6n 0)
Shold v2 nshift hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0 ron=1 roff=1e15
Vshift nshift vg dc @SHIFT@

* COMPARATOR
Vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 487.3n 976.6n)
Rclk clk_src clk 50
Xcomp v2 vcm clk q qb vdd 0 comparator
Cq q 0 100f
Cqb qb 0 100f

* Start from the other decision, so that the latch flips in the strobe.
.nodeset v(xcomp.lq)=@LQ@ v(xcomp.lqb)=@LQB@

.control
set num_threads=1
set numdgt=12
save v2 q vdd
tran 0.05n 506n 0 0.05n

* LEFT AT THE END OF THE STROBE
* The strobe's falling edge starts at 508.3 ns. A measure keeps seven digits, so v2 is resolved to 0.1 uV.
let v2_before = 1e9
let v2_end = 1e9
let v2_low = 1e9
let v2_high = 1e9
let q_end = 1e9
meas tran v2_before find v(v2) at=19n
meas tran v2_end find v(v2) at=505n
meas tran v2_low min v(v2) from=20n to=60n
meas tran v2_high max v(v2) from=20n to=60n
meas tran q_end find v(q) at=505n
let vdd_now = v(vdd)[0]
print v2_before v2_end v2_low v2_high q_end vdd_now
.endc
.end

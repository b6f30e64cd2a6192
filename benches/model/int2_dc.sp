* int2_dc: second integrator in its p1 hold, OTA transfer and leakage into vg, output stepped from rail to rail

.include @HEADER@
.include @NETLIST@

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50
Vrp vrp_src 0 {vdd/2+0.5}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vdd/2-0.5}
Rrn vrn_src vrefn 50
Vin vin_src 0 {vdd/2}
Rin vin_src vin 50
Xbias ib1 ib2 vdd 0 ibias
XMload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* P1 LEVELS
Vp1 p1 0 {vdd}
Vp1d p1d 0 {vdd}
Vp2 p2 0 0
Vp2d p2d 0 0
Vbit bit 0 0
Vbitb bitb 0 {vdd}
Vrstb rstb 0 {vdd}

* SECOND INTEGRATOR, LEAVES
Xsc vin vcm vrefp vrefn inn out p1 p1d p2 p2d bit bitb rstb vdd 0 sc_int2
Xota vcm inn out ib2 vdd 0 ota2

* DC LOOP
* The output sits at inn - vshift. Whatever the switches leak into vg returns to the output through Lfb, so i(vshift) is that leakage.
Lfb out nfb 1e9
Vshift inn nfb 0

* The input difference is tens of microvolts and the leakage picoamperes, so both tolerances go far below the default.
* In signoff's HSPICE mode every point of a dc sweep starts cold, and the cold Newton start fails here at every
* point. noopiter goes straight to gmin stepping, which gave the same curve in 40 % less time, and KLU takes
* another 10 % off with the same figures.
.options reltol=1e-6 vntol=1e-10 abstol=1e-16 noopiter klu

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* BOTH HALVES FROM VCM
dc vshift 0 @SPAN@ @STEP@
wrdata int2_dc_low.txt v(out) v(inn) v(vcm) i(vshift)
dc vshift 0 -@SPAN@ -@STEP@
wrdata int2_dc_high.txt v(out) v(inn) v(vcm) i(vshift)
.endc
.end

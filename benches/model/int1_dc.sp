* int1_dc: first integrator in its p1 hold, OTA transfer and leakage into vg, output stepped from rail to rail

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
XMload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* P1 LEVELS
Vp1 p1 0 {vdd}
Vp1d p1d 0 {vdd}
Vp2 p2 0 0
Vp2d p2d 0 0
Vbit bit 0 0
Vrstb rstb 0 {vdd}
Vlow low 0 0

* FIRST INTEGRATOR, LEAVES
Xdec p1d p2d bit rstb low low low en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst dbit dbitb vdd 0 decode1
Xsc vin vcm vrefp vrefn inn out p1 p2 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst vdd 0 sc_int1
Xota vcm inn out ib1 vdd 0 vdd 0 ota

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
wrdata int1_dc_low.txt v(out) v(inn) v(vcm) i(vshift)
dc vshift 0 -@SPAN@ -@STEP@
wrdata int1_dc_high.txt v(out) v(inn) v(vcm) i(vshift)
.endc
.end

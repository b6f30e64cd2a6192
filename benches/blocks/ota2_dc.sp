* ota2_dc: second OTA DC transfer with the load of integrator 2, output stepped from rail to rail

.include @HEADER@
.include @NETLIST@

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50
Xbias ib1 ib2 vdd 0 ibias
XMload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DUT
Xdut vcm inn out ib2 vdd 0 ota2

* DC LOOP
* The output sits at inn - vshift, so every 5 mV of vshift moves it by 5 mV while the OTA follows.
Lfb out nfb 1e9
Vshift inn nfb 0

* LOAD OF INTEGRATOR 2
XCi1 out nvg sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCi2 out nvg sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCs1 nvg 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Rvg nvg 0 1e9

* The input difference is tens of microvolts, so the node tolerance goes far below the default.
.options reltol=1e-6 vntol=1e-10

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* BOTH HALVES FROM VCM
* Each sweep starts at the middle and runs 100 mV past the rail. Under signoff's ngbehavior=hsa every point
* restarts with gmin stepping, so a sweep takes about 20 s against 1 s without it.
dc vshift 0 @SPAN@ @STEP@
wrdata ota2_dc_low.txt v(out) v(inn) v(vcm)
dc vshift 0 -@SPAN@ -@STEP@
wrdata ota2_dc_high.txt v(out) v(inn) v(vcm)
.endc
.end

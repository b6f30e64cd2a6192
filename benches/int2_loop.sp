* int2_loop: second-integrator loop gain in p1 and p2, broken at the OTA output

.control
set swing = 0.51
.endc
.include $ROOT/benches/loop_gain.inc
Vbitb bitb 0 {vdd}

* SECOND INTEGRATOR, BROKEN AT THE OTA OUTPUT
* The first integrator's output is a low-impedance node at VCM here.
Xsc2 vcm vcm vrefp vrefn vg2 b p1 p1d p2 p2d bit bitb rstb vdd 0 sc_int2
Xota2 vcm vg2 a ib2 vdd 0 ota2
Vinj a b dc 0 ac 1
Iinj 0 b dc 0 ac 0
* The inductor sets the DC point only, far below the loop's frequencies, and vshift moves the output to each swing point.
Lbias2 b nshift 1e9
Vshift nshift vg2 dc 0
XMload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COMPARATOR AS THE LOAD
Xcomp b vcm p1 q qb vdd 0 comparator
.end

* int1_loop: first-integrator loop gain in p1 and p2, broken at the OTA output

.control
set swing = 0.68
.endc
.include $ROOT/benches/loop_gain.inc
Vlow low 0 0

* FIRST INTEGRATOR, BROKEN AT THE OTA OUTPUT
Xdec1 p1d p2d bit rstb low low low en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst dbit dbitb vdd 0 decode1
Xsc1 vcm vcm vrefp vrefn vg1 b p1 p2 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst vdd 0 sc_int1
Xota1 vcm vg1 a ib1 vdd 0 vdd 0 ota
Vinj a b dc 0 ac 1
Iinj 0 b dc 0 ac 0
* The inductor sets the DC point only, far below the loop's frequencies, and vshift moves the output to each swing point.
Lbias1 b nshift 1e9
Vshift nshift vg1 dc 0

* SECOND INTEGRATOR AS THE LOAD
Xsc2 b vcm vrefp vrefn vg2 v2 p1 p1d p2 p2d dbit dbitb rstb vdd 0 sc_int2
Xota2 vcm vg2 v2 ib2 vdd 0 ota2
Lbias2 v2 vg2 1e9
.end

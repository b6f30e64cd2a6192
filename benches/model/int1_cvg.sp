* int1_cvg: capacitance of the first integrator's virtual ground other than Ci1 and Cs1, in its p1 hold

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
Xsc vin vcm vrefp vrefn vg out p1 p2 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst vdd 0 sc_int1
Xota vcm vg out ib1 vdd 0 vdd 0 ota

* DC LOOP AND DRIVE
* Lfb holds the operating point. At the test frequencies both vg and out follow nac through 1 F, so Ci1 carries
* no current and vsense sees only the rest of vg's capacitance: the pair's input, the switches and the wiring.
Lfb out vg 1e9
Vac nac 0 dc 0 ac 1
Cdrive_vg nac nsense 1
Vsense nsense vg 0
Cdrive_out nac out 1

.control
set num_threads=1
ac lin 3 0.5meg 1.5meg
let cvg = imag(i(vsense)) / (2 * pi * frequency)
let cvg_ff = 1e15 * real(cvg[1])
let cvg_low_ff = 1e15 * real(cvg[0])
let cvg_high_ff = 1e15 * real(cvg[2])
print cvg_ff cvg_low_ff cvg_high_ff
.endc
.end

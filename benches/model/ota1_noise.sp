* ota1_noise: first OTA input noise density, and the noise bandwidths of integrator 1 in p1 and p2

.include @HEADER@
.include @NETLIST@

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50

* BIAS
Xbias ib1 ib2 vdd 0 ibias
XMload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DUT, OUTPUT AT VCM
* Every OTA here rests in chop state ch1, so the density is that of one state and still holds the pair's flicker.
Xdut vcm inn out ib1 vdd 0 vdd 0 ota
Lfb out inn 1e9
Cac inn nac 1
Vac nac 0 dc 0 ac 1

* LOAD OF INTEGRATOR 1
XCs2 out vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCi1 out nvg sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XCs1 nvg 0 sky130_fd_pr__cap_mim_m3_1 w=31.45 l=31.45
Rvg nvg 0 1e9

* CLOSED LOOPS OF BOTH PHASES
* Two copies of integrator 1 with their own bias, held in p1 and in p2 with their own switches. The -3 dB bandwidth from the OTA's
* input to its output is the noise bandwidth that the sample at the end of that phase folds into the band.
Vp1 p1 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
Vin vin_src 0 {vdd/2}
Rin vin_src vin 50
Vrp vrp_src 0 {vdd/2+0.5}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vdd/2-0.5}
Rrn vrn_src vrefn 50
Vinp np 0 {vdd/2} ac 1
Rinp np inp 50

* p1: Cs1 away from vg, Cs2 of integrator 2 sampling out
Xdec1 p1 low low high low low low en_in1 enb_in1 en_cm123_1 enb_cm123_1 en_cm4_1 enb_cm4_1 en_rp123_1 enb_rp123_1 en_rn123_1 enb_rn123_1 en_rp4_1 enb_rp4_1 en_rn4_1 enb_rn4_1 rst1 dbit1 dbitb1 vdd 0 decode1
Xsc1 vin vcm vrefp vrefn vg1 out1 p1 low en_in1 enb_in1 en_cm123_1 enb_cm123_1 en_cm4_1 enb_cm4_1 en_rp123_1 enb_rp123_1 en_rn123_1 enb_rn123_1 en_rp4_1 enb_rp4_1 en_rn4_1 enb_rn4_1 rst1 vdd 0 sc_int1
Xbias1 ibp1 ib2p1 vdd 0 ibias
XMload1 ib2p1 ib2p1 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xota1 inp vg1 out1 ibp1 vdd 0 vdd 0 ota
Lfb1 out1 vg1 1e9
XCs2p1 out1 vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* p2: Cs1 on vg with its bottom plates at VREFN
Xdec2 low high low high low low low en_in2 enb_in2 en_cm123_2 enb_cm123_2 en_cm4_2 enb_cm4_2 en_rp123_2 enb_rp123_2 en_rn123_2 enb_rn123_2 en_rp4_2 enb_rp4_2 en_rn4_2 enb_rn4_2 rst2 dbit2 dbitb2 vdd 0 decode1
Xsc2 vin vcm vrefp vrefn vg2 out2 low high en_in2 enb_in2 en_cm123_2 enb_cm123_2 en_cm4_2 enb_cm4_2 en_rp123_2 enb_rp123_2 en_rn123_2 enb_rn123_2 en_rp4_2 enb_rp4_2 en_rn4_2 enb_rn4_2 rst2 vdd 0 sc_int1
Xbias2 ibp2 ib2p2 vdd 0 ibias
XMload2p2 ib2p2 ib2p2 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xota2 inp vg2 out2 ibp2 vdd 0 vdd 0 ota
Lfb2 out2 vg2 1e9

.control
set num_threads=1
set numdgt=12
set wr_vecnames
set wr_singlescale

* CLOSED-LOOP BANDWIDTHS
ac dec 20 1 1e9
let closed_p1 = vdb(out1) - vdb(inp)
let closed_p2 = vdb(out2) - vdb(inp)
let closed_p1_mid_db = -1e3
let closed_p2_mid_db = -1e3
let closed_bw_p1_hz = -1
let closed_bw_p2_hz = -1
meas ac closed_p1_mid_db find closed_p1 at=1e3
meas ac closed_p2_mid_db find closed_p2 at=1e3
let closed_p1_3db = closed_p1_mid_db - 3
let closed_p2_3db = closed_p2_mid_db - 3
meas ac closed_bw_p1_hz when closed_p1=closed_p1_3db cross=last
meas ac closed_bw_p2_hz when closed_p2=closed_p2_3db cross=last
print closed_p1_mid_db closed_p2_mid_db closed_bw_p1_hz closed_bw_p2_hz

* DENSITY
* The default solver is kept here, because KLU breaks the noise analysis.
noise v(out) vac dec 20 1 10meg
setplot previous
wrdata ota1_noise.txt inoise_spectrum

* WHITE LEVEL
* The rms average over 100 kHz to 1 MHz, a decade above the flicker corner, as in ota_ac.
noise v(out) vac lin 91 100k 1meg
setplot previous
let white_nv = 1e9 * sqrt(mean(inoise_spectrum^2))
print white_nv
.endc
.end

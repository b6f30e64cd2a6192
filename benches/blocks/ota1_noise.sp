* ota1_noise: first OTA input noise density, and the bandwidth of integrator 1's p2 loop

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
Xdut vcm inn out ib1 vdd 0 ota
Lfb out inn 1e9
Cac inn nac 1
Vac nac 0 dc 0 ac 1

* LOAD OF INTEGRATOR 1
XCs2 out vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCi1 out nvg sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
XCs1 nvg 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Rvg nvg 0 1e9

* P2 CLOSED LOOP
* A second copy with its own bias sits in integrator 1's p2 network (Ci1 from out to vg, Cs1 from vg to a quiet plate).
* Its -3 dB bandwidth is the noise bandwidth that folds the white noise into the band. The switches are left out.
Vcmp2 ncmp2 0 {vdd/2} ac 1
Rcmp2 ncmp2 inp2 50
Xbias2 ibn2 ib2b vdd 0 ibias
XMload2b ib2b ib2b 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xp2 inp2 vg2 out2 ibn2 vdd 0 ota
Lp2 out2 vg2 1e9
XCi1p2 out2 vg2 sky130_fd_pr__cap_mim_m3_1 w=31.4 l=31.4
XCs1p2 vg2 plate2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Vplate2 nplate2 0 {vdd/2}
Rplate2 nplate2 plate2 50

.control
set num_threads=1
set numdgt=12
set wr_vecnames
set wr_singlescale

* CLOSED-LOOP BANDWIDTH
ac dec 20 0.01 1e9
let closed = vdb(out2) - vdb(inp2)
let closed_mid_db = -1e3
let closed_bw_hz = -1
meas ac closed_mid_db find closed at=1e3
let closed_3db = closed_mid_db - 3
meas ac closed_bw_hz when closed=closed_3db cross=last
print closed_mid_db closed_bw_hz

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

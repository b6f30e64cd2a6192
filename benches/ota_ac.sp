* ota_ac: first-integrator OTA open loop with its load

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50

* BIAS
Xbias ib1 ib2 vdd 0 ibias
Vsense ib1 ibn 0
XMload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DUT
Xdut vcm inn out ibn vdd 0 vdd 0 ota

* DC LOOP
* The inductor closes the loop at DC only, and vshift moves the output bias for the swing points.
Lfb out nfb 1e9
Vshift inn nfb 0
Cac inn nac 1
Vac nac 0 dc 0 ac 1

* LOAD OF INTEGRATOR 1
XCs2 out vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCi1 out nvg sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XCs1 nvg 0 sky130_fd_pr__cap_mim_m3_1 w=31.45 l=31.45
Rvg nvg 0 1e9

* P2 CLOSED LOOP
* A second copy with its own bias sits in integrator 1's p2 network (Ci1 from out to vg, Cs1 from vg to a quiet plate).
* Its -3 dB bandwidth is the noise bandwidth that folds the white noise into the band. The switches are left out.
Vcmp2 ncmp2 0 {vdd/2} ac 1
Rcmp2 ncmp2 inp2 50
Xbias2 ibn2 ib2b vdd 0 ibias
XMload2b ib2b ib2b 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xp2 inp2 vg2 out2 ibn2 vdd 0 vdd 0 ota
Lp2 out2 vg2 1e9
XCi1p2 out2 vg2 sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5
XCs1p2 vg2 plate2 sky130_fd_pr__cap_mim_m3_1 w=31.45 l=31.45
Vplate2 nplate2 0 {vdd/2}
Rplate2 nplate2 plate2 50

.control
op
let vds_pair_mv = 1000 * (v(xdut.d2) - v(xdut.tail))
let vds_mirror_mv = 1000 * (v(vdd) - v(xdut.d2))
let offset_mv = 1000 * (v(inn) - v(vcm))
let ibias_ua = 1e6 * i(vsense)
print vds_pair_mv vds_mirror_mv offset_mv ibias_ua

ac dec 20 0.01 1e9
let gain = vdb(out) - vdb(inn)
meas ac dc_gain_db find gain at=0.1
meas ac ugf_hz when gain=0
let phase_deg = 180 / pi * (cph(v(out)) - cph(v(inn)))
set wr_singlescale
wrdata ota_open_loop.txt gain phase_deg
let closed = vdb(out2) - vdb(inp2)
let closed_mid_db = -1e3
let closed_bw_hz = -1
meas ac closed_mid_db find closed at=1e3
let closed_3db = closed_mid_db - 3
meas ac closed_bw_hz when closed=closed_3db cross=last
set closed_bw = $&closed_bw_hz

* SWING POINTS
* The output sits at inn - vshift, so a negative shift gives the high point.
alter vshift dc=-0.68
ac dec 5 0.01 10
let gain_hi = vdb(out) - vdb(inn)
meas ac gain_high_db find gain_hi at=0.1

alter vshift dc=0.68
ac dec 5 0.01 10
let gain_lo = vdb(out) - vdb(inn)
meas ac gain_low_db find gain_lo at=0.1

* IN-BAND NOISE
* The default solver is kept here, because KLU breaks the noise analysis.
alter vshift dc=0
noise v(out) vac dec 20 15.6 2k
* The integrated noise plot holds rms volts.
let noise_in_uv = 1e6 * inoise_total
print noise_in_uv

* WHITE NOISE, FOLDED
* The density is the rms average over 100 kHz to 1 MHz, a decade above the flicker corner.
noise v(out) vac lin 91 100k 1meg
setplot previous
let white_nv = 1e9 * sqrt(mean(inoise_spectrum^2))
let folded_uv = 1e6 * sqrt(pi / 2 * $closed_bw * (white_nv * 1e-9)^2 / 256)
let closed_bw_mhz = $closed_bw / 1e6
print white_nv closed_bw_mhz folded_uv
.endc
.end

* input_track: sc_int1 input transmission gate tracking a 0.75 V to 1.1 V step in p1

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50
Vrp vrp_src 0 {vdd/2+0.5}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vdd/2-0.5}
Rrn vrn_src vrefn 50

* INPUT STEP
Vin vin_src 0 PWL(0 0.75 10n 0.75 11n 1.1)
Rin vin_src vin 50

* PHASE 1 HELD
* p1 and p1d stay high so that the top plates sit on vcm and both bottom nodes follow vin.
Vp1 p1 0 {vdd}
Vp1d p1d 0 {vdd}
Vp2 p2 0 0
Vp2d p2d 0 0

* BIT, RESET AND TEST MODE
Vbit bit 0 0
Vrstb rstb 0 0
Vtms tm_short 0 0
Vtmc tm_cal 0 0
Vtmp tm_pol 0 0

* DUT
* The reset switch stays closed and gives out its DC path.
Xdec p1d p2d bit rstb tm_short tm_cal tm_pol en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst dbit dbitb vdd 0 decode1
Xdut vin vcm vrefp vrefn vcm out p1 p2 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst vdd 0 sc_int1

.control
save v(xdut.b123) v(xdut.top) v(vcm)
tran 0.05n 490n 0 0.1n

* impossible values stand until each measure has run
let t_track = 1
let sampled_end = 1

* The sampled voltage is taken across the capacitor because the top plate is pulled
* along by the step and returns through the p1 switch.
let sampled = v(xdut.b123) - v(xdut.top)
meas tran sampled_start find sampled at=9n
meas tran sampled_end find sampled at=488n
meas tran vcm_end find v(vcm) at=488n

* tau: from mid input edge until the sampled voltage is within 1/e of the step
let level = sampled_start + (1 - exp(-1)) * (1.1 - vcm_end - sampled_start)
meas tran t_track when sampled=$&level cross=1 from=10n
let track_tau_ns = 1e9 * (t_track - 10.5n)
print track_tau_ns

* error at the end of a p1 that starts with the step
let track_error_uv = 1e6 * abs(1.1 - vcm_end - sampled_end)
print track_error_uv
.endc
.end

* decode_step: one clock of sc_int1 in each input and test-mode case

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50
Vrp vrp_src 0 {vdd/2+0.5}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vdd/2-0.5}
Rrn vrn_src vrefn 50
Vin vin_src 0 {vdd/2+0.2}
Rin vin_src vin 50

* CLOCK PHASES
Vp1 p1 0 pulse(0 {vdd} 0 1n 1n 479n 976.6n)
Vp1d p1d 0 pulse(0 {vdd} 0 1n 1n 483n 976.6n)
Vp2 p2 0 pulse(0 {vdd} 488n 1n 1n 478n 976.6n)
Vp2d p2d 0 pulse(0 {vdd} 488n 1n 1n 482n 976.6n)

* CASES, ONE A CLOCK
* Expected steps of out in mV, from Cs1/Ci1 = 0.5, VIN - VCM = 0.2 V and Vref = 0.5 V:
* normal +350 -150, shorted -250 +250, gain code +3/4 then -3/4 Vref: -62.5 -437.5 +437.5 +62.5
Vshort tm_short 0 pwl(0 0 1950.2n 0 1951.2n {vdd} 3903.4n {vdd} 3904.4n 0)
Vcal tm_cal 0 pwl(0 0 3903.4n 0 3904.4n {vdd})
Vpol tm_pol 0 pwl(0 0 3903.4n 0 3904.4n {vdd} 4880.0n {vdd} 4881.0n 0 5856.6n 0 5857.6n {vdd} 6833.2n {vdd} 6834.2n 0)
Vbit bit 0 pwl(0 0 973.6n 0 974.6n {vdd} 2926.8n {vdd} 2927.8n 0 3903.4n 0 3904.4n {vdd} 5856.6n {vdd} 5857.6n 0)
Vrstb rstb 0 pwl(0 0 100n 0 101n {vdd})

* DUT
Xdec p1d p2d bit rstb tm_short tm_cal tm_pol en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst dbit dbitb vdd 0 decode1
Xdut vin vcm vrefp vrefn vg out p1 p2 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst vdd 0 sc_int1

* VIRTUAL GROUND FIXTURE
Eota out vcm_src vcm_src vg 1000

.control
save v(out)
tran 1n 7812.8n
meas tran before0 find v(out) at=485.0n
meas tran after0 find v(out) at=975.0n
let error0 = abs(after0 - before0 - (350e-3))
meas tran before1 find v(out) at=1461.6n
meas tran after1 find v(out) at=1951.6n
let error1 = abs(after1 - before1 - (-150e-3))
meas tran before2 find v(out) at=2438.2n
meas tran after2 find v(out) at=2928.2n
let error2 = abs(after2 - before2 - (-250e-3))
meas tran before3 find v(out) at=3414.8n
meas tran after3 find v(out) at=3904.8n
let error3 = abs(after3 - before3 - (250e-3))
meas tran before4 find v(out) at=4391.4n
meas tran after4 find v(out) at=4881.4n
let error4 = abs(after4 - before4 - (-62.5e-3))
meas tran before5 find v(out) at=5368.0n
meas tran after5 find v(out) at=5858.0n
let error5 = abs(after5 - before5 - (-437.5e-3))
meas tran before6 find v(out) at=6344.6n
meas tran after6 find v(out) at=6834.6n
let error6 = abs(after6 - before6 - (437.5e-3))
meas tran before7 find v(out) at=7321.2n
meas tran after7 find v(out) at=7811.2n
let error7 = abs(after7 - before7 - (62.5e-3))
let worst = max(max(max(error0, error1), max(error2, error3)), max(max(error4, error5), max(error6, error7)))
* Relative to the step of one full reference, Cs1/Ci1 * Vref = 250 mV.
let step_error_pct = 100 * worst / 0.25
print step_error_pct
.endc
.end

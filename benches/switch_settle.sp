* switch_settle: first-integrator p2 transfer with the real OTA and clock phases, residual against step size

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50
Vrp vrp_src 0 {vdd/2+0.5}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vdd/2-0.5}
Rrn vrn_src vrefn 50
Vlow low 0 0

* STEP TABLE
* Output steps of -a then +a for a = 0.05, 0.15, 0.3 and 0.45 V, each pair once with a normal p2 and once with a p2 of 4 us.
* The long p2 gives the settled step, and the normal one is compared with it.
* CLOCK
Vclk clk_src 0 pwl(
+ 0 0   100.0n 0   101.0n {vdd}   588.3n {vdd}
+ 589.3n 0   1076.6n 0   1077.6n {vdd}   1564.9n {vdd}
+ 1565.9n 0   2053.2n 0   2054.2n {vdd}   2541.5n {vdd}
+ 2542.5n 0   3029.8n 0   3030.8n {vdd}   3518.1n {vdd}
+ 3519.1n 0   4006.4n 0   4007.4n {vdd}   4494.7n {vdd}
+ 4495.7n 0   4983.0n 0   4984.0n {vdd}   5471.3n {vdd}
+ 5472.3n 0   9471.3n 0   9472.3n {vdd}   9959.6n {vdd}
+ 9960.6n 0   13959.6n 0   13960.6n {vdd}   14447.9n {vdd}
+ 14448.9n 0   14936.2n 0   14937.2n {vdd}   15424.5n {vdd}
+ 15425.5n 0   15912.8n 0   15913.8n {vdd}   16401.1n {vdd}
+ 16402.1n 0   20401.1n 0   20402.1n {vdd}   20889.4n {vdd}
+ 20890.4n 0   24889.4n 0   24890.4n {vdd}   25377.7n {vdd}
+ 25378.7n 0   25866.0n 0   25867.0n {vdd}   26354.3n {vdd}
+ 26355.3n 0   26842.6n 0   26843.6n {vdd}   27330.9n {vdd}
+ 27331.9n 0   31330.9n 0   31331.9n {vdd}   31819.2n {vdd}
+ 31820.2n 0   35819.2n 0   35820.2n {vdd}   36307.5n {vdd}
+ 36308.5n 0   36795.8n 0   36796.8n {vdd}   37284.1n {vdd}
+ 37285.1n 0   37772.4n 0   37773.4n {vdd}   38260.7n {vdd}
+ 38261.7n 0   42260.7n 0   42261.7n {vdd}   42749.0n {vdd}
+ 42750.0n 0 )
Rclk clk_src clk 50

* INPUT
Vin vin_src 0 pwl(
+ 0 {vdd/2}   50.0n {vdd/2+0.00}   51.0n {vdd/2+0.00}   832.4n {vdd/2+0.00}
+ 833.4n {vdd/2+0.00}   1809.0n {vdd/2+0.00}   1810.0n {vdd/2+0.00}   2785.7n {vdd/2+0.00}
+ 2786.7n {vdd/2+0.40}   3762.3n {vdd/2+0.40}   3763.3n {vdd/2-0.40}   4738.9n {vdd/2-0.40}
+ 4739.9n {vdd/2+0.40}   9227.2n {vdd/2+0.40}   9228.2n {vdd/2-0.40}   13715.5n {vdd/2-0.40}
+ 13716.5n {vdd/2+0.20}   14692.0n {vdd/2+0.20}   14693.0n {vdd/2-0.20}   15668.6n {vdd/2-0.20}
+ 15669.6n {vdd/2+0.20}   20156.9n {vdd/2+0.20}   20157.9n {vdd/2-0.20}   24645.2n {vdd/2-0.20}
+ 24646.2n {vdd/2-0.10}   25621.8n {vdd/2-0.10}   25622.8n {vdd/2+0.10}   26598.4n {vdd/2+0.10}
+ 26599.4n {vdd/2-0.10}   31086.7n {vdd/2-0.10}   31087.7n {vdd/2+0.10}   35575.0n {vdd/2+0.10}
+ 35576.0n {vdd/2-0.40}   36551.7n {vdd/2-0.40}   36552.7n {vdd/2+0.40}   37528.3n {vdd/2+0.40}
+ 37529.3n {vdd/2-0.40}   42016.6n {vdd/2-0.40}   42017.6n {vdd/2+0.40} )
Rin vin_src vin 50

* BIT
Vbit bit_src 0 pwl(
+ 0 0   344.1n {0*vdd}   345.1n {0*vdd}   1320.8n {0*vdd}
+ 1321.8n {0*vdd}   2297.3n {0*vdd}   2298.3n {0*vdd}   3274.0n {0*vdd}
+ 3275.0n {1*vdd}   4250.6n {1*vdd}   4251.6n {0*vdd}   5227.2n {0*vdd}
+ 5228.2n {1*vdd}   9715.5n {1*vdd}   9716.5n {0*vdd}   14203.8n {0*vdd}
+ 14204.8n {1*vdd}   15180.3n {1*vdd}   15181.3n {0*vdd}   16156.9n {0*vdd}
+ 16157.9n {1*vdd}   20645.2n {1*vdd}   20646.2n {0*vdd}   25133.5n {0*vdd}
+ 25134.5n {1*vdd}   26110.1n {1*vdd}   26111.1n {0*vdd}   27086.7n {0*vdd}
+ 27087.7n {1*vdd}   31575.0n {1*vdd}   31576.0n {0*vdd}   36063.3n {0*vdd}
+ 36064.3n {1*vdd}   37040.0n {1*vdd}   37041.0n {0*vdd}   38016.6n {0*vdd}
+ 38017.6n {1*vdd}   42504.9n {1*vdd}   42505.9n {0*vdd} )
Rbit bit_src bit 1k

* RESET
Vrstb rstb_src 0 pwl(0 0 2543.5n 0 2544.5n {vdd})
Rrstb rstb_src rstb 1k

* FIRST INTEGRATOR
Xclock clk p1 p1d p2 p2d vdd 0 clockgen
Xbias ib1 ib2 vdd 0 ibias
Xdec p1d p2d bit rstb low low low en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst dbit dbitb vdd 0 decode1
Xsc1 vin vcm vrefp vrefn vg out p1 p2 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst rstb vdd 0 sc_int1
Xota1 vcm vg out ib1 vdd 0 ota

* SECOND INTEGRATOR AS THE LOAD
Xsc2 out vcm vrefp vrefn vg2 v2 p1 p1d p2 p2d dbit dbitb rstb vdd 0 sc_int2
Xota2 vcm vg2 v2 ib2 vdd 0 ota2

.control
save v(out) v(vg) v(vcm) v(xsc1.top)
tran 1n 46799.0n 0 2n

* STEPS
* Each step is out at the end of p2 less out at the end of p1, both taken 3 ns before the clock edge.
let missing = 0
let s0 = 1e9
meas tran b0 find v(out) at=3515.1n
meas tran e0 find v(out) at=4003.4n
let s0 = e0 - b0
let s1 = 1e9
meas tran b1 find v(out) at=4491.7n
meas tran e1 find v(out) at=4980.0n
let s1 = e1 - b1
let s2 = 1e9
meas tran b2 find v(out) at=5468.3n
meas tran e2 find v(out) at=9468.3n
let s2 = e2 - b2
let s3 = 1e9
meas tran b3 find v(out) at=9956.6n
meas tran e3 find v(out) at=13956.6n
let s3 = e3 - b3
let s4 = 1e9
meas tran b4 find v(out) at=14444.9n
meas tran e4 find v(out) at=14933.2n
let s4 = e4 - b4
let s5 = 1e9
meas tran b5 find v(out) at=15421.5n
meas tran e5 find v(out) at=15909.8n
let s5 = e5 - b5
let s6 = 1e9
meas tran b6 find v(out) at=16398.1n
meas tran e6 find v(out) at=20398.1n
let s6 = e6 - b6
let s7 = 1e9
meas tran b7 find v(out) at=20886.4n
meas tran e7 find v(out) at=24886.4n
let s7 = e7 - b7
let s8 = 1e9
meas tran b8 find v(out) at=25374.7n
meas tran e8 find v(out) at=25863.0n
let s8 = e8 - b8
let s9 = 1e9
meas tran b9 find v(out) at=26351.3n
meas tran e9 find v(out) at=26839.6n
let s9 = e9 - b9
let s10 = 1e9
meas tran b10 find v(out) at=27327.9n
meas tran e10 find v(out) at=31327.9n
let s10 = e10 - b10
let s11 = 1e9
meas tran b11 find v(out) at=31816.2n
meas tran e11 find v(out) at=35816.2n
let s11 = e11 - b11
let s12 = 1e9
meas tran b12 find v(out) at=36304.5n
meas tran e12 find v(out) at=36792.8n
let s12 = e12 - b12
let s13 = 1e9
meas tran b13 find v(out) at=37281.1n
meas tran e13 find v(out) at=37769.4n
let s13 = e13 - b13
let s14 = 1e9
meas tran b14 find v(out) at=38257.7n
meas tran e14 find v(out) at=42257.7n
let s14 = e14 - b14
let s15 = 1e9
meas tran b15 find v(out) at=42746.0n
meas tran e15 find v(out) at=46746.0n
let s15 = e15 - b15

* RESIDUAL FRACTIONS
* (normal - settled) / settled, for each size and sign
let frac_down_0p05 = (s0 - s2) / s2
let frac_up_0p05 = (s1 - s3) / s3
let frac_down_0p15 = (s4 - s6) / s6
let frac_up_0p15 = (s5 - s7) / s7
let frac_down_0p3 = (s8 - s10) / s10
let frac_up_0p3 = (s9 - s11) / s11
let frac_down_0p45 = (s12 - s14) / s14
let frac_up_0p45 = (s13 - s15) / s15
print frac_down_0p05 frac_up_0p05 frac_down_0p15 frac_up_0p15 frac_down_0p3 frac_up_0p3 frac_down_0p45 frac_up_0p45

* SPREAD
let fracs = vector(8)
let fracs[0] = frac_down_0p05
let fracs[1] = frac_up_0p05
let fracs[2] = frac_down_0p15
let fracs[3] = frac_up_0p15
let fracs[4] = frac_down_0p3
let fracs[5] = frac_up_0p3
let fracs[6] = frac_down_0p45
let fracs[7] = frac_up_0p45
let spread_ppm = 1e6 * (vecmax(fracs) - vecmin(fracs))
let residual_ppm = 1e6 * max(abs(vecmax(fracs)), abs(vecmin(fracs)))
if abs(s0) gt 1 | abs(s1) gt 1 | abs(s2) gt 1 | abs(s3) gt 1 | abs(s4) gt 1 | abs(s5) gt 1 | abs(s6) gt 1 | abs(s7) gt 1 | abs(s8) gt 1 | abs(s9) gt 1 | abs(s10) gt 1 | abs(s11) gt 1 | abs(s12) gt 1 | abs(s13) gt 1 | abs(s14) gt 1 | abs(s15) gt 1
  let spread_ppm = 1e9
  let residual_ppm = 1e9
end
print spread_ppm residual_ppm

* TOP-PLATE EXCURSION
let excursion = v(xsc1.top) - v(vcm)
meas tran kick_high max excursion from=3000n
meas tran kick_low min excursion from=3000n
let kick_mv = 1000 * max(abs(kick_high), abs(kick_low))
meas tran vg_high max v(vg) from=3000n
meas tran vg_low min v(vg) from=3000n
let vg_swing_mv = 1000 * (vg_high - vg_low)
print kick_mv vg_swing_mv
.endc
.end

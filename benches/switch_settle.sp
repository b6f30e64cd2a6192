* switch_settle: first-integrator p2 transfer with the real OTA and clock phases, residual against step size

.param period = 976.6n
.param hold = 2u
.param cycle = {period + hold}
.param t0 = 20n

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50
Vrp vrp_src 0 {vdd/2+0.5}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vdd/2-0.5}
Rrn vrn_src vrefn 50
Vlow low 0 0

* CLOCK
* Every p2 is held 2 us past its normal end, so the settled step is read at the end of the same transfer.
Vclk clk_src 0 pulse(0 {vdd} {t0} 1n 1n {period/2 - 1n} {cycle})
Rclk clk_src clk 50

* RESET
* Released at the start of the p2 of clock 1, whose transfer has the forced bit and is not measured.
Vrstb rstb_src 0 pwl(0 0 {t0 + cycle + period/2 + 2n} 0 {t0 + cycle + period/2 + 3n} {vdd})
Rrstb rstb_src rstb 1k

* STEP TABLE
* vin moves 20 ns into p1, away from the held p2, where a drawn network couples it into vg.
* Clock 1 takes vin = vcm - 0.5 against VREFN, a step of zero. Clocks 2 to 9 step the output by -a then +a for a = 0.05, 0.15, 0.3 and 0.45 V, with Cs1/Ci1 = 0.5.
* A falling step takes VREFP (bit high) with vin = vcm + 0.5 - 2a, a rising one VREFN with vin = vcm - 0.5 + 2a.
Vin vin_src 0 pwl(0 {vdd/2 - 0.5}
+ {t0 + 2*cycle + 20n} {vdd/2 - 0.5} {t0 + 2*cycle + 21n} {vdd/2 + 0.4}
+ {t0 + 3*cycle + 20n} {vdd/2 + 0.4} {t0 + 3*cycle + 21n} {vdd/2 - 0.4}
+ {t0 + 4*cycle + 20n} {vdd/2 - 0.4} {t0 + 4*cycle + 21n} {vdd/2 + 0.2}
+ {t0 + 5*cycle + 20n} {vdd/2 + 0.2} {t0 + 5*cycle + 21n} {vdd/2 - 0.2}
+ {t0 + 6*cycle + 20n} {vdd/2 - 0.2} {t0 + 6*cycle + 21n} {vdd/2 - 0.1}
+ {t0 + 7*cycle + 20n} {vdd/2 - 0.1} {t0 + 7*cycle + 21n} {vdd/2 + 0.1}
+ {t0 + 8*cycle + 20n} {vdd/2 + 0.1} {t0 + 8*cycle + 21n} {vdd/2 - 0.4}
+ {t0 + 9*cycle + 20n} {vdd/2 - 0.4} {t0 + 9*cycle + 21n} {vdd/2 + 0.4} )
Rin vin_src vin 50
Vbit bit_src 0 pwl(0 0
+ {t0 + 2*cycle + 200n} 0     {t0 + 2*cycle + 201n} {vdd}
+ {t0 + 3*cycle + 200n} {vdd} {t0 + 3*cycle + 201n} 0
+ {t0 + 4*cycle + 200n} 0     {t0 + 4*cycle + 201n} {vdd}
+ {t0 + 5*cycle + 200n} {vdd} {t0 + 5*cycle + 201n} 0
+ {t0 + 6*cycle + 200n} 0     {t0 + 6*cycle + 201n} {vdd}
+ {t0 + 7*cycle + 200n} {vdd} {t0 + 7*cycle + 201n} 0
+ {t0 + 8*cycle + 200n} 0     {t0 + 8*cycle + 201n} {vdd}
+ {t0 + 9*cycle + 200n} {vdd} {t0 + 9*cycle + 201n} 0 )
Rbit bit_src bit 1k

* FIRST INTEGRATOR
Xclock clk p1 p1d p2 p2d ch1 ch2 vdd 0 clockgen
Xbias ib1 ib2 vdd 0 ibias
Xdec p1d p2d bit rstb low low low en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst dbit dbitb vdd 0 decode1
Xsc1 vin vcm vrefp vrefn vg out p1 p2 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst vdd 0 sc_int1
Xota1 vcm vg out ib1 vdd 0 vdd 0 ota

* SECOND INTEGRATOR AS THE LOAD
Xsc2 out vcm vrefp vrefn vg2 v2 p1 p1d p2 p2d dbit dbitb rstb vdd 0 sc_int2
Xota2 vcm vg2 v2 ib2 vdd 0 ota2

* The default reltol leaves about 100 uV on the integrating node while XMT2 conducts weakly at ss.
* KLU gave the same figures at tt_1v80_27 in 14 % less time than Sparse.
.options reltol=1e-4 klu

.control
save v(out) v(vg) v(vcm) v(xsc1.top)
let period = 976.6e-9
let cycle = period + 2e-6
let t0 = 20e-9
let tstop = t0 + 10 * cycle
tran 1n $&tstop 0 2n

* RESIDUAL FRACTIONS
* Each fraction is (step at the normal end of p2 - settled step) / settled step. The settled value is the end of the
* held p2 taken back to the normal end along the drift of its last microsecond, which is junction leakage at 85 C.
let fracs = vector(8)
let steps = vector(8)
let k = 2
while k le 9
  let t_start = t0 + k * cycle + period / 2 - 3e-9
  let t_normal = t0 + k * cycle + period - 3e-9
  let t_settled = t0 + (k + 1) * cycle - 3e-9
  let t_late = t_settled - 1e-6
  let v_start = 1e9
  let v_normal = 1e9
  let v_settled = 1e9
  let v_late = 1e9
  meas tran v_start find v(out) at=$&t_start
  meas tran v_normal find v(out) at=$&t_normal
  meas tran v_settled find v(out) at=$&t_settled
  meas tran v_late find v(out) at=$&t_late
  let drift = (v_settled - v_late) / (t_settled - t_late)
  let v_settled = v_settled - drift * (t_settled - t_normal)
  let index = k - 2
  let steps[index] = v_settled - v_start
  let fracs[index] = (v_normal - v_settled) / (v_settled - v_start)
  if abs(v_start) gt 10 | abs(v_normal) gt 10 | abs(v_settled) gt 10 | abs(v_late) gt 10
    let fracs[index] = 1e9
  end
  let k = k + 1
end
let step_mv = 1000 * steps
let frac_ppm = 1e6 * fracs
print step_mv frac_ppm

* SPREAD
* The steps must come out near their table values, or the fractions belong to other steps.
let expected = vector(8)
let expected[0] = -0.05
let expected[1] = 0.05
let expected[2] = -0.15
let expected[3] = 0.15
let expected[4] = -0.3
let expected[5] = 0.3
let expected[6] = -0.45
let expected[7] = 0.45
let step_error = vecmax(abs(steps - expected))
let spread_ppm = 1e6 * (vecmax(fracs) - vecmin(fracs))
let residual_ppm = 1e6 * vecmax(abs(fracs))
if step_error gt 0.02
  let spread_ppm = 1e9
  let residual_ppm = 1e9
end
print step_error spread_ppm residual_ppm

* TOP-PLATE EXCURSION
let t_from = t0 + 2 * cycle
let excursion = v(xsc1.top) - v(vcm)
meas tran kick_high max excursion from=$&t_from
meas tran kick_low min excursion from=$&t_from
let kick_mv = 1000 * max(abs(kick_high), abs(kick_low))
meas tran vg_high max v(vg) from=$&t_from
meas tran vg_low min v(vg) from=$&t_from
let vg_swing_mv = 1000 * (vg_high - vg_low)
print kick_mv vg_swing_mv
.endc
.end

* int2_settle: second-integrator p2 settling with ota2, real phases and the comparator load

.param period = 976.6n
.param hold = 2u
.param cycle = {period + hold}
.param t0 = 20n

* SUPPLY, REFERENCES, BIAS
Vdd vdd 0 {vdd}
Vcm_src ncm 0 {vdd / 2}
Rcm ncm vcm 50
Vrefp_src nrefp 0 {vdd / 2 + 0.5}
Rrefp nrefp vrefp 50
Vrefn_src nrefn 0 {vdd / 2 - 0.5}
Rrefn nrefn vrefn 50
Xbias ib1 ib2 vdd 0 ibias
XMload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CLOCK
* Every p2 is held 2 us past its normal end, so the settled step is read at the end of the same transfer.
Vclk_src nclk 0 pulse(0 {vdd} {t0} 1n 1n {period/2 - 1n} {cycle})
Rclk nclk clk 50
Xclk clk p1 p1d p2 p2d ch1 ch2 vdd 0 clockgen

* RESET
Vrstb_src nrstb 0 pwl(0 0 {t0 + cycle + period/2 + 2n} 0 {t0 + cycle + period/2 + 3n} {vdd})
Rrstb nrstb rstb 1k

* STEP TABLE
* vin moves 20 ns into p1, away from the held p2, where a drawn network couples it into vg.
* Clock 1 takes vin = vcm - 0.5 against VREFN, a step of zero. Clocks 2 to 9 step the output by +a then -a for a = 0.15, 0.3, 0.45 and 0.6 V, with Cs2/Ci2 = 0.5.
* A rising step takes VREFN (bit low) with vin = vcm - 0.5 + 2a, a falling one VREFP with vin = vcm + 0.5 - 2a.
Vin_src nin 0 pwl(0 {vdd/2 - 0.5}
+ {t0 + 2*cycle + 20n} {vdd/2 - 0.5} {t0 + 2*cycle + 21n} {vdd/2 - 0.2}
+ {t0 + 3*cycle + 20n} {vdd/2 - 0.2} {t0 + 3*cycle + 21n} {vdd/2 + 0.2}
+ {t0 + 4*cycle + 20n} {vdd/2 + 0.2} {t0 + 4*cycle + 21n} {vdd/2 + 0.1}
+ {t0 + 5*cycle + 20n} {vdd/2 + 0.1} {t0 + 5*cycle + 21n} {vdd/2 - 0.1}
+ {t0 + 6*cycle + 20n} {vdd/2 - 0.1} {t0 + 6*cycle + 21n} {vdd/2 + 0.4}
+ {t0 + 7*cycle + 20n} {vdd/2 + 0.4} {t0 + 7*cycle + 21n} {vdd/2 - 0.4}
+ {t0 + 8*cycle + 20n} {vdd/2 - 0.4} {t0 + 8*cycle + 21n} {vdd/2 + 0.7}
+ {t0 + 9*cycle + 20n} {vdd/2 + 0.7} {t0 + 9*cycle + 21n} {vdd/2 - 0.7} )
Rin nin vin 50
Vbit_src nbit 0 pwl(0 0
+ {t0 + 3*cycle + 200n} 0     {t0 + 3*cycle + 201n} {vdd}
+ {t0 + 4*cycle + 200n} {vdd} {t0 + 4*cycle + 201n} 0
+ {t0 + 5*cycle + 200n} 0     {t0 + 5*cycle + 201n} {vdd}
+ {t0 + 6*cycle + 200n} {vdd} {t0 + 6*cycle + 201n} 0
+ {t0 + 7*cycle + 200n} 0     {t0 + 7*cycle + 201n} {vdd}
+ {t0 + 8*cycle + 200n} {vdd} {t0 + 8*cycle + 201n} 0
+ {t0 + 9*cycle + 200n} 0     {t0 + 9*cycle + 201n} {vdd} )
Rbit nbit bit 1k
Vbitb_src nbitb 0 pwl(0 {vdd}
+ {t0 + 3*cycle + 200n} {vdd} {t0 + 3*cycle + 201n} 0
+ {t0 + 4*cycle + 200n} 0     {t0 + 4*cycle + 201n} {vdd}
+ {t0 + 5*cycle + 200n} {vdd} {t0 + 5*cycle + 201n} 0
+ {t0 + 6*cycle + 200n} 0     {t0 + 6*cycle + 201n} {vdd}
+ {t0 + 7*cycle + 200n} {vdd} {t0 + 7*cycle + 201n} 0
+ {t0 + 8*cycle + 200n} 0     {t0 + 8*cycle + 201n} {vdd}
+ {t0 + 9*cycle + 200n} {vdd} {t0 + 9*cycle + 201n} 0 )
Rbitb nbitb bitb 1k

* SECOND INTEGRATOR
Xsc2 vin vcm vrefp vrefn vg out p1 p1d p2 p2d bit bitb rstb vdd 0 sc_int2
Xota2 vcm vg out ib2 vdd 0 ota2

* COMPARATOR AS THE LOAD
* Its clock is held low, the reset state that it has at the end of every p2, so that the run needs no fine steps for the latch.
Vcompclk compclk 0 0
Xcomp out vcm compclk q qb vdd 0 comparator


* KLU moved no figure by more than 1 % at tt_1v80_27, in 12 % less time than Sparse.
.options klu
.control
save v(out) v(p2d) v(vdd)
let period = 976.6e-9
let cycle = period + 2e-6
let t0 = 20e-9
let tstop = t0 + 10 * cycle
tran 0.5n $&tstop 0 1n

* RESIDUAL AT THE END OF P2
* The settled value is the end of the held p2 taken back to the normal end along the drift of its last microsecond.
let residuals = vector(8)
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
  let residuals[index] = (v_normal - v_settled) / (v_settled - v_start)
  if abs(v_start) gt 10 | abs(v_normal) gt 10 | abs(v_settled) gt 10 | abs(v_late) gt 10
    let residuals[index] = 1e9
  end
  let k = k + 1
end
let step_mv = 1000 * steps
let residual_each_pct = 100 * residuals
print step_mv residual_each_pct

let expected = vector(8)
let expected[0] = 0.15
let expected[1] = -0.15
let expected[2] = 0.3
let expected[3] = -0.3
let expected[4] = 0.45
let expected[5] = -0.45
let expected[6] = 0.6
let expected[7] = -0.6
* The steps must come out near their table values, or the residuals belong to other steps.
let step_error = vecmax(abs(steps - expected))
let residual_pct = 100 * vecmax(abs(residuals))
if step_error gt 0.03
  let residual_pct = 1e9
end
print step_error residual_pct

* LARGEST STEPS
* Time from p2d rising to 90 % of the settled step, which bounds the slewing from above.
let half = v(vdd)[0] / 2
let t90_worst = 0
let k = 8
while k le 9
  let t_from = t0 + k * cycle + period / 2
  let t_start = t_from - 3e-9
  let t_settled = t0 + (k + 1) * cycle - 3e-9
  let t_p2d = 1
  let t_level = 1
  meas tran v_start find v(out) at=$&t_start
  meas tran v_settled find v(out) at=$&t_settled
  let level = v_start + 0.9 * (v_settled - v_start)
  meas tran t_p2d when v(p2d)=$&half rise=1 from=$&t_from
  meas tran t_level when v(out)=$&level cross=last from=$&t_from to=$&t_settled
  let t90 = t_level - t_p2d
  if t90 gt t90_worst
    let t90_worst = t90
  end
  let k = k + 1
end
let slew_ns = 1e9 * t90_worst
print slew_ns
.endc
.end

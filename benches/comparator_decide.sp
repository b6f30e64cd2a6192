* comparator_decide: decisions over rail-to-rail and small input steps

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK, HIGH FIRST HALF OF EACH PERIOD
Vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 487.3n 976.6n)
Rclk clk_src clk 50

* REFERENCE
Vinn inn_src 0 {vdd/2}
Rinn inn_src inn 50

* INPUT STEPS
* Every step lands a quarter period before its strobe, and the signs alternate so a stuck output fails.
Vinp inp_src 0 pwl(
+ 0n        {vdd/2+0.05}
+ 752.45n   {vdd/2+0.05}    753.45n   0
+ 1729.05n  0               1730.05n  {vdd/2+1e-3}
+ 2705.65n  {vdd/2+1e-3}    2706.65n  {vdd/2-1e-3}
+ 3682.25n  {vdd/2-1e-3}    3683.25n  {vdd}
+ 4658.85n  {vdd}           4659.85n  {vdd/2-0.2e-3}
+ 5635.45n  {vdd/2-0.2e-3}  5636.45n  {vdd/2+0.2e-3}
+ 6612.05n  {vdd/2+0.2e-3}  6613.05n  0.2
+ 7588.65n  0.2             7589.65n  {vdd-0.2}
+ 8565.25n  {vdd-0.2}       8566.25n  {vdd/2-0.05}
+ 9541.85n  {vdd/2-0.05}    9542.85n  {vdd/2+0.3}
+ 10518.45n {vdd/2+0.3}     10519.45n 0.05
+ 11495.05n 0.05            11496.05n {vdd-0.05}
+ 12471.65n {vdd-0.05}      12472.65n {vdd/2-0.3} )
Rinp inp_src inp 50

* DUT
Xdut inp inn clk q qb vdd 0 comparator

* BIT LINE LOADS
Cq q 0 100f
Cqb qb 0 100f

* KICKBACK
* A second comparator reads a source like the second integrator's output in p1: 2.2 kohm, 1/gm6 of ota2 estimated
* for 16 uA in weak inversion, and the 500 fF of Ci2. It sits 50 mV above VCM.
Vkick kick_src 0 {vdd/2+0.05}
Rkick kick_src v2 2.2k
XCkick v2 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
Vkref kick_ref_src 0 {vdd/2}
Rkref kick_ref_src kick_ref 50
Xkcomp v2 kick_ref clk kq kqb vdd 0 comparator
Ckq kq 0 100f
Ckqb kqb 0 100f

* Pick one state of the output latch, which is bistable at the operating point.
.nodeset v(xdut.lq)=0 v(xdut.lqb)={vdd} v(xkcomp.lq)=0 v(xkcomp.lqb)={vdd}

.control
save vdd clk inp inn q qb v2 vdd#branch

* Keep the step at 0.05 ns. At 0.5 ns the latch resolved the wrong way even at 50 mV in ss.
tran 0.05n 13.7u 0 0.05n

let half = v(vdd)[0] / 2
let period = 976.6e-9
let steps = 14

* DECISIONS
* Each strobe is checked against the input just before it, and q is read late in the following p2.
let wrong = 0
let missing = 0
let k = 0
while k lt steps
  let tstrobe = 20e-9 + k * period
  let tin = tstrobe - 2e-9
  let tread = tstrobe + 0.95 * period
  let vp = 1e9
  let vn = 1e9
  let vq = 1e9
  meas tran vp find v(inp) at=$&tin
  meas tran vn find v(inn) at=$&tin
  meas tran vq find v(q) at=$&tread
  if vp eq 1e9 | vn eq 1e9 | vq eq 1e9
    let missing = missing + 1
  else
    if (vp gt vn) ne (vq gt half)
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end

* DELAY AT 1 MV
* Step 2 is +1 mV after a low bit and step 3 is -1 mV after a high bit, so q moves on both.
let delay_up = 1e9
let delay_down = 1e9
let tfrom = 20e-9 + 2 * period - 5e-9
meas tran delay_up trig v(clk) val=$&half td=$&tfrom rise=1 targ v(q) val=$&half td=$&tfrom rise=1
let tfrom = 20e-9 + 3 * period - 5e-9
meas tran delay_down trig v(clk) val=$&half td=$&tfrom rise=1 targ v(q) val=$&half td=$&tfrom fall=1

* KICKBACK INTO THE SECOND INTEGRATOR
* Largest excursion of v2 from its value just before each strobe, and what is left at the end of p1.
let kick_peak = 0
let kick_left = 0
let kick_missing = 0
let k = 1
while k lt steps
  let tstrobe = 20e-9 + k * period
  let tbefore = tstrobe - 1e-9
  let tafter = tstrobe + 30e-9
  let tend = tstrobe + 480e-9
  let v2_before = 1e9
  let v2_low = 1e9
  let v2_high = 1e9
  let v2_end = 1e9
  meas tran v2_before find v(v2) at=$&tbefore
  meas tran v2_low min v(v2) from=$&tstrobe to=$&tafter
  meas tran v2_high max v(v2) from=$&tstrobe to=$&tafter
  meas tran v2_end find v(v2) at=$&tend
  if v2_before eq 1e9 | v2_low eq 1e9 | v2_high eq 1e9 | v2_end eq 1e9
    let kick_missing = kick_missing + 1
  else
    let swing = max(abs(v2_low - v2_before), abs(v2_high - v2_before))
    if swing gt kick_peak
      let kick_peak = swing
    end
    if abs(v2_end - v2_before) gt kick_left
      let kick_left = abs(v2_end - v2_before)
    end
  end
  let k = k + 1
end
let kickback_mv = 1000 * kick_peak
let kickback_left_uv = 1e6 * kick_left
if kick_missing gt 0
  let kickback_mv = 1e9
  let kickback_left_uv = 1e9
end
print kickback_mv kickback_left_uv

* SUPPLY CURRENT
let idd = 0
meas tran idd avg vdd#branch from=1.9732u to=3.9264u
let supply_ua = -idd * 1e6
print supply_ua

* FIGURES
let wrong_decisions = wrong
if missing gt 0
  let wrong_decisions = 1e9
end
let delay_ns = delay_up * 1e9
if delay_down gt delay_up
  let delay_ns = delay_down * 1e9
end
print wrong_decisions
print delay_ns
.endc
.end

* Shared circuit and bisection of the comparator offset benches

* SUPPLY
Vdd vdd 0 {vdd}

* STROBE
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 40n 100n)
Rclk clk_src clk 50

* INPUTS
Vinn inn_src 0 {vdd/2}
Rinn inn_src inn 50
Vinp inp_src 0 {vdd/2}
Rinp inp_src inp 50

* DUT
Xdut inp inn clk q qb vdd 0 comparator
Cq q 0 100f
Cqb qb 0 100f

.control
save q vdd
op
let vdd_now = v(vdd)
set opplot = "$curplot"
setplot const
let half = {$opplot}.vdd_now / 2
let vcm = {$opplot}.vdd_now / 2

* BOUNDS
* The threshold must lie inside +/- 50 mV, which is checked before the search.
let low = -0.05
let high = 0.05
let vin = vcm + low
alter vinp dc = $&vin
tran 0.02n 40n
meas tran q_at find v(q) at=35n
set decision = "$curplot"
setplot const
let q_low = {$decision}.q_at
let vin = vcm + high
alter vinp dc = $&vin
tran 0.02n 40n
meas tran q_at find v(q) at=35n
set decision = "$curplot"
setplot const
let q_high = {$decision}.q_at
let bracketed = (q_low lt half) & (q_high gt half)

* BISECTION
let k = 0
while k lt $halvings
  let middle = (low + high) / 2
  let vin = vcm + middle
  alter vinp dc = $&vin
  tran 0.02n 40n
  meas tran q_at find v(q) at=35n
  set decision = "$curplot"
  setplot const
  let q_middle = {$decision}.q_at
  if q_middle gt half
    let high = middle
  else
    let low = middle
  end
  let k = k + 1
end
.endc

* int2_settle: second-integrator p2 settling with ota2, real phases and the comparator load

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
* Each measured step has its p2 held low for 2 us more than the 1.024 MHz period.
Vclk_src nclk 0 pwl(
+ 0 0 20.0000n 0 21.0000n {vdd} 508.2812n {vdd} 509.2812n 0 996.5625n 0 997.5625n {vdd}
+ 1484.8438n {vdd} 1485.8438n 0 1973.1250n 0 1974.1250n {vdd} 2461.4062n {vdd} 2462.4062n 0
+ 2949.6875n 0 2950.6875n {vdd} 3437.9688n {vdd} 3438.9688n 0 5926.2500n 0 5927.2500n {vdd}
+ 6414.5312n {vdd} 6415.5312n 0 8902.8125n 0 8903.8125n {vdd} 9391.0938n {vdd} 9392.0938n 0
+ 9879.3750n 0 9880.3750n {vdd} 10367.6562n {vdd} 10368.6562n 0 10855.9375n 0 10856.9375n {vdd}
+ 11344.2188n {vdd} 11345.2188n 0 13832.5000n 0 13833.5000n {vdd} 14320.7812n {vdd} 14321.7812n 0
+ 16809.0625n 0 16810.0625n {vdd} 17297.3438n {vdd} 17298.3438n 0 17785.6250n 0 17786.6250n {vdd}
+ 18273.9062n {vdd} 18274.9062n 0 18762.1875n 0 18763.1875n {vdd} 19250.4688n {vdd} 19251.4688n 0
+ 21738.7500n 0 21739.7500n {vdd} 22227.0312n {vdd} 22228.0312n 0 24715.3125n 0 24716.3125n {vdd}
+ 25203.5938n {vdd} 25204.5938n 0 25691.8750n 0 25692.8750n {vdd} 26180.1562n {vdd} 26181.1562n 0
+ 26668.4375n 0 26669.4375n {vdd} 27156.7188n {vdd} 27157.7188n 0 29645.0000n 0 29646.0000n {vdd}
+ 30133.2812n {vdd} 30134.2812n 0 32621.5625n 0 32622.5625n {vdd} 33109.8438n {vdd} 33110.8438n 0
+ 33648.1250n 0)
Rclk nclk clk 50
Xclk clk p1 p1d p2 p2d vdd 0 clockgen

* INPUT AND BIT
* vin moves in p2, a quarter period before the next p1, and the bit just after p1 starts.
Vin_src nin 0 pwl(
+ 0 {vdd / 2} 1.0000n {vdd / 2} 2.0000n {vdd / 2 - 0.5000} 752.4219n {vdd / 2 - 0.5000}
+ 753.4219n {vdd / 2 - 0.5000} 1728.9844n {vdd / 2 - 0.5000} 1729.9844n {vdd / 2 + 0.3500}
+ 2705.5469n {vdd / 2 + 0.3500} 2706.5469n {vdd / 2 - 0.2000} 5682.1094n {vdd / 2 - 0.2000}
+ 5683.1094n {vdd / 2 + 0.2000} 8658.6719n {vdd / 2 + 0.2000} 8659.6719n {vdd / 2 - 0.3500}
+ 9635.2344n {vdd / 2 - 0.3500} 9636.2344n {vdd / 2 + 0.2000} 10611.7969n {vdd / 2 + 0.2000}
+ 10612.7969n {vdd / 2 + 0.1000} 13588.3594n {vdd / 2 + 0.1000} 13589.3594n {vdd / 2 - 0.1000}
+ 16564.9219n {vdd / 2 - 0.1000} 16565.9219n {vdd / 2 - 0.2000} 17541.4844n {vdd / 2 - 0.2000}
+ 17542.4844n {vdd / 2 + 0.0500} 18518.0469n {vdd / 2 + 0.0500} 18519.0469n {vdd / 2 + 0.4000}
+ 21494.6094n {vdd / 2 + 0.4000} 21495.6094n {vdd / 2 - 0.4000} 24471.1719n {vdd / 2 - 0.4000}
+ 24472.1719n {vdd / 2 - 0.0500} 25447.7344n {vdd / 2 - 0.0500} 25448.7344n {vdd / 2 - 0.1000}
+ 26424.2969n {vdd / 2 - 0.1000} 26425.2969n {vdd / 2 + 0.7000} 29400.8594n {vdd / 2 + 0.7000}
+ 29401.8594n {vdd / 2 - 0.7000} 32377.4219n {vdd / 2 - 0.7000} 32378.4219n {vdd / 2 + 0.1000})
Rin nin vin 50
Vbit_src nbit 0 pwl(
+ 0 0 1978.1250n 0 1979.1250n {vdd} 2954.6875n {vdd} 2955.6875n 0 5931.2500n 0 5932.2500n {vdd}
+ 8907.8125n {vdd} 8908.8125n 0 9884.3750n 0 9885.3750n {vdd} 10860.9375n {vdd} 10861.9375n 0
+ 13837.5000n 0 13838.5000n {vdd} 16814.0625n {vdd} 16815.0625n 0 17790.6250n 0 17791.6250n {vdd}
+ 18767.1875n {vdd} 18768.1875n 0 21743.7500n 0 21744.7500n {vdd} 24720.3125n {vdd} 24721.3125n 0
+ 25696.8750n 0 25697.8750n {vdd} 26673.4375n {vdd} 26674.4375n 0 29650.0000n 0 29651.0000n {vdd}
+ 32626.5625n {vdd} 32627.5625n 0)
Rbit nbit bit 50
Vbitb_src nbitb 0 pwl(
+ 0 {vdd} 1978.1250n {vdd} 1979.1250n 0 2954.6875n 0 2955.6875n {vdd} 5931.2500n {vdd} 5932.2500n 0
+ 8907.8125n 0 8908.8125n {vdd} 9884.3750n {vdd} 9885.3750n 0 10860.9375n 0 10861.9375n {vdd}
+ 13837.5000n {vdd} 13838.5000n 0 16814.0625n 0 16815.0625n {vdd} 17790.6250n {vdd} 17791.6250n 0
+ 18767.1875n 0 18768.1875n {vdd} 21743.7500n {vdd} 21744.7500n 0 24720.3125n 0 24721.3125n {vdd}
+ 25696.8750n {vdd} 25697.8750n 0 26673.4375n 0 26674.4375n {vdd} 29650.0000n {vdd} 29651.0000n 0
+ 32626.5625n 0 32627.5625n {vdd})
Rbitb nbitb bitb 50
Vrstb_src nrstb 0 pwl(0 0 1584.8438n 0 1585.8438n {vdd})
Rrstb nrstb rstb 50

* SECOND INTEGRATOR
Xsc2 vin vcm vrefp vrefn vg out p1 p1d p2 p2d bit bitb rstb vdd 0 sc_int2
Xota2 vcm vg out ib2 vdd 0 ota2

* COMPARATOR AS THE LOAD
* Its clock is held low, the reset state that it has at the end of every p2, so that the run needs no fine steps for the latch.
Vcompclk compclk 0 0
Xcomp out vcm compclk q qb vdd 0 comparator

.control
set maxstep = 1n
tran 0.5n 33648.1250n 0 1n
set worst = 0

* RESIDUAL AT THE END OF P2
* The nominal end of p2 is the rising CLK edge one period after p1 began. The settled value is read 2 us later,
* at the end of the same held p2, so both come from the same step and the same start.
let v_start_p15 = -1e3
let v_end_p15 = -1e3
let v_settled_p15 = -1e3
meas tran v_start_p15 find v(out) at=3437.9688n
meas tran v_end_p15 find v(out) at=3926.2500n
meas tran v_settled_p15 find v(out) at=5921.2500n
let step_p15_mv = 1e3 * (v_settled_p15 - v_start_p15)
let residual_p15_pct = 100 * (v_end_p15 - v_settled_p15) / (v_settled_p15 - v_start_p15)
let valid = (v_start_p15 gt -1e3) * (v_end_p15 gt -1e3) * (v_settled_p15 gt -1e3)
if valid eq 0
  let residual_p15_pct = 1e3
end
print step_p15_mv residual_p15_pct
let magnitude = abs(residual_p15_pct)
if magnitude gt $worst
  set worst = $&magnitude
end
let v_start_n15 = -1e3
let v_end_n15 = -1e3
let v_settled_n15 = -1e3
meas tran v_start_n15 find v(out) at=6414.5312n
meas tran v_end_n15 find v(out) at=6902.8125n
meas tran v_settled_n15 find v(out) at=8897.8125n
let step_n15_mv = 1e3 * (v_settled_n15 - v_start_n15)
let residual_n15_pct = 100 * (v_end_n15 - v_settled_n15) / (v_settled_n15 - v_start_n15)
let valid = (v_start_n15 gt -1e3) * (v_end_n15 gt -1e3) * (v_settled_n15 gt -1e3)
if valid eq 0
  let residual_n15_pct = 1e3
end
print step_n15_mv residual_n15_pct
let magnitude = abs(residual_n15_pct)
if magnitude gt $worst
  set worst = $&magnitude
end
let v_start_p30 = -1e3
let v_end_p30 = -1e3
let v_settled_p30 = -1e3
meas tran v_start_p30 find v(out) at=11344.2188n
meas tran v_end_p30 find v(out) at=11832.5000n
meas tran v_settled_p30 find v(out) at=13827.5000n
let step_p30_mv = 1e3 * (v_settled_p30 - v_start_p30)
let residual_p30_pct = 100 * (v_end_p30 - v_settled_p30) / (v_settled_p30 - v_start_p30)
let valid = (v_start_p30 gt -1e3) * (v_end_p30 gt -1e3) * (v_settled_p30 gt -1e3)
if valid eq 0
  let residual_p30_pct = 1e3
end
print step_p30_mv residual_p30_pct
let magnitude = abs(residual_p30_pct)
if magnitude gt $worst
  set worst = $&magnitude
end
let v_start_n30 = -1e3
let v_end_n30 = -1e3
let v_settled_n30 = -1e3
meas tran v_start_n30 find v(out) at=14320.7812n
meas tran v_end_n30 find v(out) at=14809.0625n
meas tran v_settled_n30 find v(out) at=16804.0625n
let step_n30_mv = 1e3 * (v_settled_n30 - v_start_n30)
let residual_n30_pct = 100 * (v_end_n30 - v_settled_n30) / (v_settled_n30 - v_start_n30)
let valid = (v_start_n30 gt -1e3) * (v_end_n30 gt -1e3) * (v_settled_n30 gt -1e3)
if valid eq 0
  let residual_n30_pct = 1e3
end
print step_n30_mv residual_n30_pct
let magnitude = abs(residual_n30_pct)
if magnitude gt $worst
  set worst = $&magnitude
end
let v_start_p45 = -1e3
let v_end_p45 = -1e3
let v_settled_p45 = -1e3
meas tran v_start_p45 find v(out) at=19250.4688n
meas tran v_end_p45 find v(out) at=19738.7500n
meas tran v_settled_p45 find v(out) at=21733.7500n
let step_p45_mv = 1e3 * (v_settled_p45 - v_start_p45)
let residual_p45_pct = 100 * (v_end_p45 - v_settled_p45) / (v_settled_p45 - v_start_p45)
let valid = (v_start_p45 gt -1e3) * (v_end_p45 gt -1e3) * (v_settled_p45 gt -1e3)
if valid eq 0
  let residual_p45_pct = 1e3
end
print step_p45_mv residual_p45_pct
let magnitude = abs(residual_p45_pct)
if magnitude gt $worst
  set worst = $&magnitude
end
let v_start_n45 = -1e3
let v_end_n45 = -1e3
let v_settled_n45 = -1e3
meas tran v_start_n45 find v(out) at=22227.0312n
meas tran v_end_n45 find v(out) at=22715.3125n
meas tran v_settled_n45 find v(out) at=24710.3125n
let step_n45_mv = 1e3 * (v_settled_n45 - v_start_n45)
let residual_n45_pct = 100 * (v_end_n45 - v_settled_n45) / (v_settled_n45 - v_start_n45)
let valid = (v_start_n45 gt -1e3) * (v_end_n45 gt -1e3) * (v_settled_n45 gt -1e3)
if valid eq 0
  let residual_n45_pct = 1e3
end
print step_n45_mv residual_n45_pct
let magnitude = abs(residual_n45_pct)
if magnitude gt $worst
  set worst = $&magnitude
end
let v_start_p60 = -1e3
let v_end_p60 = -1e3
let v_settled_p60 = -1e3
meas tran v_start_p60 find v(out) at=27156.7188n
meas tran v_end_p60 find v(out) at=27645.0000n
meas tran v_settled_p60 find v(out) at=29640.0000n
let step_p60_mv = 1e3 * (v_settled_p60 - v_start_p60)
let residual_p60_pct = 100 * (v_end_p60 - v_settled_p60) / (v_settled_p60 - v_start_p60)
let valid = (v_start_p60 gt -1e3) * (v_end_p60 gt -1e3) * (v_settled_p60 gt -1e3)
if valid eq 0
  let residual_p60_pct = 1e3
end
print step_p60_mv residual_p60_pct
let magnitude = abs(residual_p60_pct)
if magnitude gt $worst
  set worst = $&magnitude
end
let v_start_n60 = -1e3
let v_end_n60 = -1e3
let v_settled_n60 = -1e3
meas tran v_start_n60 find v(out) at=30133.2812n
meas tran v_end_n60 find v(out) at=30621.5625n
meas tran v_settled_n60 find v(out) at=32616.5625n
let step_n60_mv = 1e3 * (v_settled_n60 - v_start_n60)
let residual_n60_pct = 100 * (v_end_n60 - v_settled_n60) / (v_settled_n60 - v_start_n60)
let valid = (v_start_n60 gt -1e3) * (v_end_n60 gt -1e3) * (v_settled_n60 gt -1e3)
if valid eq 0
  let residual_n60_pct = 1e3
end
print step_n60_mv residual_n60_pct
let magnitude = abs(residual_n60_pct)
if magnitude gt $worst
  set worst = $&magnitude
end
echo "residual_pct = $worst"

* SLEWING OF THE LARGEST STEPS
* Slewing ends where the output's slope falls to half its slewing rate, counted from p2d rising.
* The rate is the mean slope from 20 to 60 ns after p2d, clear of the switches' feedthrough.
* The slope is taken on a uniform 0.5 ns grid, because deriv fails on the solver's own steps.
meas tran vdd_now find v(vdd) at=10n
let level_half = vdd_now / 2
set vdd_half = $&level_half
linearize v(out) v(p2d)
let slope = deriv(v(out))
set slew_worst = 0
let t_p2d_p60 = -1
let t_slewed_p60 = -1
meas tran t_p2d_p60 when v(p2d)=$vdd_half rise=1 from=27156.7188n to=27645.0000n
let early = t_p2d_p60 + 20n
let late = t_p2d_p60 + 60n
let v_early_p60 = -1e3
let v_late_p60 = -1e3
meas tran v_early_p60 find v(out) at=$&early
meas tran v_late_p60 find v(out) at=$&late
let half_p60 = (v_late_p60 - v_early_p60) / 80n
let t_from_p60 = late
meas tran t_slewed_p60 when slope=half_p60 fall=1 from=$&t_from_p60 to=27645.0000n
let slew_p60_ns = 1e9 * (t_slewed_p60 - t_p2d_p60)
let valid = (t_p2d_p60 gt 0) * (v_early_p60 gt -1e3) * (v_late_p60 gt -1e3) * (t_slewed_p60 gt 0)
if valid eq 0
  let slew_p60_ns = 1e4
end
print slew_p60_ns
if slew_p60_ns gt $slew_worst
  set slew_worst = $&slew_p60_ns
end
let t_p2d_n60 = -1
let t_slewed_n60 = -1
meas tran t_p2d_n60 when v(p2d)=$vdd_half rise=1 from=30133.2812n to=30621.5625n
let early = t_p2d_n60 + 20n
let late = t_p2d_n60 + 60n
let v_early_n60 = -1e3
let v_late_n60 = -1e3
meas tran v_early_n60 find v(out) at=$&early
meas tran v_late_n60 find v(out) at=$&late
let half_n60 = (v_late_n60 - v_early_n60) / 80n
let t_from_n60 = late
meas tran t_slewed_n60 when slope=half_n60 rise=1 from=$&t_from_n60 to=30621.5625n
let slew_n60_ns = 1e9 * (t_slewed_n60 - t_p2d_n60)
let valid = (t_p2d_n60 gt 0) * (v_early_n60 gt -1e3) * (v_late_n60 gt -1e3) * (t_slewed_n60 gt 0)
if valid eq 0
  let slew_n60_ns = 1e4
end
print slew_n60_ns
if slew_n60_ns gt $slew_worst
  set slew_worst = $&slew_n60_ns
end
echo "slew_ns = $slew_worst"
.endc
.end

* Shared stimulus of the whole-modulator benches

.include $ROOT/top/hibmon.spice

* SOLVER
* KLU factors this matrix faster than Sparse. It is set here and not in [spice], because KLU breaks .noise in other benches.
* trtol = 2 in place of the configurations' 1 still steps the latch finely enough: comparator_decide with these
* options and a 50 ns step cap in place of its 0.05 ns made no wrong decision at any of the five corners.
.options klu trtol=2

.param vref = 0.5
.param period = 976.6n
.param treset = {2 * period + 2n}

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm_src ncm 0 {vdd / 2}
Rcm ncm vcm 50
Vrefp_src nrefp 0 {vdd / 2 + vref}
Rrefp nrefp vrefp 50
Vrefn_src nrefn 0 {vdd / 2 - vref}
Rrefn nrefn vrefn 50

* INPUT
Vin_src nin 0 {vdd / 2 + xin * vref}
Rin nin vin 50

* CLOCK
Vclk_src nclk 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
Rclk nclk clk 50

* TEST-MODE LINES
* RSTB rises 2 ns after the falling edge of CLK, as the controller drives it, so the first p2 after release already integrates.
Vrstb_src nrstb 0 pwl(0 0 {treset} 0 {treset + 1n} {vdd})
Rrstb nrstb rstb 1k
Vshort_src nshort 0 {tm_short * vdd}
Rshort nshort tm_short 1k
Vcal_src ncal 0 {tm_cal * vdd}
Rcal ncal tm_cal 1k
Vpol_src npol 0 {tm_pol * vdd}
Rpol npol tm_pol 1k

* DUT
Xdut vin vcm vrefp vrefn clk rstb tm_short tm_cal tm_pol dout vdd 0 hibmon
Cdout dout 0 100f

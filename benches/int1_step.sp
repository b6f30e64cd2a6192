* int1_step: first integrator on transistors, clock by clock, with the model's input and bit sequence

.include $ROOT/top/integrator1.spice
.include $ROOT/top/integrator2.spice

.param period = 976.6n

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50
Vrp vrp_src 0 {vdd/2+0.5}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vdd/2-0.5}
Rrn vrn_src vrefn 50
Vlow low 0 0

* READ TIMES
* Every corner of this source forces a time point, so v1 is read at exactly the end of each p2.
Vmark mark 0 pwl(@MARK_PWL@)
Rmark mark 0 1k

* CLOCK AND RESET
* RSTB rises 2 ns after the second CLK fall, as the controller drives it.
Vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
Rclk clk_src clk 50
Vrstb rstb_src 0 pwl(0 0 {2*period + 2n} 0 {2*period + 3n} {vdd})
Rrstb rstb_src rstb 1k

* INPUT AND BIT
* vin moves in the middle of each p2, and the bit 20 ns after each CLK rise, once p1 is up, as the comparator's latch does.
Vin vin_src 0 pwl(@VIN_PWL@)
Rin vin_src vin 50
Vbit bit_src 0 pwl(@BIT_PWL@)
Rbit bit_src bit 1k

* FIRST INTEGRATOR
Xclock clk p1 p1d p2 p2d ch1 ch2 vdd 0 clockgen
Xbias ib1 ib2 vdd 0 ibias
Xint1 vin vcm vrefp vrefn out p1 p1d p2 p2d bit rstb low low low dbit dbitb ch1 ch2 ib1 vdd 0 integrator1

* SECOND INTEGRATOR AS THE LOAD
Xint2 out vcm vrefp vrefn v2 p1 p1d p2 p2d dbit dbitb rstb ib2 vdd 0 integrator2

* The default reltol leaves about 100 uV on the integrating node while the virtual-ground switch conducts weakly at ss.
* No latch decides here, so KLU and the default trtol serve. Against trtol = 1 with Sparse they moved the worst
* difference from the model by 4 uV at ff_1v62_85, in 43 % less time.
.options reltol=1e-4 klu trtol=7

.control
set wr_vecnames
set wr_singlescale
save v(out) v(vcm)
tran 1n @TSTOP@ 0 10n
wrdata int1_step.txt v(out) v(vcm)
.endc
.end

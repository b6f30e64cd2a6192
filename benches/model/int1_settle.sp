* int1_settle: first-integrator p2 transfer against the step, real phases, every p2 held to its settled value

.include @HEADER@
.include @NETLIST@
.include @ROOT@/top/integrator1.spice
.include @ROOT@/top/integrator2.spice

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
* Every corner of this source forces a time point, so the output is read at exactly these instants.
Vmark mark 0 pwl(@MARK_PWL@)
Rmark mark 0 1k

* CLOCK
* Every p2 is held @HOLD_NS@ ns past its normal end, so the settled step is read at the end of the same transfer.
Vclk clk_src 0 pulse(0 {vdd} @T0@ 1n 1n @HIGH@ @CYCLE@)
Rclk clk_src clk 50

* RESET
* Released at the start of the p2 of clock 1, whose transfer has the forced bit and is not measured.
Vrstb rstb_src 0 pwl(0 0 @RELEASE@ 0 @RELEASE_END@ {vdd})
Rrstb rstb_src rstb 1k

* STEP TABLE
* vin moves 20 ns into p1 and the bit 200 ns into p1, away from the held p2.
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
* No latch decides here, so KLU and the default trtol serve. Against trtol = 1 with Sparse they moved no settled
* clock by more than 3 uV and no residual by more than 5 ppm at ff_1v62_85, in 37 % less time.
.options reltol=1e-4 klu trtol=7

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(vcm)
* A 10 ns cap on the step moved no residual by more than 2 ppm against a 2 ns cap at tt_1v80_27, in 25 % less time.
tran 1n @TSTOP@ 0 10n
wrdata @TABLE@ v(out) v(vcm)
.endc
.end

* int2_settle: second-integrator p2 transfer against the step, real phases, every p2 held to its settled value

.include @HEADER@
.include @NETLIST@
.include @ROOT@/top/integrator2.spice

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

* READ TIMES
* Every corner of this source forces a time point, so the output is read at exactly these instants.
Vmark mark 0 pwl(@MARK_PWL@)
Rmark mark 0 1k

* CLOCK
* Every p2 is held @HOLD_NS@ ns past its normal end, so the settled step is read at the end of the same transfer.
Vclk_src nclk 0 pulse(0 {vdd} @T0@ 1n 1n @HIGH@ @CYCLE@)
Rclk nclk clk 50
Xclk clk p1 p1d p2 p2d ch1 ch2 vdd 0 clockgen

* RESET
Vrstb_src nrstb 0 pwl(0 0 @RELEASE@ 0 @RELEASE_END@ {vdd})
Rrstb nrstb rstb 1k

* STEP TABLE
* vin moves 20 ns into p1 and the bit 200 ns into p1, away from the held p2.
Vin_src nin 0 pwl(@VIN_PWL@)
Rin nin vin 50
Vbit_src nbit 0 pwl(@BIT_PWL@)
Rbit nbit bit 1k
Vbitb_src nbitb 0 pwl(@BITB_PWL@)
Rbitb nbitb bitb 1k

* SECOND INTEGRATOR
Xint2 vin vcm vrefp vrefn out p1 p1d p2 p2d bit bitb rstb ib2 vdd 0 integrator2

* COMPARATOR AS THE LOAD
* Its clock is held low, the reset state that it has at the end of every p2, so that the run needs no fine steps for the latch.
Vcompclk compclk 0 0
Xcomp out vcm compclk q qb vdd 0 comparator

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(vcm)
* A 10 ns cap on the step moved no residual by more than 12 ppm against a 1 ns cap at tt_1v80_27, in 40 % less time.
tran 0.5n @TSTOP@ 0 10n
wrdata @TABLE@ v(out) v(vcm)
.endc
.end

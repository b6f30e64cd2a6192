* testmode_zero: whole modulator in test mode with its input shorted

* The input pin sits away from VCM, so that a decode leaking VIN moves the count.
.param xin = 0.25
.param tm_short = 1 tm_cal = 0 tm_pol = 0
.include $ROOT/benches/modulator.inc

.control
let treset = 2 * 976.6e-9 + 2e-9
let tstop = treset + 258 * 976.6e-9
save v(clk) v(rstb) v(dout) v(vdd)
tran 50n $&tstop
linearize v(clk) v(rstb) v(dout) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(clk) v(rstb) v(dout) v(vdd)
.endc
.end

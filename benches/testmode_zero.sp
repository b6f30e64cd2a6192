* testmode_zero: zero code of the test mode, with hibmon_ctrl co-simulated

* The input pin sits away from VCM, so that a decode leaking VIN moves the count.
.param xin = 0.25
.param sel = 0
.include $ROOT/benches/testmode.inc

.control
set xtrtol=2
* DONE is written at the 261st falling CLK edge, and the latch count needs the next rising edge.
let tstop = 261.6 * 976.6e-9
save v(clk) v(rstb) v(dout) v(vdd) v(sel) v(done) v(pol) v(word8) v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
tran 50n $&tstop
rusage all
linearize v(clk) v(rstb) v(dout) v(vdd) v(sel) v(done) v(pol) v(word8) v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(clk) v(rstb) v(dout) v(vdd) v(sel) v(done) v(pol) v(word8) v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
.endc
.end

* testmode_gain: gain code of the test mode, both windows, with hibmon_ctrl co-simulated

.param xin = 0.25
.param sel = 1
.include $ROOT/benches/testmode.inc

.control
set xtrtol=2
* The second window is written at the 519th falling CLK edge, and the latch count needs the next rising edge.
let tstop = 519.6 * 976.6e-9
save v(clk) v(rstb) v(dout) v(vdd) v(sel) v(done) v(pol) v(word8) v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
tran 50n $&tstop
rusage all
linearize v(clk) v(rstb) v(dout) v(vdd) v(sel) v(done) v(pol) v(word8) v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt v(clk) v(rstb) v(dout) v(vdd) v(sel) v(done) v(pol) v(word8) v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
.endc
.end

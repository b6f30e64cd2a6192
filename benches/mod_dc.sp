* mod_dc: whole modulator converting a DC input

.param tm_short = 0 tm_cal = 0 tm_pol = 0
.include $ROOT/benches/modulator.inc

.control
let treset = 2 * 976.6e-9 + 2e-9
let tstop = treset + 258 * 976.6e-9
save v(clk) v(rstb) v(dout) v(vdd) i(vdd)
tran 50n $&tstop
meas tran idd_avg avg i(vdd) from=$&treset to=$&tstop
let idd_ua = -1e6 * idd_avg
print idd_ua
rusage all
linearize v(clk) v(rstb) v(dout) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata bits.txt v(clk) v(rstb) v(dout) v(vdd)
.endc
.end

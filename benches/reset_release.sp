* reset_release: DAC bit in the p2 in which RSTB rises, against the delay of RSTB after the CLK fall

.param period = 976.6n
.param delay = 0.6n

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50
Vrp vrp_src 0 {vdd/2+0.5}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vdd/2-0.5}
Rrn vrn_src vrefn 50
Vin vin_src 0 {vdd/2}
Rin vin_src vin 50

* CLOCK AND RESET
* CLK falls at every whole period, and RSTB rises after the second fall.
Vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
Rclk clk_src clk 50
Vrstb rstb_src 0 pwl(0 0 {2*period + delay} 0 {2*period + delay + 0.2n} {vdd})
Rrstb rstb_src rstb 50

* The comparator's bit is held high, so only the forced bit can select VREFN.
Vbit bit 0 {vdd}

* DUT AND THE SC_INT1 LOAD
* sc_int2 and the comparator are left off the phases, so p1d falls a little earlier here than in the modulator. The hold does not depend on it, because RSTB reaches the master only once p2d is high.
Xclock clk p1 p1d p2 p2d ch1 ch2 vdd 0 clockgen
Xdec p1d p2d bit rstb 0 0 0 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst dbit dbitb vdd 0 decode1
Xsc vin vcm vrefp vrefn vg out p1 p2 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst vdd 0 sc_int1
Eota out vcm_src vcm_src vg 1000


* KLU and a 10 ns step cap in place of 0.5 ns gave the same dbit levels at tt_1v80_27, ss_1v62_m40 and
* ff_1v98_85 in a third of the time. The sources' edges still force the fine steps at every release.
.options klu
.control
save v(dbit) v(vdd)
let errors = 0
foreach d 0.3n 0.6n 2n 8n 100n
  alterparam delay = $d
  reset
  tran 0.5n 3.5u 0 10n
  * middle of the p2 of release, and of the p2 after it
  meas tran first find v(dbit) at=2.25u
  meas tran second find v(dbit) at=3.23u
  meas tran supply find v(vdd) at=3.23u
  let wrong = (first gt supply / 2) + (second lt supply / 2)
  echo "release $d after the CLK fall: dbit $&first V then $&second V"
  let errors = errors + wrong
end
let release_errors = errors
print release_errors
.endc
.end

* reset_leak: leakage of both integrators into vg across the swing, and the voltage left on Ci at reset release

.include $ROOT/top/integrator1.spice
.include $ROOT/top/integrator2.spice

.param period = 976.6n
.param drive = 8  $ 16 clocks moved neither figure by more than 2 uV at ss_1v62_m40
.param polarity = 1
.param release = {(drive + 4) * period + 2n}
.csparam tstop = {release + 50n}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50
Vrp vrp_src 0 {vdd/2+0.5}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vdd/2-0.5}
Rrn vrn_src vrefn 50
Vlow low_src 0 0
Rlow low_src low 50
Vhigh high_src 0 {vdd}
Rhigh high_src high 50

* LEAKAGE, P1 LEVELS
* vg of each integrator is held at VCM through an ammeter while its output is swept.
Vhold1 vgl1 vcm_src 0
Vswing1 outl1 vcm_src 0
Xdecl1 high low low high low low low en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rstl dbitl dbitbl vdd 0 decode1
Xscl1 vcm vcm vrefp vrefn vgl1 outl1 high low en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rstl vdd 0 sc_int1
Vhold2 vgl2 vcm_src 0
Eswing2 outl2 vcm_src outl1 vcm_src 1
Xscl2 vcm vcm vrefp vrefn vgl2 outl2 high high low low low high high vdd 0 sc_int2

* CLOCK AND RESET
* CLK falls at every whole period. RSTB falls and rises 2 ns after a CLK fall, as the controller drives it:
* low for two clocks at the start, high for the drive, then low for the two clocks before release.
Vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2 - 1n} {period})
Rclk clk_src clk 50
Vrstb rstb_src 0 pwl(0 0 {2*period + 2n} 0 {2*period + 3n} {vdd}
+ {release - 2*period} {vdd} {release - 2*period + 1n} 0 {release} 0 {release + 1n} {vdd})
Rrstb rstb_src rstb 50

* FORCED TRANSFERS
* Clipped high takes VREFN with the input at the top of the range, clipped low VREFP with it at the bottom.
Vin vin_src 0 {vdd/2 + 0.5*polarity}
Rin vin_src vin 50
Vbit bit_src 0 {vdd/2 - vdd/2*polarity}
Rbit bit_src bit 50

* BOTH INTEGRATORS
Xclock clk p1 p1d p2 p2d ch1 ch2 vdd 0 clockgen
Xbias ib1 ib2 vdd 0 ibias
Xint1 vin vcm vrefp vrefn v1 p1 p1d p2 p2d bit rstb low low low dbit dbitb ch1 ch2 ib1 vdd 0 integrator1
Xint2 v1 vcm vrefp vrefn v2 p1 p1d p2 p2d dbit dbitb rstb ib2 vdd 0 integrator2

* No latch decides here, so the default trtol and a 10 ns step cap serve. Against trtol = 1 and a 2 ns cap they
* moved left_mv by 13 uV and leak_pa by nothing at tt_1v80_27, in 40 % of the time. KLU is left out, because with
* it the operating point of the circuit with the old reset PMOS did not converge at tt_1v80_27 and ff_1v62_85.
.options trtol=7

.control
set num_threads=1
save v(vdd) v(rstb) v(v1) v(v2) v(xint1.vg) v(xint2.vg) vhold1#branch vhold2#branch
let left1 = vector(2)
let left2 = vector(2)
let k = 0

* LEFT ON CI AT RELEASE
foreach side 1 -1
  alterparam polarity = $side
  reset
  tran 1n $&tstop 0 10n
  let half = v(vdd)[0] / 2
  let ci1 = v(v1) - v(xint1.vg)
  let ci2 = v(v2) - v(xint2.vg)
  let t_release = 1e9
  let ci1_release = 1e9
  let ci2_release = 1e9
  meas tran t_release when v(rstb)=$&half rise=2
  meas tran ci1_release find ci1 at=$&t_release
  meas tran ci2_release find ci2 at=$&t_release
  let left1[k] = 1000 * ci1_release
  let left2[k] = 1000 * ci2_release
  echo "polarity $side: release at $&t_release s, Ci1 $&ci1_release V, Ci2 $&ci2_release V"
  let k = k + 1
end
let left1_mv = vecmax(abs(left1))
let left2_mv = vecmax(abs(left2))
let left_mv = max(left1_mv, left2_mv)
print left1_mv
print left2_mv
print left_mv

* LEAKAGE
* Picoamperes need tolerances far below the default, so the sweep runs last with its own options.
* In signoff's HSPICE mode every dc point starts cold and the Newton start fails, so noopiter goes straight to gmin stepping.
option reltol=1e-6 vntol=1e-10 abstol=1e-16 noopiter
dc vswing1 -0.68 0.68 0.04
let leak1_pa = 1e12 * vecmax(abs(i(vhold1)))
let leak2_pa = 1e12 * vecmax(abs(i(vhold2)))
let leak_pa = max(leak1_pa, leak2_pa)
print leak1_pa
print leak2_pa
print leak_pa
.endc
.end

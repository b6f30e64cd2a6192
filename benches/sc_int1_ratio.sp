* sc_int1_ratio: Cs1 over Ci1 as the virtual ground sees them, p2 and the four input quarters on

* SUPPLY AND REFERENCES
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 50
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50
Vrp vrp_src 0 {vdd/2+0.5}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vdd/2-0.5}
Rrn vrn_src vrefn 50

* SIGNAL PORTS
* Each run drives one port and reads the current that reaches vg through its 50 ohm.
Vin vin_src 0 DC {vdd/2} AC 1
Rin vin_src vin 50
Vout out_src 0 DC {vdd/2} AC 0
Rout out_src out 50
Vvg vg_src 0 DC {vdd/2}
Rvg vg_src vg 50

* GATES, P2 WITH ALL FOUR QUARTERS ON VIN
Vhi hi_src 0 {vdd}
Vlo lo_src 0 0
Rp1 lo_src p1 50
Rp2 hi_src p2 50
Ren_in hi_src en_in 50
Renb_in lo_src enb_in 50
Ren_cm123 lo_src en_cm123 50
Renb_cm123 hi_src enb_cm123 50
Ren_cm4 lo_src en_cm4 50
Renb_cm4 hi_src enb_cm4 50
Ren_rp123 lo_src en_rp123 50
Renb_rp123 hi_src enb_rp123 50
Ren_rn123 lo_src en_rn123 50
Renb_rn123 hi_src enb_rn123 50
Ren_rp4 lo_src en_rp4 50
Renb_rp4 hi_src enb_rp4 50
Ren_rn4 lo_src en_rn4 50
Renb_rn4 hi_src enb_rn4 50
Rrst lo_src rst 50

* DUT
Xdut vin vcm vrefp vrefn vg out p1 p2 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4
+ en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst vdd 0 sc_int1

.control
save v(vin) v(out) v(vg)
set cs_value = -1

* 10 kHz keeps the switch resistance out of the imaginary part
let omega = 2 * pi * 1e4

* Cs: vin driven, out held
ac lin 1 1e4 1e4
let cs_ff = 1e15 * imag((v(vg) / 50) / (v(vin) - v(vg))) / omega
set cs_value = "$&cs_ff"

* Ci: out driven, vin held
* the second analysis opens a new plot, so Cs is carried over as a variable
alter @vin[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1e4 1e4
let ci_ff = 1e15 * imag((v(vg) / 50) / (v(out) - v(vg))) / omega

let cs_ff = $cs_value
let cap_ratio = cs_ff / ci_ff
print cs_ff ci_ff
print cap_ratio
.endc
.end

* ota_alone: OTA open loop with a 3 pF load and its own bias current

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50

* BIAS
Ibn vdd ibn 2u

* DUT
Xdut vcm inn out ibn vdd 0 vdd 0 ota

* DC LOOP
* The inductor closes the loop at DC only, so the output settles at VCM plus the offset.
Lfb out inn 1e9
Cac inn nac 1
Vac nac 0 dc 0 ac 1

* LOAD
XCl1 out 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCl2 out 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27

.control
let dc_gain_db = -999
op
let out_offset_mv = 1000 * (v(out) - v(vcm))
print out_offset_mv

ac dec 10 0.01 1e8
let gain = vdb(out) - vdb(inn)
meas ac dc_gain_db find gain at=0.1
print dc_gain_db
.endc
.end

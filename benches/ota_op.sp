* ota_op: saturation voltages of the first OTA at its operating point, schematic only

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50

* BIAS
Xbias ibn ib2 vdd 0 ibias
XMload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DUT IN UNITY FEEDBACK AT DC
Xdut vcm inn out ibn vdd 0 vdd 0 ota
Lfb out inn 1e9
XCs2 out vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.control
op
let vsat_out_p_mv = 1000 * @m.xdut.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let vsat_out_n_mv = 1000 * @m.xdut.xm7a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vds_mirror_mv = 1000 * (v(vdd) - v(xdut.d2))
let vsat_mirror_mv = 1000 * @m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_ratio = @m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
print vsat_out_p_mv vsat_out_n_mv vds_mirror_mv vsat_mirror_mv gm_ratio
.endc
.end

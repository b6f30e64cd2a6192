* ota_offset: first-integrator OTA input offset in unity feedback

Vdd vdd 0 {vdd}
Vcm_src ncm 0 {vdd / 2}
Rcm ncm vcm 50
Xbias ib1 ib2 vdd 0 ibias
XMload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

Xdut vcm out out ib1 vdd 0 vdd 0 ota
XCs2 out vcm sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.control
op
let offset_mv = 1000 * (v(out) - v(vcm))
print offset_mv
.endc
.end

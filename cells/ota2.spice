* Second-integrator two-stage Miller OTA, NMOS input

.subckt ota2 inp inn out ibn vdd vss

* BIAS
XMB ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion unit

* TAIL
XMT1 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 8 units, 8x ibn
XMT2 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT3 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT4 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT5 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT6 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT7 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT8 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INPUT PAIR
XM1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
XM2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* MIRROR
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ density of M6
XM4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* SECOND STAGE
XM6 out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XM7a out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 16 units, 16x ibn, slew into Cc and the load
XM7b out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7c out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7d out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7e out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7f out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7g out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7h out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7i out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7j out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7k out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7l out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7m out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7n out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7o out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7p out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COMPENSATION
XRZ d2 cz vss sky130_fd_pr__res_high_po_0p35 l=4.9 $ zero near the output pole
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

* WIRE LOAD
Cw1 d1 vss 3f
Cw2 d2 vss 5f
Cw3 tail vss 3f
Cw4 out vss 10f
Cw5 ibn vss 3f
Cw6 cz vss 3f
Cw7 inp vss 3f
Cw8 inn vss 3f
.ends ota2

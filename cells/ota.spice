* Two-stage Miller OTA, NMOS input

.subckt ota inp inn out ibn vdd vss

* BIAS
XMB ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion unit

* TAIL
XMT1 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 16 units, 16x ibn
XMT2 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT3 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT4 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT5 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT6 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT7 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT8 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT9 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT10 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT11 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT12 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT13 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT14 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT15 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT16 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INPUT PAIR
XM1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ 240 um2, flicker
XM2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* MIRROR
* The mirror runs at the current density of M6, so M4's drain sits at its own Vsg and the offset balance holds.
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.85 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ short L for the mirror pole
XM4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.85 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* SECOND STAGE
XM6 out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=225 l=1.5 nf=15 ad=34.8 as=34.8 pd=244.64 ps=244.64 $ weak inversion, low Vdsat
XM7a out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 units, 10x ibn
XM7b out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7c out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7d out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7e out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7f out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7g out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7h out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7i out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM7j out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* COMPENSATION
XRZ d2 cz vss sky130_fd_pr__res_high_po_0p35 l=4.4 $ about 5.5 kohm
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8 $ 6 pF, folded white noise
.ends ota

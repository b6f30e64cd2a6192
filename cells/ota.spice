* Two-stage Miller OTA, NMOS input

.subckt ota inp inn out ibn vdd vss

* BIAS
XMB ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ short unit, keeps the ibn node fast

* TAIL
XMT1 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 12 units, 12x ibn
XMT2 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT4 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT5 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT6 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT7 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT8 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT9 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT10 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT11 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT12 tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* INPUT PAIR
XM1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ 240 um2, flicker
XM2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=4 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* MIRROR
* The mirror runs at the current density of M6, so M4's drain sits at its own Vsg and the offset balance holds.
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1 nf=8 ad=13.05 as=16.3125 pd=92.32 ps=115.4
XM4 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1 nf=8 ad=13.05 as=16.3125 pd=92.32 ps=115.4

* SECOND STAGE
* The sink carries twice the tail current, so the output keeps falling while the first stage slews into Cc.
XM6 out d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=1 nf=24 ad=52.2 as=56.55 pd=366.96 ps=397.54 $ weak inversion, low Vdsat
XM7a out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 units, 24x ibn
XM7b out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7c out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7d out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7e out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7f out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7g out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7h out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7i out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7j out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7k out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7l out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7m out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7n out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7o out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7p out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7q out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7r out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7s out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7t out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7u out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7v out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7w out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7x out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* COMPENSATION
XRZ d2 cz vss sky130_fd_pr__res_high_po_0p35 l=2.5 $ lead zero for the p1 pole ratio
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=38.8 l=38.8 $ 3 pF
.ends ota

* Two-stage Miller OTA, NMOS input

.subckt ota inp inn out ibn ch1 ch2 vdd vss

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

* CHOP PHASE COMPLEMENTS
XMC1n ch1b ch1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC1p ch1b ch1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMC2n ch2b ch2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC2p ch2b ch2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* INPUT CHOPPER
* Transmission gates, because at ss and -40 C neither device alone conducts well at VCM. Their resistance is in
* series with the pair's gates, so they are sized for a thermal noise well below the pair's.
XMS1n g1 ch1 inn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ ch1: inn to M1, inp to M2
XMS1p g1 ch1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS2n g2 ch1 inp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS2p g2 ch1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS3n g1 ch2 inp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ ch2: inp to M1, inn to M2
XMS3p g1 ch2b inp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMS4n g2 ch2 inn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS4p g2 ch2b inn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* INPUT PAIR
XM1 x1 g1 tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74 $ 60 um2, W/L kept for gm/Id, the chopper takes the flicker
XM2 x2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* MIRROR
* The mirror runs at the current density of M6, so its output drain sits at M6's Vsg and the offset balance holds.
XM3 x1 mg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1 nf=8 ad=13.05 as=16.3125 pd=92.32 ps=115.4
XM4 x2 mg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1 nf=8 ad=13.05 as=16.3125 pd=92.32 ps=115.4

* OUTPUT CHOPPER
* M3 and M4 swap the diode and the output with the input, so the mirror's flicker is chopped with the pair's.
* The switches carry no DC current, and the mirror drains sit a Vsg below VDD, where a PMOS alone conducts well.
XMS5 mg ch1b x1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ch1: M3 as the diode
XMS6 d2 ch1b x2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS7 mg ch2b x2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ch2: M4 as the diode
XMS8 d2 ch2b x1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* Weak-inversion beta-multiplier current reference

.subckt ibias ib1 ib2 vdd vss

* CORE NMOS
XMN1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ weak inversion, long for matching
XMN2a nc ng rs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 8 units, N = 8
XMN2b nc ng rs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2c nc ng rs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2d nc ng rs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2e nc ng rs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2f nc ng rs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2g nc ng rs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2h nc ng rs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RESISTOR
XR1 rs r1 vss sky130_fd_pr__res_high_po w=0.35 l=17.1  $ 4 x 17.1 um, 2 uA on ib1 at tt
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=17.1
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=17.1
XR4 r3 vss vss sky130_fd_pr__res_high_po w=0.35 l=17.1

* CASCODE
* The 8-unit device is cascoded because its drain voltage moved the current with the supply, even at L = 16.
XMNC pg vc nc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide, low saturation voltage
XMNB vc vc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ narrow diode, vc about 0.7 V
XMP5 vc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 uA

* CORE PMOS
XMP1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit, 1 uA at tt
XMP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* OUTPUTS
XMP3a ib1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 units, 2 uA
XMP3b ib1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP4 ib2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1 unit, 1 uA

* START-UP
* The pull-up is a chain of four because the lvt models stop at L = 20 um.
XMS1a su1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up
XMS1b su2 vss su1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1c su3 vss su2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1d st vss su3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 st ng vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sinks 1 uA, st low when running
XMS3 pg st ng vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ injector, off once st is low

* WIRE LOAD
Cw1 ng vss 10f
Cw2 nc vss 5f
Cw3 rs vss 5f
Cw4 r1 vss 5f
Cw5 r2 vss 5f
Cw6 r3 vss 5f
Cw7 vc vss 5f
Cw8 pg vss 10f
Cw9 ib1 vss 10f
Cw10 ib2 vss 10f
Cw11 su1 vss 5f
Cw12 su2 vss 5f
Cw13 su3 vss 5f
Cw14 st vss 5f
.ends ibias

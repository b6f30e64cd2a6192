* Two-phase non-overlapping clock with delayed phases

.subckt clockgen clk p1 p1d p2 p2d ch1 ch2 vdd vss

* CLOCK INVERTER
XI0n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XI0p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE 1 NAND
XN1a nand1 clk n1s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stack, doubled
XN1b n1s fb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1c nand1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1d nand1 fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE 2 NAND
XN2a nand2 clkb n2s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2b n2s fb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2c nand2 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2d nand2 fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHASE 1 DRIVE
XA1n ph1 nand1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the output path and the delay line
XA1p ph1 nand1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1n ph1n ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ predriver
XB1p ph1n ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO1n p1 ph1n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO1p p1 ph1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE 1 DELAY LINE
XD1n dl1a ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets the p1d lag
XD1p dl1a ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2n dl1b dl1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2p dl1b dl1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3n dl1c dl1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3p dl1c dl1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD4n ph1d dl1c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ sharpens the slow edge
XD4p ph1d dl1c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE 1 DELAYED DRIVE
XB3n ph1dn ph1d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ predriver
XB3p ph1dn ph1d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO3n p1d ph1dn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ decode gates of both integrators
XO3p p1d ph1dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PHASE 1 FEEDBACK
* Sense the loaded p1d pin itself, so phase 2 waits for the slowest bottom-plate gate.
XF1n fb1a p1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets the gap
XF1p fb1a p1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF2n fb1b fb1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF2p fb1b fb1a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF3n fb1 fb1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF3p fb1 fb1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PHASE 2 DRIVE
XA2n ph2 nand2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XA2p ph2 nand2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB5n ph2n ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB5p ph2n ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO5n p2 ph2n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XO5p p2 ph2n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE 2 DELAY LINE
XD5n dl2a ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5p dl2a ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD6n dl2b dl2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6p dl2b dl2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD7n dl2c dl2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7p dl2c dl2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD8n ph2d dl2c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD8p ph2d dl2c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASE 2 DELAYED DRIVE
XB7n ph2dn ph2d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB7p ph2dn ph2d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO7n p2d ph2dn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XO7p p2d ph2dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PHASE 2 FEEDBACK
XF5n fb2a p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF5p fb2a p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF6n fb2b fb2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF6p fb2b fb2a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF7n fb2 fb2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF7p fb2 fb2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CHOP TOGGLE
* A master-slave flop on ph2d with its own output as data, so the chop state changes as p2d falls and settles
* in the gap before p1, away from the end of p2 that the first integrator samples.
XT1n ma ph2d state vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master, open while ph2d is high
XT1p ma ph2dn state vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2n mb ma vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2p mb ma vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3n mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3p mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4n ma ph2dn mf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ master keeper
XT4p ma ph2d mf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT5n state ph2dn mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave, open while ph2d is low
XT5p state ph2d mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT6n stateb state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT6p stateb state vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT7n sf stateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT7p sf stateb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT8n state ph2d sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slave keeper
XT8p state ph2dn sf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CHOP PHASES
* Each NOR waits for the other phase's output to fall, so ch1 and ch2 never overlap.
XK1a k1 stateb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1b k1 ch2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1c k1s stateb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XK1d k1 ch2 k1s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XK2n k1n k1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2p k1n k1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3n ch1 k1n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the chopper of the first OTA
XK3p ch1 k1n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK4a k2 state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4b k2 ch1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4c k2s state vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XK4d k2 ch1 k2s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XK5n k2n k2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5p k2n k2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK6n ch2 k2n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK6p ch2 k2n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD
Cw1 clk vss 5f
Cw2 clkb vss 3f
Cw3 nand1 vss 3f
Cw4 n1s vss 1f
Cw5 nand2 vss 3f
Cw6 n2s vss 1f
Cw7 ph1 vss 5f
Cw8 ph1n vss 3f
Cw9 dl1a vss 2f
Cw10 dl1b vss 2f
Cw11 dl1c vss 2f
Cw12 ph1d vss 3f
Cw13 ph1dn vss 3f
Cw14 fb1a vss 2f
Cw15 fb1b vss 2f
Cw16 fb1 vss 5f
Cw17 ph2 vss 5f
Cw18 ph2n vss 3f
Cw19 dl2a vss 2f
Cw20 dl2b vss 2f
Cw21 dl2c vss 2f
Cw22 ph2d vss 3f
Cw23 ph2dn vss 3f
Cw24 fb2a vss 2f
Cw25 fb2b vss 2f
Cw26 fb2 vss 5f
Cw27 p1 vss 10f
Cw28 p1d vss 10f
Cw29 p2 vss 10f
Cw30 p2d vss 10f
Cw31 ma vss 1f
Cw32 mb vss 1f
Cw33 mf vss 1f
Cw34 state vss 2f
Cw35 stateb vss 2f
Cw36 sf vss 1f
Cw37 k1 vss 1f
Cw38 k1s vss 0.5f
Cw39 k1n vss 1f
Cw40 ch1 vss 10f
Cw41 k2 vss 1f
Cw42 k2s vss 0.5f
Cw43 k2n vss 1f
Cw44 ch2 vss 10f
.ends clockgen

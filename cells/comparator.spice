* StrongARM comparator with a set-reset latch behind stage inverters

.subckt comparator inp inn clk q qb vdd vss

* TAIL
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ strong tail

* INPUT PAIR
XM1 xa inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1.2 um2 for offset
XM2 xb inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REGENERATION
XM3 outa outb xa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, light output node
XM4 outb outa xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 outa outb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, regenerates at 1.62 V
XM6 outb outa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
* The pair drains are reset too, to avoid a memory of the last decision.
XP1 outa clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, whole p2 to reset
XP2 outb clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3 xa clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP4 xb clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STAGE INVERTERS
* The latch hangs behind inverters because its state-dependent input load gave a hysteresis of a few mV.
XS1 sa outa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small load on outa
XS2 sa outa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 sb outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS4 sb outb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SET-RESET LATCH
* sa rises when inp wins and sets lq, so q = 1 for inp above inn.
XL1 lqb sa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL2 lqb lq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL3 l1s sa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, doubled
XL4 lqb lq l1s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5 lq sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL6 lq lqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XL7 l2s sb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8 lq lqb l2s vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT BUFFERS
XB1 q lqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 100 fF bit line
XB2 q lqb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ lvt at l=0.35, tripled
XB3 qb lq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB4 qb lq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* WIRE LOAD
Cw1 inp vss 5f
Cw2 inn vss 5f
Cw3 clk vss 5f
Cw4 tail vss 3f
Cw5 xa vss 2f
Cw6 xb vss 2f
Cw7 outa vss 3f
Cw8 outb vss 3f
Cw9 sa vss 2f
Cw10 sb vss 2f
Cw11 lq vss 3f
Cw12 lqb vss 3f
Cw13 l1s vss 1f
Cw14 l2s vss 1f
Cw15 q vss 5f
Cw16 qb vss 5f
.ends comparator

* Gate decode and test-mode logic of sc_int1

.subckt decode1 p1d p2d bit rstb tm_short tm_cal tm_pol en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst dbit dbitb vdd vss

* TEST-MODE COMPLEMENTS
XMI2n tm_shortb tm_short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic at l = 0.25 for leakage
XMI2p tm_shortb tm_short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI3n tm_calb tm_cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI3p tm_calb tm_cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI4n tm_polb tm_pol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4p tm_polb tm_pol vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* RESET INVERTER
XMI1n rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1p rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* RESET HOLD
* RSTB moves within a nanosecond of the CLK fall, while p1d is still high, so a latch open in p1d alone passes a release into the p2 where it happens.
* A master open in p2d feeds the slave open in p1d, so a release reaches hold only at the next p1 and the p2 of release keeps the forced bit.
XMH6n p2db p2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH6p p2db p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMH7n master p2d rstb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ transparent in p2
XMH7p master p2db rstb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMH8n masterb master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH8p masterb master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMH9n h9n masterb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, on in p1
XMH10n master p2db h9n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH9p h9p masterb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMH10p master p2d h9p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMH1n p1db p1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH1p p1db p1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMH2n hold p1d master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ transparent in p1
XMH2p hold p1db master vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMH3n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH3p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMH4n h4n holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, on in p2
XMH5n hold p1db h4n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMH4p h4p holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMH5p hold p1d h4p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* FORCED BIT
* Low while hold is low, so both DACs select VREFN in every reset clock and in the first p2 after release.
XMF1n dbitb bit f1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMF2n f1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMF1p dbitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMF2p dbitb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMF3n dbit dbitb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives both integrators
XMF3p dbit dbitb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* DECODE, INPUT
XMD1n1 enb_in p1d d1_1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMD1n2 d1_1 tm_shortb d1_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMD1n3 d1_2 tm_calb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMD1p1 enb_in p1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD1p2 enb_in tm_shortb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD1p3 enb_in tm_calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI5n en_in enb_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI5p en_in enb_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94

* DECODE, VCM
XMD2n1 enb_cm123 p1d d2_1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMD2n2 d2_1 tm_short d2_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMD2n3 d2_2 tm_calb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMD2p1 enb_cm123 p1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD2p2 enb_cm123 tm_short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD2p3 enb_cm123 tm_calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI6n en_cm123 enb_cm123 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI6p en_cm123 enb_cm123 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD3n1 tm_any tm_shortb d3_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD3n2 d3_1 tm_calb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD3p1 tm_any tm_shortb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD3p2 tm_any tm_calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD4n1 enb_cm4 p1d d4_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD4n2 d4_1 tm_any vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD4p1 enb_cm4 p1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD4p2 enb_cm4 tm_any vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI7n en_cm4 enb_cm4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI7p en_cm4 enb_cm4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* DECODE, REFERENCES
XMD5n1 enb_rp4 p2d d5_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD5n2 d5_1 dbit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD5p1 enb_rp4 p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD5p2 enb_rp4 dbit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD6n1 enb_rn4 p2d d6_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD6n2 d6_1 dbitb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD6p1 enb_rn4 p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD6p2 enb_rn4 dbitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI8n en_rp4 enb_rp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI8p en_rp4 enb_rp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI9n en_rn4 enb_rn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI9p en_rn4 enb_rn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD7n1 cal_pb p1d d7_1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMD7n2 d7_1 tm_cal d7_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMD7n3 d7_2 tm_pol vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMD7p1 cal_pb p1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD7p2 cal_pb tm_cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD7p3 cal_pb tm_pol vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD8n1 cal_nb p1d d8_1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMD8n2 d8_1 tm_cal d8_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMD8n3 d8_2 tm_polb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.25 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMD8p1 cal_nb p1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD8p2 cal_nb tm_cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD8p3 cal_nb tm_polb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD9n1 en_rp123 cal_pb d9_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD9n2 d9_1 enb_rp4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD9p1 en_rp123 cal_pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD9p2 en_rp123 enb_rp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD10n1 en_rn123 cal_nb d10_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD10n2 d10_1 enb_rn4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD10p1 en_rn123 cal_nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD10p2 en_rn123 enb_rn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI10n enb_rp123 en_rp123 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI10p enb_rp123 en_rp123 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI11n enb_rn123 en_rn123 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI11p enb_rn123 en_rn123 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* WIRE LOAD
Cw1 p1d vss 3f
Cw2 p2d vss 3f
Cw3 bit vss 2f
Cw4 dbitb vss 2f
Cw5 rstb vss 2f
Cw6 rst vss 2f
Cw7 tm_short vss 2f
Cw8 tm_cal vss 2f
Cw9 tm_pol vss 2f
Cw10 tm_shortb vss 2f
Cw11 tm_calb vss 2f
Cw12 tm_polb vss 2f
Cw13 tm_any vss 2f
Cw14 en_in vss 3f
Cw15 enb_in vss 3f
Cw16 en_cm123 vss 2f
Cw17 enb_cm123 vss 2f
Cw18 en_cm4 vss 2f
Cw19 enb_cm4 vss 2f
Cw20 en_rp123 vss 2f
Cw21 enb_rp123 vss 2f
Cw22 en_rn123 vss 2f
Cw23 enb_rn123 vss 2f
Cw24 en_rp4 vss 2f
Cw25 enb_rp4 vss 2f
Cw26 en_rn4 vss 2f
Cw27 enb_rn4 vss 2f
Cw28 cal_pb vss 1f
Cw29 cal_nb vss 1f
Cw30 d1_1 vss 0.5f
Cw31 d1_2 vss 0.5f
Cw32 d2_1 vss 0.5f
Cw33 d2_2 vss 0.5f
Cw34 d3_1 vss 0.5f
Cw35 d4_1 vss 0.5f
Cw36 d5_1 vss 0.5f
Cw37 d6_1 vss 0.5f
Cw38 d7_1 vss 0.5f
Cw39 d7_2 vss 0.5f
Cw40 d8_1 vss 0.5f
Cw41 d8_2 vss 0.5f
Cw42 d9_1 vss 0.5f
Cw43 d10_1 vss 0.5f
Cw44 dbit vss 3f
Cw45 hold vss 1f
Cw46 holdb vss 1f
Cw47 p1db vss 1f
Cw48 f1 vss 0.5f
Cw49 h4n vss 0.5f
Cw50 h4p vss 0.5f
Cw51 p2db vss 1f
Cw52 master vss 1f
Cw53 masterb vss 1f
Cw54 h9n vss 0.5f
Cw55 h9p vss 0.5f
.ends decode1

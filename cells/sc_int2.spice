* Second integrator sampling network

.subckt sc_int2 vin vcm vrefp vrefn vg out p1 p1d p2 p2d bit bitb rstb vdd vss

* CAPACITORS
XCs1 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03  $ 250 fF
XCi1 vg out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03  $ 500 fF, Cs/Ci = 0.5
XCi2 vg out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03  $ second unit

* TOP-PLATE SWITCHES
XMT1 top p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT2 top p2 vg vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ wider takes a fixed charge each clock

* BOTTOM-PLATE SWITCHES
* vin swings 0.13 V to vdd - 0.13 V, so both halves are needed.
XMB1n bot en_in vin vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width
XMB1p bot enb_in vin vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice n, high end of swing
XMB2n bot en_rp vrefp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width
XMB2p bot enb_rp vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice n, high end of swing
XMB3n bot en_rn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width
XMB3p bot enb_rn vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice n, high end of swing

* RESET ACROSS CI
* NMOS alone, as in sc_int1.
XMRn vg rst out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties Ci2 within two reset clocks at ss, where 0.42 left 68 mV
XMI1n rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, long for leakage
XMI1p rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice n

* DECODE
* The input path goes through two inverters to match the delay of the reference decode.
XMI2n enb_in p1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, long for leakage
XMI2p enb_in p1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice n
XMI3n en_in enb_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, long for leakage
XMI3p en_in enb_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice n
XMD1n1 enb_rp p2d d1_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack of 2
XMD1n2 d1_1 bit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack of 2
XMD1p1 enb_rp p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ logic, long for leakage
XMD1p2 enb_rp bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ logic, long for leakage
XMD2n1 enb_rn p2d d2_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack of 2
XMD2n2 d2_1 bitb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ stack of 2
XMD2p1 enb_rn p2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ logic, long for leakage
XMD2p2 enb_rn bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ logic, long for leakage
XMI4n en_rp enb_rp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, long for leakage
XMI4p en_rp enb_rp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice n
XMI5n en_rn enb_rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, long for leakage
XMI5p en_rn enb_rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ twice n

* WIRE LOAD
Cw1 top vss 5f
Cw2 bot vss 5f  $ wire and bottom-plate parasitic
Cw3 vg vss 5f
Cw4 out vss 10f
Cw5 vin vss 5f
Cw6 vcm vss 3f
Cw7 vrefp vss 3f
Cw8 vrefn vss 3f
Cw9 p1 vss 2f
Cw10 p1d vss 2f
Cw11 p2 vss 2f
Cw12 p2d vss 2f
Cw13 bit vss 2f
Cw14 bitb vss 2f
Cw15 rstb vss 2f
Cw16 rst vss 2f
Cw17 en_in vss 2f
Cw18 enb_in vss 2f
Cw19 en_rp vss 2f
Cw20 enb_rp vss 2f
Cw21 en_rn vss 2f
Cw22 enb_rn vss 2f
Cw23 d1_1 vss 0.5f
Cw24 d2_1 vss 0.5f
.ends sc_int2

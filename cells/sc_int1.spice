* First integrator sampling network

.subckt sc_int1 vin vcm vrefp vrefn vg out p1 p2 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst vdd vss

* SAMPLING CAPACITOR, 4 QUARTERS
* MIM bottom plates (c1) sit on the switched nodes to keep their parasitic off the virtual ground.
XCs1 top b123 sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68  $ 500 fF quarter
XCs2 top b123 sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68  $ 500 fF quarter
XCs3 top b123 sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68  $ 500 fF quarter
XCs4 top b4 sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68  $ 500 fF quarter, own bottom

* INTEGRATING CAPACITOR, 8 UNITS
XCi1 vg out sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68  $ unit of 4 pF
XCi2 vg out sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68  $ unit of 4 pF
XCi3 vg out sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68  $ unit of 4 pF
XCi4 vg out sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68  $ unit of 4 pF
XCi5 vg out sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68  $ unit of 4 pF
XCi6 vg out sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68  $ unit of 4 pF
XCi7 vg out sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68  $ unit of 4 pF
XCi8 vg out sky130_fd_pr__cap_mim_m3_1 w=15.68 l=15.68  $ unit of 4 pF

* TOP-PLATE SWITCHES
* vdd - vcm is close to the body-biased threshold at ss and -40 C, so these switches are wide for their load.
XMT1 top p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ twice the width for 2 pF, same as p2 switch
XMT2 top p2 vg vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58  $ shared diffusion on vg, keeps its junction as before

* BOTTOM-PLATE SWITCHES, QUARTERS 1-3
XMB1n b123 en_in vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.5 pF, top switch dominates
XMB1p b123 enb_in vin vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice n, high end of swing
XMB2n b123 en_cm123 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as input
XMB2p b123 enb_cm123 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice n, high end of swing
XMB3n b123 en_rp123 vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as input
XMB3p b123 enb_rp123 vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice n, high end of swing
XMB4n b123 en_rn123 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as input
XMB4p b123 enb_rn123 vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice n, high end of swing

* BOTTOM-PLATE SWITCHES, QUARTER 4
XMB5n b4 en_in vin vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, for 500 fF
XMB5p b4 enb_in vin vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n, high end of swing
XMB6n b4 en_cm4 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, for 500 fF
XMB6p b4 enb_cm4 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n, high end of swing
XMB7n b4 en_rp4 vrefp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, for 500 fF
XMB7p b4 enb_rp4 vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n, high end of swing
XMB8n b4 en_rn4 vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice minimum, for 500 fF
XMB8p b4 enb_rn4 vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ twice n, high end of swing

* RESET ACROSS CI
* NMOS alone, because an LVT PMOS with its gate at VDD conducts once out nears VDD and leaks into vg.
XMRn vg rst out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the width for 4 pF, empties Ci1 within two reset clocks at ss
.ends sc_int1

* Shared stimulus of the test-mode benches, with hibmon_ctrl co-simulated

.include $ROOT/top/hibmon.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SOLVER
* KLU factors this matrix faster than Sparse. It is set here and not in [spice], because KLU breaks .noise in other benches.
* trtol = 2 as in mod_dc's deck; ngspice lowers it to 1 in a deck with XSPICE devices unless xtrtol is set in .control.
.options klu trtol=2

.param vref = 0.5
.param period = 976.6n
.param ttest = 100n

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm_src ncm 0 {vdd / 2}
Rcm ncm vcm 50
Vrefp_src nrefp 0 {vdd / 2 + vref}
Rrefp nrefp vrefp 50
Vrefn_src nrefn 0 {vdd / 2 - vref}
Rrefn nrefn vrefn 50

* INPUT
Vin_src nin 0 {vdd / 2 + xin * vref}
Rin nin vin 50

* CLOCK
Vclk_src nclk 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
Rclk nclk clk 50

* TEST AND SEL
Vtest_src test 0 pwl(0 0 {ttest} 0 {ttest + 1n} {vdd})
Vsel_src sel 0 {sel * vdd}

* CONTROLLER
* The d_cosim delay stands for the routed controller's clock-to-line delay. The flow's 6_core_lines.rpt puts the core lines
* 0.63 to 0.97 ns after the CLK fall at its fast corner and 1.74 to 2.71 ns at its slow one.
* With the bridges and buffers here they move about 0.7 ns after the fall, near the fast end, and reset_release covers the whole range.
* RSTB therefore rises while p1d is still high (it falls 2.3 to 4.3 ns after CLK), which the master latch of decode1's reset hold is there for.
* The core lines have no reset and are unknown until the first falling CLK edge, so out_undef takes them low until then.
.model ctrl_sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hibmon_ctrl_cosim.vvp"] delay=0.5n
.model ctrl_drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
Asense [clk test sel dout] [clk_d test_d sel_d dout_d] ctrl_sense
Actrl [clk_d test_d sel_d dout_d] [tm_short_d tm_cal_d tm_pol_d rstb_d done_d pol_d
+ word8_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d] ctrl
Adrive [tm_short_d tm_cal_d tm_pol_d rstb_d] [tm_short_in tm_cal_in tm_pol_in rstb_in] ctrl_drive

* READOUT
* An unknown WORD bit reads as mid-supply, so the level check in hibmon/testmode.py refuses it.
* DONE and POL keep the low default, because their edges are found at VDD/2 and they are unknown until the first CLK fall.
.model ctrl_read dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p
Aread_flags [done_d pol_d] [done pol] ctrl_drive
Aread_word [word8_d word7_d word6_d word5_d word4_d word3_d word2_d word1_d word0_d]
+ [word8 word7 word6 word5 word4 word3 word2 word1 word0] ctrl_read

* CORE LINE BUFFERS
Xbuf_short tm_short_in 0 0 vdd vdd tm_short sky130_fd_sc_hd__buf_2
Xbuf_cal tm_cal_in 0 0 vdd vdd tm_cal sky130_fd_sc_hd__buf_2
Xbuf_pol tm_pol_in 0 0 vdd vdd tm_pol sky130_fd_sc_hd__buf_2
Xbuf_rstb rstb_in 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2

* DUT
Xdut vin vcm vrefp vrefn clk rstb tm_short tm_cal tm_pol dout vdd 0 hibmon
Cdout dout 0 100f

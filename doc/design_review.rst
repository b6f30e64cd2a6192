Design review
=============

We keep one row for each finding of the hibmon design review and of the reviews that followed it. The fix is in the design already, and the last column names the bench, row or test that watches it. Unless a row names another run, its figures are from the CI run of commit 729214f (``.ci/run`` on a clean clone), with ota and sc_int1 extracted and the other cells as schematics.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 30

   * - No.
     - Finding
     - Severity
     - Fix in hibmon
     - Covered by
   * - 1
     - A plain pfet_01v8 mirror leaves the input pair in triode at ss_1v62_m40.
     - critical
     - Mirror and second stage are pfet_01v8_lvt. The pair keeps 717 mV of Vds at ss_1v62_m40 (ota_ac vds_pair_mv).
     - ota_gain at every corner. ota_ac prints vds_pair_mv.
   * - 2
     - The output swing was sized at the easy corner, so integrator 1 clips at ff, 85 C, 1.62 V.
     - critical
     - Corner ff_1v62_85 added. Output devices run in weak inversion, and ota_ac prints the gain with the output at VCM and VCM +/- 0.69 V.
     - ota_ac (gain_high_db, gain_low_db, vsat_out_p_mv, vsat_out_n_mv), count_error and sndr at ff_1v62_85. At ff_1v62_85 the gain at VCM + 0.68 V (43.9 dB against the 50 dB budget) and the PMOS saturation voltage (107 mV against 90 mV, ``make ota-op`` at commit a3bef04) are still short and stand in ``signoff/pending``. The model takes the whole DC curve.
   * - 3
     - The top-plate switches lose conductance in p2 at ss_1v62_m40.
     - major
     - The switches are sized from switch_settle over their real excursion, now with the real OTA and phases (R2 below).
     - switch_residual row of the project's own configuration, count_error at ss_1v62_m40.
   * - 4
     - Transmission gates with plain pfet_01v8 halves have a dead band near 0.93 V at ss, -40 C.
     - major
     - Every transmission gate has nfet_01v8_lvt and pfet_01v8_lvt halves.
     - track_tau row (VIN step 0.75 V to 1.1 V at each corner), count_error at ss_1v62_m40.
   * - 5
     - An output pole at four times the crossover does not meet pole_split.
     - major
     - Sized for p1. A res_high_po_0p35 nulling resistor in series with the 3 pF Miller capacitor moves the compensation zero. pole_split is 5.00 at worst (ff_1v98_85).
     - loop_pm and pole_split, both phases, printing the worse. int1_loop prints fc, margin and ratio for each phase. The mirror pole is not simulated on its own, and its 15-times target stays in ``signoff/pending``.
   * - 6
     - The noise budget left out flicker noise.
     - major
     - The first OTA is chopped at fs/2, so the flicker of its pair and mirror leaves the band, and its pair is 60 um2 for a small capacitance on the virtual ground. Before the chopper the model gave 4.1 to 4.8 uV of flicker from 1 Hz over the four corners.
     - sndr and sndr_stretch (mean of 16 seeds): 88.86, 90.04, 87.67 and 87.55 dB at tt_1v80_27, ss_1v62_m40, ff_1v98_85 and ff_1v62_85, so the stretch row of 86 dB is met at every corner.
   * - 7
     - The CPU budget for CI did not close.
     - major
     - See B7. The whole-modulator benches print their analysis time, and ``.ci/run`` prints its CPU time: 144.7 minutes.
     - mod_dc and testmode_zero analysis_s, and the CPU time in the README.
   * - 8
     - The gain word is not 192, and gain mode drives both integrators into the rails.
     - minor
     - The expected word comes from the model with the measured OTA curve.
     - ``hibmon.model_bench words`` gives the expected words at each corner (224 and 33), and the gain-code bench of ``make testmode`` compares the transistors with them.
   * - 9
     - The count budget has less room than it seems.
     - minor
     - The OTA's systematic offset is -0.08 to 0.29 mV over the five corners of the project's own configuration (ota_systematic_offset), its random offset 1.78 mV in one chop state (sigma of 30 seeds, ota_offset), and the pair is long to cut DIBL.
     - count_error, zero_code, the zero-code goal, model_match.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 30 30

   * - No.
     - Case
     - Fix in hibmon
     - Covered by
   * - 1
     - The start-up row passes when the reference never starts, because both readings of a dead reference agree.
     - ibias_startup also solves the live operating point of a second copy of the reference, held in its live state by ``.nodeset``. The figure is the larger of the settling error and the error of the ramped current against the live one, and the bench prints both currents.
     - bias_startup at every corner, and the planted fault ``tests/faults/ibias_no_startup.patch``, which removes the injector and reads about 100 %.
   * - 2
     - No planned bench runs the gain code on transistors, so a swapped polarity or a wrong quarter count in the sc_int1 decode would pass.
     - Rule for the gain-code bench: SEL-high levels at both polarities on transistors at tt_1v80_27 and ss_1v62_m40, each count within 2 of the model. The decode itself was checked for one clock of each test-mode case against Cs1/Ci1 (within 0.5 %).
     - The gain-code bench of ``make testmode`` at tt_1v80_27 and ss_1v62_m40, each word within 2 counts of the model (``signoff/gain_code.toml``).
   * - 3
     - The tester cannot know when WORD is valid or what a change of SEL does.
     - Rule for the controller: TEST low resets it, a synchronised change of SEL restarts it, and each polarity window begins with a reset. WORD is updated only when a window completes and is then held. The latency in clocks is given for each code.
     - logic_sim, with the latencies in the README.

Review of the first cut
-----------------------

The first cut was reviewed from its netlists, its whole-modulator waveforms and runs of the short benches at eleven crossing corners. Each finding below has its failing case, and the first ten rows are the repairs made for them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in hibmon
     - Covered by
   * - R1
     - At fs_1v98_85 the first OTA gives 54.3 dB because M4 leaves saturation (Vds 247 mV, Vdsat 253 mV), and its systematic offset is 6.2 mV there and 3.6 mV at ff_1v62_85. (W/L)6/(W/L)4 was 30 against about 4.
     - major
     - The mirror was widened toward M6's current density and the balance condition is met on both sides at 4, with M6 left in weak inversion. The pair and the mirror got area for flicker noise. The gain is 63.0 dB at ff_1v62_85 and 61.0 dB at fs_1v98_85, and the offset at most 0.29 mV.
     - ota_gain at the locked corners, ota_gain_cases and ota_systematic_offset (at most 2 mV) in the project's own configuration, which has fs_1v98_85 as a fifth corner.
   * - R2
     - At ss_1v62_m40 the p2 virtual-ground switch of sc_int1 nearly closes under body effect while the top plate is kicked up to 0.68 V above VCM, and the transfer leaves 4e-4 to 1.1e-3 of the step, more for larger steps.
     - major
     - The kick itself was not the limit. With a tail current above the sink current, the first OTA's output first rose and then slewed down on the sink alone. The sink now carries twice the tail current, the Miller capacitor is 3 pF and the bias units are short. XMT2 stays at 6 um, because wider switches leak more at 85 C. The spread is 84 ppm at ss_1v62_m40 and at most 9 ppm elsewhere, with the drawn cells.
     - switch_settle, rebuilt with the real OTA, bias and clockgen phases, and the switch_residual row (spread of the residual fraction over eight steps of both signs, at most 200 ppm).
   * - R3
     - The second integrator reused the first OTA at half the bias, with a p2 crossover of 1.11 to 1.19 MHz and 5 to 7 % of the step left at ss_1v62_m40.
     - major
     - New leaf ota2 with its own Miller capacitor, nulling resistor and output stage.
     - int2_pm over the swing, int2_crossover (at least 2 MHz), int2_residual (at most 1 %) from int2_settle, which also prints slew_ns. The 150 ns slewing target is unmet at ss_1v62_m40 and listed.
   * - R4
     - The OTA's folded white noise is as large as its in-band figure, and the mirror gives more than half of the flicker. The estimate was 85.4 dB at ff_1v62_85.
     - major
     - Pair and mirror area, Miller capacitor and current traded against settling. ota_ac prints white_nv and folded_uv beside noise_in_uv. With the virtual ground's white-noise gain (C3) the OTA's folded term is 3.5 to 5.4 uV, and the chopper takes its flicker out of the band (model_sndr), against the 4.5 uV aim at the ff corners (pending).
     - The noise note in doc/notes, and sndr from model_sndr at every corner.
   * - R5
     - The loop benches measured at VCM only.
     - major
     - int1_loop adds VCM +/- 0.68 V and int2_loop VCM +/- 0.51 V, and both print the worst of both phases and all points.
     - loop_pm, pole_split and int2_pm.
   * - R6
     - After reset the first bit is the comparator's decision on a tie, so the count and the gain windows' clipping depend on it.
     - major
     - The decode moved out of sc_int1 into decode1, which forces the DAC bit of both integrators low while RSTB is low and through the first p2 after release. The unused phases p1b, p1db, p2b and p2db were removed.
     - count_error, and the first_bits figure of mod_dc, which must agree at all four corners for each input.
   * - R7
     - clock_gap loaded the phases with 150 fF and 300 fF where the circuit has about 45 fF and 60 fF.
     - minor
     - clock_gap now loads clockgen with decode1, sc_int1, sc_int2 and the comparator.
     - gap_min and gap_max, and ff_1v98_m40 in the crossings table.
   * - R8
     - A release of RSTB in p1 gives one count more than one in p2.
     - minor
     - The benches release RSTB 2 ns after the falling edge of CLK, as the controller will.
     - count_error and zero_code.
   * - R9
     - v2 drops 10 to 28 mV during the decision at ff_1v98_85.
     - minor
     - None needed in the circuit. The kickback is printed for the model.
     - comparator_decide prints kickback_mv into a source like the second integrator's output.
   * - R10
     - The README and size comments claimed figures that no bench measures, the comparator's title named the wrong latch, and the analysis-time figure was named as CPU time.
     - minor
     - Unmeasured figures were dropped or measured, the README names the run of each figure, and the figure is now analysis_s.
     - Read against the benches.
   * - F2
     - The offset fix done by narrowing M6 would give M6 a Vdsat of 0.19 to 0.23 V where the -6 dBFS peak leaves 0.13 V.
     - major
     - M6 was kept wide and in weak inversion (R1).
     - loop_pm and pole_split over the swing, ota_ac gain_high_db and gain_low_db.
   * - F6
     - The counts depended on the start state: after reset the first bit was the comparator's decision on a tie, and a release of RSTB in p1 gave one count more than one in p2.
     - major
     - decode1 forces the DAC bit low while RSTB is low and through the first p2 after it rises, with a master latch in p2d ahead of its hold latch so that a release right at the CLK fall cannot pass into that p2. The controller releases RSTB only at a falling edge of CLK, and the model starts from the same forced state with its noise off.
     - reset_release (RSTB 0.3 to 100 ns after the CLK fall, at every corner), count_error and the first eight counted bits of mod_dc (equal at every corner), model_match (model_count runs mod_dc at ±0.5 Vref beside the model), the gain-code bench of ``make testmode``, and the pytest cases that check the ideal loop's first bits from reset against a hand calculation.
   * - F7
     - A difference of two gain windows needs 513 codes in a 9-bit WORD.
     - major
     - WORD is the unsigned ones count of one window and POL tells its polarity.
     - logic_sim (both gain windows with POL, against the model's bit streams in ``tests/cases/logic``) and the gain-code bench of ``make testmode``, which compares each window on transistors with the model's word.
   * - F8
     - The controller's sequences were open: TEST released asynchronously, latency without the synchroniser, DONE held through a restart, and CI's zero code taken with static levels.
     - major
     - TEST passes a reset synchroniser, a synchronised SEL change restarts the controller and clears DONE, the four core lines change only at a falling edge of CLK, and the latencies are given from the pin edge.
     - logic_sim (SEL changed and TEST dropped mid-window, TEST released at six offsets in the period with the latency checked, a monitor on the core lines, and the reset test for unknown outputs), the planted fault ``tests/faults/ctrl_sel_unsynchronised.patch``, and zero_code with the controller co-simulated through d_cosim at every corner.
   * - F9
     - CI's time did not close with every planned run.
     - minor
     - mod_dc runs the block simulations that a count needs beside its transistor run, and the gain-code bench runs in ``make testmode`` outside CI, because CI has no room for its two runs under 120 CPU minutes (see the README).
     - The CPU time in the README and the gain_code_ci row of ``signoff/pending``.

Review of the built modulator
-----------------------------

The built modulator was reviewed from its netlists and layouts, whole-modulator transients with the integrators' outputs saved, a sweep of the leakage into the first virtual ground, the model over 30 noise seeds and against an independent loop, and one-line mutants of the model, the controller and the layout scripts. The rows below are numbered as that review's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in hibmon
     - Covered by
   * - B1
     - The reset switch across Ci1 (and Ci2) was a minimum-length pfet_01v8_lvt with its gate at VDD, which conducts once the output nears VDD: 11.8 nA into vg at VCM + 0.68 V at ff_1v62_85, an error that is one-sided and not noise-shaped.
     - critical
     - Both resets are one LVT NMOS (2 um in sc_int1, 1 um in sc_int2), wide enough to empty Ci within the controller's two reset clocks at ss_1v62_m40. sc_int1 lost its rstb port and was redrawn.
     - reset_leak (at most 50 pA within VCM ± 0.68 V) and reset_left (at most 1 mV at RSTB's release after a clipped window), both integrators at five corners; model_step; the planted fault ``tests/faults/reset_lvt_pmos.patch``, which fails both reset_leak and model_step.
   * - B2
     - The model took its DC curves from the OTAs loaded by capacitors, so no switch entered it, and a count cannot show a wrong model.
     - major
     - The DC curve and the leakage into vg come from each integrator held in p1 with its own switches (int1_dc, int2_dc), and each whole clock of the integrators' settling benches gives the model its input and DAC gains and the charge injected after each DAC level. int1_step drives the first integrator on transistors with the model's -6 dBFS record across both peaks of v1 and compares every clock with the model's prediction.
     - model_step (at most 1 mV, five corners), and model_match from the same whole-modulator runs as the counts.
   * - B3
     - The SNDR verdict was one noise draw: 85.2 to 87.5 dB over 30 seeds at ff_1v62_85.
     - major
     - The sndr row is judged on the mean powers of 16 fixed seeds, and model_sndr prints the worst and best seed.
     - sndr and sndr_stretch, and the pytest case on averaging powers.
   * - B4
     - The band's lower edge moved with the record length, because the bins at DC took the mean of their neighbours and the flicker below the first bin was left out.
     - major
     - The band runs from 1 Hz. The span below the third bin takes the neighbours' mean less the OTA's flicker there, plus the flicker integrated from the ``.noise`` density, swept from 1 Hz.
     - The pytest cases on the band edge (white noise, a declared flicker density, a record that reaches below 1 Hz), and the 2^17 and 2^20 figures of the datasheet.
   * - B5
     - One-line mutants passed every model test: the comparator offset's and the kickback's signs, the settling residual's sign, the two OTA curves exchanged, and a first-order loop test whose loop was never run.
     - major
     - A known-answer test for each term, worked from its equation, and the first-order test now runs the model's loop with the second integrator bypassed. A tie on v2 decides 0, and the tests that meet a tie say so.
     - ``tests/test_model.py``, section on known answers.
   * - B6
     - The pending row on crossing passives blamed signoff, which takes resistors high with capacitors low. The crossing script wrote res and cap equal, so the two split crossings ran with both passives high and both low.
     - major
     - ``hibmon/crossings.py`` gives each crossing its own res and cap and refuses one that names only one of them. Both split crossings meet every row (see the crossing record).
     - ``tests/test_crossings.py`` and ``make crossings``.
   * - B7
     - CI ran 24 whole-modulator runs of 441 to 724 s, about 180 CPU minutes, where a later machine may have two cores.
     - major
     - model_count's transistor runs are now mod_dc's, so one command bench gives the count, the supply current and the model's count (16 runs left). The run was profiled. Both whole-modulator decks use KLU and trtol = 2 (testmode_zero's through ``xtrtol``) and simulate identical parallel units as one instance, and the benches of one signoff run share their block simulations at each corner. Run alone, mod_dc took 246.8 s at its slowest and testmode_zero 278.8 s before the first OTA was chopped, and 281.0 s and 299.2 s after, within the 300 s ceiling. ``.ci/run`` prints its CPU time, 144.7 minutes with the chopper.
     - The CPU time in the README, and the cpu_time row of ``signoff/pending`` while a run stays above the 240 s aim.
   * - B8
     - The records described an older design: the pair as 120 um2, an OTA offset of 1.3 to 3.7 mV, 42.1 dB at the swing's peak, and an sndr row waiting for the model.
     - minor
     - The review table, the crossing record and the mismatch record were rewritten from named runs at the head, and every figure of the README and the datasheet names its run.
     - Read against the runs named.
   * - B9
     - The controller's bench never saw WORD[8], the end codes or a shifted window: every expected word was 224 or less and every sequence periodic, so a WORD cut to eight bits and a window end that wins over a restart passed. The flow timed the outputs against the rising edge, and the co-simulation read an unknown WORD bit as 0.
     - minor
     - ``make logic-cases`` writes +1.0 Vref (256), a stuck-low DOUT (0) and +0.3 Vref, whose word changes when the window shifts by one clock. The flow times TM_SHORT, TM_CAL, TM_POL and RSTB against the CLK fall, from 0.3 ns to 100 ns after it, and reports their routed delays (0.63 to 0.97 ns fast, 1.74 to 2.71 ns slow). The readout bridge shows an unknown WORD bit at VDD/2, which ``hibmon/testmode.py`` refuses.
     - logic_failures with the planted faults ``ctrl_word_eight_bits`` and ``ctrl_end_over_restart``, flow_setup_slack and flow_hold_slack, word_latch (0 at every corner), and the pytest case on the readout bridge.
   * - B10
     - Reordering the pair and the mirror from ABBA to AABB passed DRC and LVS, and Magic adds metal4-to-metal3 coupling over each MIM capacitor on top of the kit's model.
     - minor
     - Each layout script computes the centroids of the pair halves, the mirror halves and the tail and sink units against the bias diode (ota), and of the Cs quarters against the Ci units (sc_int1), from the placed devices, and stops with no GDS if they differ by more than 1 nm. The tail and sink units now interleave round the bias diode. On a lone capacitor the coupling is 11.4 fF on a 250.6 fF unit (4.56 %) and 130.9 fF on the 3.04 pF Miller capacitor (4.31 %), counted twice because the tech file does not treat the MIM top plate as a shield (``make mim-coupling``).
     - The planted fault ``tests/faults/ota_pair_aabb.patch`` in ``signoff/ota.toml``, and the mim_coupling row of ``signoff/pending``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in hibmon
     - Covered by
   * - C1
     - The one-step check on DC inputs could not see the leak, because v1 stays within about +0.5 V of VCM, where the old switch leaked 65 pA.
     - critical
     - int1_step runs the model's -6 dBFS record around the highest and the lowest v1, which reach VCM ± 0.68 V.
     - model_step at five corners, and the fault ``reset_lvt_pmos``, which reads about 2.4 mV at ff_1v62_85.
   * - C2
     - A standard-Vt PMOS reset would leave the reset to the 0.42 um LVT NMOS, and 35 to 45 mV of the last forced transfer at release.
     - major
     - The NMOS is 2 um in sc_int1 and 1 um in sc_int2. A 0.42 um switch left 679 mV on Ci1 clipped high at ss_1v62_m40.
     - reset_left at five corners.
   * - C3
     - The OTA's white noise does not enter one to one: the virtual ground's capacitance Cvg gives it a power gain of 1 + 2p + 2p^2 (p = Cvg/Cs1).
     - major
     - int1_cvg measures Cvg on the extracted integrator (807 to 855 fF over the four corners as first built, 296 to 312 fF with the smaller pair and the chopper), ota1_noise the closed-loop bandwidth of both phases, and the model enters the OTA's noise at the end of both phases. Cvg is not added to the settling.
     - sndr, and the pytest case on the white-noise gain.
   * - C4
     - The CPU budget did not close: 16 runs of 476 s are 127 CPU minutes before any other bench.
     - major
     - As B7. Rows that read a whole-modulator run stay in ``signoff/hibmon.toml`` beside it.
     - The CPU time in the README and ``signoff/pending``.
   * - C5
     - The restart cases never reached a window's end: a SEL edge 500 ns after a window's last edge restarts three clocks on, inside the next reset.
     - major
     - Cases with SEL edges 500 ns after the fall three and two clocks before a window's last edge. The first restarts on that edge and no word is written. The second lets the window write its word, and the restart follows one edge later.
     - logic_failures, and the planted fault ``ctrl_end_over_restart``.

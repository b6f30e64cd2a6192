# hibmon

hibmon is a second-order switched-capacitor delta-sigma modulator for the diagnostic monitor of an optical transceiver, designed at transistor level on SKY130 (sky130A). It samples at 1.024 MHz with an oversampling ratio of 256, so the signal band is 2 kHz, and it runs from one supply of 1.62 to 1.98 V between -40 and 85 C. The full scale is ±0.5 V about VCM = VDD/2, and the bit stream leaves on DOUT.

The datasheet, with the pins, operating conditions, results at every corner and the main curves, is `doc/datasheet.md`.

The loop has the Boser-Wooley form with two delaying integrators of coefficient 0.5. Each integrator is a switched-capacitor network around a two-stage Miller OTA with a nulling resistor, a StrongARM comparator takes the sign of the second integrator at the start of p1, and the bit selects VREFP or VREFN for both sampling capacitors in the following p2. The first integrator (ota and sc_int1) is drawn in Magic and signed off on its extracted netlist.

```
            VREFP VREFN VCM                 VREFP VREFN VCM
                 |    |   |                      |    |   |
 VIN ──> [ sc_int1 + ota ] ── v1 ──> [ sc_int2 + ota2 ] ── v2 ──> [ comparator ] ── DOUT
             ^ gates  (0.5)               ^ gates  (0.5)               ^          |
 TM_* RSTB ──> [ decode1 ] <── bit, p1d, p2d ─── dbit ─────────────────┼──────────┘
 CLK ──> [ clockgen ] ── p1 p1d p2 p2d ────────────────────────────────┘ (strobe = p1)
 VDD ──> [ ibias ] ── ib1 (2 uA), ib2 (1 uA) ──> ota, ota2
```

## Blocks

| Cell | File | Content | View |
|---|---|---|---|
| ota | `cells/ota.spice`, `layout/ota.tcl` | nfet_01v8_lvt pair (60 um2 each) chopped at fs/2 by lvt transmission gates at its inputs and pfet_01v8_lvt switches that swap the mirror's diode and output, pfet_01v8_lvt mirror and second stage, 12 tail and 24 sink units, 3 pF Miller capacitor with a res_high_po_0p35 nulling resistor (l = 2.5 um) | drawn |
| sc_int1 | `cells/sc_int1.spice`, `layout/sc_int1.tcl` | Cs1 = 4 x 500 fF, Ci1 = 8 x 500 fF in a common-centroid array with a dummy ring, lvt transmission gates, 12 um two-finger lvt virtual-ground switches, a 4 um lvt NMOS reset across Ci1 | drawn |
| decode1 | `cells/decode1.spice` | gate decode of sc_int1 for the phases, the bit and the test mode, and the reset hold that forces the DAC bit | schematic |
| ota2 | `cells/ota2.spice` | second-integrator OTA, 1 pF Miller capacitor, 8 tail and 16 sink units | schematic |
| sc_int2 | `cells/sc_int2.spice` | Cs2 = 250 fF, Ci2 = 2 x 250 fF, a 1 um lvt NMOS reset across Ci2 and its own few decode gates | schematic |
| comparator | `cells/comparator.spice` | StrongARM latch, stage inverters, set-reset latch, bit-line buffers | schematic |
| clockgen | `cells/clockgen.spice` | NAND non-overlap generator with delayed phases p1d and p2d, and a toggle flop on p2d that makes the first OTA's non-overlapping chop phases ch1 and ch2 | schematic |
| ibias | `cells/ibias.spice` | weak-inversion beta multiplier (N = 8, res_high_po) with a start-up branch that shuts off | schematic |
| hibmon_ctrl | `rtl/hibmon_ctrl.sv`, `flow/` | test-mode controller: reset synchroniser, SEL synchroniser, window sequencer and ones counter, 38 flip-flops | SystemVerilog, placed and routed on sky130hd |

`top/integrator1.spice`, `top/integrator2.spice` and `top/hibmon.spice` only connect the leaves.

## Pins

| Pin | Direction | Range | Source or load | Function |
|---|---|---|---|---|
| vin | in | VCM - 0.5 V to VCM + 0.5 V | must settle Cs1 (2 pF) within p1, about 480 ns (50 ohm in the benches) | input, full scale ±0.5 V about VCM |
| vcm | in | VDD/2 | low-impedance reference for the OTA inputs and the Cs1 and Cs2 plates, which it charges every phase (50 ohm in the benches) | mid-supply reference |
| vrefp, vrefn | in | VCM + 0.5 V, VCM - 0.5 V | charge Cs1 (2 pF) and Cs2 (250 fF) in every p2, and three quarters of Cs1 in p1 of the gain code (50 ohm in the benches) | DAC references |
| clk | in | 0 to VDD | CMOS input of clockgen, 50 % duty (1 ns edges through 50 ohm in the benches) | 1.024 MHz clock; high is p1 |
| rstb | in | 0 to VDD | CMOS inputs of decode1 and sc_int2, driven by the controller through a sky130_fd_sc_hd__buf_2 (1 kohm in the benches of normal operation) | low resets both integrators and forces the DAC bit low; it rises at a falling edge of clk, and decode1 keeps the bit forced through the p2 that starts there |
| tm_short | in | 0 to VDD | as rstb | high makes all four quarters of Cs1 sample VCM (zero code) |
| tm_cal | in | 0 to VDD | as rstb | high makes three quarters sample VREFP or VREFN and the fourth VCM (gain code) |
| tm_pol | in | 0 to VDD | as rstb | with tm_cal, high selects VREFP (+3/4 Vref) |
| dout | out | 0 to VDD | CMOS output of the comparator's bit-line buffers, loaded with 100 fF in the benches | the comparator's bit, decided at the rising edge of p1 and valid through p2 |
| vdd | supply | 1.62 to 1.98 V | about 110 uA at 1.8 V and 27 C (an ideal source in the benches) | supply |
| vss | supply | 0 V | | ground |

The test-mode lines and rstb must change only in p2, at the falling edge of clk, because decode1 gates them with p1d. While rstb is low, and through the first p2 after it rises, decode1 forces the DAC bit of both integrators low (VREFN), so every run starts from the same state. In normal operation (TEST low) the controller holds rstb high and the test-mode lines low. The benches of normal operation drive these lines through 1 kohm, and the test-mode benches through the controller, co-simulated with d_cosim and Icarus, and a sky130_fd_sc_hd__buf_2 on each line.

Test-mode controller (`hibmon_ctrl`), every register on the falling edge of clk:

| Pin | Direction | Range | Source or load | Function |
|---|---|---|---|---|
| test | in | 0 to VDD | asynchronous to clk, from a sky130_fd_sc_hd__buf_2 within the flow's 20 ns bound | high enables the test mode; low resets the controller at once, and a two-flop synchroniser releases it; must be low at power-up |
| sel | in | 0 to VDD | as test | low zero code (tm_short), high gain code (tm_cal, windows alternating +3/4 then -3/4 Vref); two flops, and a change restarts the controller and clears done |
| dout | in | 0 to VDD | the core's dout | the comparator's bit, sampled at the falling edge of clk |
| tm_short, tm_cal, tm_pol, rstb | out | 0 to VDD | the core's inputs, each through a sky130_fd_sc_hd__buf_2 | to the core; each window starts with two clocks of rstb low |
| word[8:0] | out | 0 to VDD | timed into 20 fF | ones count of the last completed 256-clock window, held until the next one completes |
| done | out | 0 to VDD | timed into 20 fF | rises when word is written |
| pol | out | 0 to VDD | timed into 20 fF | polarity of the window in word, high for +3/4 Vref |

Latency from the pin edge, where d is the time from the pin edge to the next falling edge of clk (0 < d <= T, T = 976.6 ns):

| From | To | Clocks | Time |
|---|---|---|---|
| test rises, or sel changes | rstb falls, done cleared | 2 + d/T | 2.0 to 3.0 clocks |
| test rises, or sel changes | done rises | 260 + d/T | 253.9 to 254.9 us |
| a word written | the next word written (gain code: the other polarity) | 258 | 252.0 us |
| rstb rises | first counted sample | 1 | |
| test falls | done, word and pol cleared | at once | |
| test falls | tm_short, tm_cal, tm_pol low, rstb high | d/T | up to 1 clock |

SEL passes two synchroniser flops, and the restart acts on the third falling edge of clk after a SEL edge. A window that ends on the first or second falling edge still completes, with the old selection's word and done high. From the third falling edge done is low, and the next word written, with done, belongs to the new selection. When TEST falls, done, word and pol clear at once, and the core lines return to normal operation on the first falling edge of clk, so within one clock while clk runs. These registers have no asynchronous reset, so with clk stopped the lines hold their last levels.

The co-simulation reads WORD through a bridge that shows an unknown bit at VDD/2, which the test-mode check refuses. ngspice's Icarus link passes only changes of value, so a bit that is unknown from power-up and never changes still reads 0, and done and pol keep reading an unknown as low.

The log of `make logic` on commit 0ce536b (`build/logic_sim/logic_sim.log`) shows 260.017 clocks from a pin edge 960 ns after a falling edge and 260.990 clocks from one 10 ns after.

## Results

Every figure below comes from the `signoff run` of each configuration inside `.ci/run` on a clean clone of commit 729214f on 2026-12-26, unless its row names another run. In every bench that holds ota or sc_int1, those two cells were simulated from their Magic extraction (capacitance only) and the other cells from their schematics. signoff labels such a figure "on the schematic", because some cells of the bench are schematic. The model's figures come from block simulations run the same way at each corner. Only a run whose last line is SIGNOFF PASS is signed off, and every configuration below ended so in that run.

Locked rows of the specification (`signoff/hibmon.toml`):

| Row | Bench | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ff_1v62_85 |
|---|---|---|---|---|---|---|
| ota_gain (dB) | ota_ac | >= 60 | 64.6 | 63.9 | 63.3 | 63.0 |
| loop_pm (deg), worst of p1, p2 at VCM and VCM ± 0.68 V | int1_loop | >= 60 | 87.0 | 87.2 | 85.6 | 82.5 |
| pole_split (x), same cases | int1_loop | >= 4 | 5.90 | 6.73 | 5.00 | 5.25 |
| int2_pm (deg), worst at VCM and VCM ± 0.51 V | int2_loop | >= 60 | 75.3 | 77.0 | 73.6 | 72.9 |
| ones at -0.5, 0, +0.5 Vref, transistors | mod_dc | | 64, 128, 192 | 65, 129, 192 | 65, 128, 192 | 65, 128, 192 |
| first eight counted bits at -0.5, 0, +0.5 Vref | mod_dc | equal at every corner | 11000000, 11001100, 11101101 | same | same | same |
| count_typ, count_error (counts), worst input | mod_dc | <= 3 | 0 | 1 | 1 | 1 |
| ones at -0.5, 0, +0.5 Vref, model | mod_dc | | 64, 129, 192 | 65, 129, 192 | 64, 128, 192 | 65, 128, 192 |
| model_match (counts), worst input | mod_dc | <= 2 | 1 | 0 | 1 | 0 |
| supply_current (uA) at -0.5, 0, +0.5 Vref | mod_dc | <= 500 (stretch 300) | 106.1, 108.3, 110.4 | 81.1, 83.3, 85.5 | 140.7, 143.0, 145.1 | 135.3, 137.7, 139.8 |
| FoM_S = SNDR + 10 log10(2 kHz / P) (dB), P at +0.5 Vref | model_sndr, mod_dc | | 158.9 | 161.6 | 156.1 | 157.0 |
| bias_startup (%) | ibias_startup | <= 5 | 0.0002 | 0.0003 | 0.015 | 0.016 |
| zero_code (LSB), controller co-simulated | testmode_zero | <= 4 | 0 | 0 | 1 | 0 |
| word_latch (counts), WORD against the latch's ones count | testmode_zero | 0 | 0 (128, 128) | 0 (128, 128) | 0 (129, 129) | 0 (128, 128) |
| ota_offset, sigma of 30 seeds (mV) | ota_offset | stretch, no limit | 1.78 | | | |
| zero_code_with_offset (goal), worst zero code plus 3 sigma | | <= 6 | 2.37 | | | |
| sndr (dB), mean of 16 seeds, 2^17 clocks, 1 Hz to 2 kHz | model_sndr | >= 80 (stretch 86) | 88.86 | 90.04 | 87.67 | 87.55 |
| worst and best seed (dB) | model_sndr | | 87.74, 89.88 | 89.05, 90.90 | 86.48, 89.37 | 86.63, 88.45 |
| in-band noise and distortion (uV rms) | model_sndr | | 6.34, 0.76 | 5.30, 1.72 | 7.28, 0.80 | 7.39, 0.72 |
| logic_failures, logic_unknown | logic_sim | 0, 0 | 0, 0 | | | |
| flow_setup_slack, flow_hold_slack (ns), flow_violations | logic_flow | >= 0, >= 0, 0 | 19.38, 0.092, 0 | | | |

mod_dc runs the whole modulator on transistors at one input, then the model from the same reset state with the block simulations of the same corner, so the counts, the supply current and the model's agreement all come from one run. The supply current of 110 uA at tt_1v80_27 is 37 % of the specification's stretch limit of 300 uA. The first OTA is chopped at fs/2, so its flicker leaves the band, and Cs1 = 2 pF with a pair of 60 um2 keeps the virtual ground's white-noise gain low (see the note on the attempts at the stretch SNDR). The stretch row of 86 dB holds with 1.55 dB to spare at ff_1v62_85, the worst corner, and the aim of 87 dB at every corner is met. The logic and flow rows stand at tt_1v80_27 only, because Icarus has no corner and the flow times its own slow and fast Liberty corners. The setup slack of 19.38 ns is that of the TEST and SEL inputs against the 20 ns bound that `flow/constraint.sdc` puts on them, not a margin of the 976.6 ns clock.

The gain code runs in `make testmode` and not in CI (see below). Its last run, `signoff run signoff/gain_code.toml` on commit 729214f, gave SIGNOFF PASS:

| Row | Bench | Limit | tt_1v80_27 | ss_1v62_m40 |
|---|---|---|---|---|
| gain words, +3/4 and -3/4 Vref, controller co-simulated | gain_code | | 224, 33 | 224, 33 |
| the model's expected words | gain_code | | 224, 33 | 224, 33 |
| the latch's ones counts | gain_code | equal to WORD | 224, 33 | 224, 33 |
| gain_code (counts), worse window | gain_code | <= 2 | 0 | 0 |

The project's own rows (`signoff/hibmon_cases.toml`, which adds fs_1v98_85 as a fifth corner):

| Row | Bench | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ff_1v62_85 | fs_1v98_85 |
|---|---|---|---|---|---|---|---|
| gap_min (ns) | clock_gap | >= 3 | 5.35 | 7.86 | 4.23 | 6.37 | 4.59 |
| gap_max (ns) | clock_gap | <= 20 | 5.38 | 7.92 | 4.26 | 6.40 | 4.61 |
| comparator_wrong (decisions) | comparator_decide | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_delay at 1 mV (ns) | comparator_decide | <= 50 | 1.12 | 1.53 | 0.91 | 1.26 | 1.15 |
| comparator_offset, sigma of 30 seeds (mV) | comparator_offset | <= 15 | 8.84 | | | | |
| ota_gain_cases (dB) | ota_ac | >= 60 | 64.6 | 63.9 | 63.3 | 63.0 | 61.0 |
| ota_systematic_offset (mV) | ota_ac | ± 2 | 0.04 | -0.08 | 0.20 | 0.12 | 0.29 |
| int2_crossover, p2 (MHz) | int2_loop | >= 2 | 4.95 | 4.10 | 5.98 | 5.70 | 5.96 |
| int2_residual (%) | int2_settle | <= 1 | 0.072 | 0.19 | 0.042 | 0.041 | 0.040 |
| switch_residual, spread of the p2 residual (ppm) | switch_settle | <= 200 | 8.5 | 84.4 | 3.6 | 3.0 | 3.2 |
| track_tau, VIN 0.75 to 1.1 V (ns) | input_track | <= 20 | 3.29 | 12.7 | 1.62 | 3.52 | 2.17 |
| decode_step (%) | decode_step | <= 1 | 0.29 | 0.28 | 0.34 | 0.29 | 0.30 |
| reset_release (cases), RSTB 0.3 to 100 ns after the CLK fall | reset_release | 0 | 0 | 0 | 0 | 0 | 0 |
| reset_leak (pA), into vg over VCM ± 0.68 V, worse integrator | reset_leak | <= 50 | 2.71 | 2.43 | 6.79 | 24.4 | 6.60 |
| reset_left (mV), on Ci at RSTB's rise after a clipped window, worst case | reset_leak | <= 1 | 0.141 | 0.072 | 0.281 | 0.133 | 0.163 |
| model_step (mV), first integrator on transistors against the model, worst clock | int1_step | <= 1 | 0.165 | 0.157 | 0.212 | 0.316 | 0.229 |

Figures that the design reviews asked for:

| Figure | Bench | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ff_1v62_85 |
|---|---|---|---|---|---|
| Pair Vds at VCM (mV) | ota_ac | 976 | 717 | 1218 | 1012 |
| Mirror output Vds (mV) | ota_ac | 484 | 682 | 313 | 314 |
| Gain, output at VCM + 0.68 V (dB) | ota_ac | 58.9 | 52.7 | 60.2 | 43.9 |
| Gain, output at VCM - 0.68 V (dB) | ota_ac | 63.1 | 59.5 | 62.0 | 50.0 |
| In-band input noise, 15.6 Hz to 2 kHz (uV rms) | ota_ac | 4.86 | 4.40 | 5.28 | 5.31 |
| White input noise density (nV/√Hz) | ota_ac | 19.1 | 17.3 | 20.6 | 21.0 |
| Folded white noise in band, p2 sample alone (uV rms) | ota_ac | 3.84 | 3.12 | 4.68 | 4.71 |
| Cvg, the first virtual ground less Ci1 and Cs1 (fF) | model_sndr | 312 | 296 | 306 | 312 |
| OTA flicker from 1 Hz, chopped, and folded white noise with the virtual ground's gain (uV rms) | model_sndr | 0, 4.45 | 0, 3.54 | 0, 5.41 | 0, 5.43 |
| Chopper's charge per clock on Ci1, alternating at fs/2 (uV) | model_sndr | -111 | -72 | -149 | -185 |
| Second-stage PMOS and sink saturation voltage (mV) | ota_op (schematic) | 82 / 81 | 59 / 58 | 107 / 103 | 107 / 102 |
| Loop crossover, integrator 1, p1 / p2, worst (MHz) | int1_loop | 9.44 / 6.19 | 7.20 / 4.77 | 11.70 / 7.67 | 8.74 / 5.84 |
| Loop crossover, integrator 2, p1 / p2, worst (MHz) | int2_loop | 6.39 / 4.95 | 5.33 / 4.10 | 7.63 / 5.98 | 7.25 / 5.70 |
| Second integrator, p2d to 90 % of a 0.6 V step (ns) | int2_settle | 97.5 | 195 | 71.0 | 74.9 |
| Comparator kickback into the second integrator's output (mV) | comparator_decide | 8.7 | 5.6 | 12.0 | 8.8 |
| Analysis time of one run (s) | mod_dc | 348 to 356 | 363 to 367 | 333 to 363 | 325 to 338 |
| Analysis time of one run (s) | testmode_zero | 371 | 375 | 368 | 361 |

The ota_op figures are from `make ota-op` at commit a3bef04, with the chopped OTA, and equal those of the unchopped OTA at commit ec5bcd0 to within 1 mV. The in-band figure of ota_ac holds the OTA in one chop state, so it keeps the flicker that the chopper moves to fs/2 in the loop. The analysis times were taken in CI, where the 16 whole-modulator runs of mod_dc and testmode_zero share the machine eight at a time with the model's block simulations. Both whole-modulator decks use KLU with trtol = 2 and simulate identical parallel units as one instance. The OTA noise, the slewing of the second integrator and the run time are on the pending list, with their notes in `doc/notes/`.

Drawn cells, each signed off by its own configuration of kind analog:

| Cell | Area (um2) | DRC (Magic, KLayout) | LVS | Row on the extracted cell | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ff_1v62_85 | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| ota | 11959 | 0, 0 | match | ota_alone_gain >= 60 dB | 64.6 | 64.4 | 62.7 | 62.4 | SIGNOFF PASS |
| sc_int1 | 14867 | 0, 0 | match | cap_ratio 0.495 to 0.505 | 0.4998 | 0.4998 | 0.4998 | 0.4998 | SIGNOFF PASS |

![ota layout](doc/ota_layout.png) ![sc_int1 layout](doc/sc_int1_layout.png)

Each layout script checks its own matching and stops with MATCHING FAILED and no GDS if it breaks: the input pair halves, the mirror halves, and the tail and sink units against the bias diode in `layout/ota.tcl`, and the Cs quarters against the Ci units in `layout/sc_int1.tcl`. In the OTA the tail and sink units interleave round the bias diode in the rows above and below it. The planted fault `tests/faults/ota_pair_aabb.patch` draws the pair AABB, which DRC and LVS accept and the script refuses. Magic's extraction counts the metal4-to-metal3 coupling over each MIM capacitor on top of the kit's model (4.3 to 4.6 %, `make mim-coupling`), which leaves the ratios of like units as they are and reads the Miller capacitor 4.3 % high (pending).

The crossing corners are in `doc/crossings.md`, and the mismatch runs in `doc/mismatch.md`.

## Running

The project needs ngspice 45 with its d_cosim code model, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the sign-off command of this workplace, which judges every row against the locked limits in `signoff/hibmon.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Until then every unmet row and every part not built yet stands in `signoff/pending` with its reason.

`make pictures` runs its script with `KLAYOUT_PYTHON`, which is `python3` unless set and must import the klayout module (`python3 -c "import klayout.db"`). The machine's python3 does, but the virtual environment that `.ci/run` builds does not, so take it off the path or set `KLAYOUT_PYTHON` to a Python that has the module.

```
make typ        # mod_dc at tt_1v80_27, prints the ones count at -0.5, 0 and +0.5 Vref
make test       # pytest, the layouts, then signoff run on each configuration, then signoff/pending
make layout     # draws ota and sc_int1 in Magic, then DRC, LVS, extraction and their own benches
```

| Target | What it runs |
|---|---|
| `make corner CORNER=ss_1v62_m40` | every bench of both configurations at one corner, read from the configurations (mod_dc at -0.5, 0 and +0.5 Vref), then logic_sim and logic_flow, which have no corner; logs in `build/corner/` |
| `make mc` | ota_offset over the 30 fixed mismatch seeds |
| `make mc-zero` | testmode_zero over eight fixed seeds at tt_1v80_27, outside CI |
| `make crossings` | the short benches at the eleven crossing corners, from a configuration written into `build/`, outside CI |
| `make ota-op` | the first OTA's saturation voltages on the schematic, outside CI |
| `make pictures` | the layout pictures in `doc/`, drawn by KLayout's Python module |
| `make mim-coupling` | a lone MIM unit and the Miller capacitor, extracted and compared with the kit's model |
| `make rtl` | checks the controller with Yosys and compiles it and its d_cosim wrapper with Icarus |
| `make logic` | logic_sim, the controller's self-checking testbench around the model's bit streams |
| `make flow` | logic_flow, the controller through OpenROAD on sky130hd at its slow and fast corners |
| `make testmode` | testmode_zero at every corner and the gain code at tt_1v80_27 and ss_1v62_m40 (`signoff/gain_code.toml`), both with the controller co-simulated, then logic_sim |
| `make sndr` | model_sndr at every corner, then the model over 2^20 clocks and 16 seeds from the same block simulations |
| `make plots` | the datasheet's plots in `doc/`, from `make sndr` and the ota_ac and int1_loop runs at the worst corner |
| `make logic-cases` | rewrites `tests/cases/logic/` from the model |

The whole of `.ci/run` on a clean clone of commit 729214f, with an empty HOME, took 26.0 min of wall time on 8 cores and 144.7 min of CPU time (user 143.4, system 1.3, its children included, as `.ci/run` prints at its end), and exited 0 with SIGNOFF PASS for ota, sc_int1, hibmon and hibmon_cases. The 16 whole-modulator runs of mod_dc and testmode_zero took 94 of those CPU minutes, at 325 to 375 s each. CI may spend 120 CPU minutes and 150 at most. A second run on commit a3bef04, which adds only records to 729214f, exited 0 with the same verdicts after 141.8 CPU minutes and 24.9 min of wall time. The last run, on a fresh clone of commit bccc493 (which mends the test-mode decks for clone paths with capitals, see the note on the controller image's path), exited 0 with the same verdicts after 156.5 CPU minutes and 26.6 min of wall time, above the 150 CPU minutes that CI may spend (pending). On a fresh clone of commit 6bd4b2d, which changes only the README and the datasheet, `.ci/run` exited 0 with the same verdicts after 251.2 CPU minutes and 43.9 min of wall time (pending). On that machine testmode_zero alone at tt_1v80_27 (`signoff sim`, same commit) took 409.1 s, against 299.2 s on commit 729214f with the same deck, so each run was about 37 % slower there than in the earlier runs. A fresh clone of commit 47af940, which again changes only the datasheet, exited 0 with the same verdicts after 189.3 CPU minutes and 31.8 min of wall time on the same machine (pending). The same CI on commit 6d1a020, the design before the first OTA was chopped, took 118.4 CPU minutes and 23.3 min of wall time. The whole-modulator decks simulate identical parallel units as one instance, and the benches of one signoff run share their block simulations (see the note on the run time of mod_dc). Run alone on commit 729214f, mod_dc at ss_1v62_m40 and 0 Vref took 281.0 s, testmode_zero at tt_1v80_27 299.2 s and at ss_1v62_m40 301.2 s, against the 300 s that a whole-modulator run may take (pending). The gain-code bench, which would add two runs of about two windows each (tt_1v80_27 and ss_1v62_m40), runs in `make testmode` and not in CI, because CI has no room for it. signoff marked its lock check not applicable there, because no locked copy of the limits sat beside that clone to compare with; `signoff lock` in the project's own checkout passes.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | leaf subcircuits, one a file |
| `top/` | parents that connect the leaves |
| `layout/` | Magic scripts of the drawn cells |
| `benches/` | plain ngspice testbenches, one for each figure |
| `benches/model/` | block benches of the loop model, filled in and run at each corner by the model's block simulations |
| `rtl/` | the test-mode controller, its testbench and its d_cosim wrapper |
| `flow/` | OpenROAD-flow-scripts configuration and constraints of the controller |
| `hibmon/` | Python: the loop model and its benches, the block simulations behind it, the ones count of a transistor run, the test-mode records, the logic bench and flow scripts, and the crossing-corner configuration |
| `scripts/` | the layout picture and datasheet plot scripts, the model's pricing of the stretch levers, and the lone-MIM extraction check |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest tests and the planted faults |
| `doc/` | datasheet, design review table, crossings, mismatch, notes on design failures, plots |

# hibmon datasheet

hibmon is a second-order, one-bit switched-capacitor delta-sigma modulator for the diagnostic monitor of an optical transceiver, built at transistor level on SKY130 (sky130A). It samples at 1.024 MHz with an oversampling ratio of 256, so the signal band is 2 kHz, and it runs from one supply of 1.62 to 1.98 V between -40 and 85 C. The input full scale is ±0.5 V about VCM = VDD/2, and the bit stream leaves on DOUT for an off-block decimation filter. A small test-mode controller, `hibmon_ctrl`, resets the loop and counts ones over 256-clock windows, so that a tester can read the zero code and the gain code without the filter.

```
            VREFP VREFN VCM                 VREFP VREFN VCM
                 |    |   |                      |    |   |
 VIN ──> [ sc_int1 + ota ] ── v1 ──> [ sc_int2 + ota2 ] ── v2 ──> [ comparator ] ── DOUT
             ^ gates  (0.5)               ^ gates  (0.5)               ^          |
 TM_* RSTB ──> [ decode1 ] <── bit, p1d, p2d ─── dbit ─────────────────┼──────────┘
 CLK ──> [ clockgen ] ── p1 p1d p2 p2d ch1 ch2 ────────────────────────┘ (strobe = p1)
 VDD ──> [ ibias ] ── ib1 (2 uA), ib2 (1 uA) ──> ota, ota2
 TEST SEL DOUT ──> [ hibmon_ctrl ] ── TM_SHORT TM_CAL TM_POL RSTB, WORD[8:0], DONE, POL
```

The loop has the Boser-Wooley form. Both integrators delay and have a coefficient of Cs/Ci = 0.5, the comparator takes the sign of v2 at the rising edge of CLK, and the bit selects VREFP or VREFN for both sampling capacitors in the following p2 (CLK low).

## Pins

| Pin | Direction | Range | Source or load | Function |
|---|---|---|---|---|
| vin | in | VCM - 0.5 V to VCM + 0.5 V | must settle Cs1 (2 pF) within p1, about 480 ns (50 ohm in the benches) | input, VCM ± 0.5 V full scale |
| vcm | in | VDD/2 | low-impedance reference, which charges the Cs1 and Cs2 plates every phase (50 ohm in the benches) | mid-supply reference |
| vrefp, vrefn | in | VCM + 0.5 V, VCM - 0.5 V | charge Cs1 (2 pF) and Cs2 (250 fF) in every p2 (50 ohm in the benches) | DAC references |
| clk | in | 0 to VDD | CMOS input, 50 % duty (1 ns edges through 50 ohm in the benches) | 1.024 MHz clock, high is p1 |
| dout | out | 0 to VDD | CMOS output, 100 fF in the benches | the comparator's bit, decided at the rising edge of clk and valid through p2 |
| test | in | 0 to VDD | asynchronous, from a sky130_fd_sc_hd__buf_2 within 20 ns (the flow's bound) | high enables the test mode, low resets the controller; must be low at power-up |
| sel | in | 0 to VDD | as test | test code, low for the zero code and high for the gain code |
| word[8:0] | out | 0 to VDD | timed into 20 fF | ones count of the last completed 256-clock window (0 to 256) |
| done | out | 0 to VDD | timed into 20 fF | rises when word is written, cleared by a restart |
| pol | out | 0 to VDD | timed into 20 fF | polarity of the window that word holds, high for +3/4 Vref |
| vdd | supply | 1.62 to 1.98 V | 110 uA at 1.8 V and 27 C | supply |
| vss | supply | 0 V | | ground |

The controller drives the core's rstb, tm_short, tm_cal and tm_pol lines, which are internal once the controller is placed. They change only at the falling edge of clk, because decode1 gates them with p1d.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock | | 1.024 | | MHz |
| Oversampling ratio | | 256 | | |
| Signal band | | 2 | | kHz |
| Full scale, VREFP - VCM | | 0.5 | | V |
| Input for the SNDR rows | | -6 | | dBFS |

The four sign-off corners are tt_1v80_27, ss_1v62_m40 (passives high), ff_1v98_85 and ff_1v62_85 (passives low). fs_1v98_85 is a fifth corner of the block checks, because the first OTA's mirror is tightest there.

## Normal operation

Each figure below names where it comes from: the model (`hibmon/model.py`, fed with block simulations at the corner), the schematic, or the extracted layout. In every transistor bench that holds ota or sc_int1, those two cells are simulated from their Magic extraction and the others from their schematics. The figures come from the `signoff run` of `signoff/hibmon.toml` inside `.ci/run` on a clean clone of commit 729214f, and the 2^20-clock figures from `make sndr` on the same commit.

| Figure | Source | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ff_1v62_85 |
|---|---|---|---|---|---|---|
| SNDR at -6 dBFS, 1 Hz to 2 kHz, mean of 16 seeds, 2^17 clocks (dB) | model, model_sndr | >= 80 (stretch 86) | 88.86 | 90.04 | 87.67 | 87.55 |
| worst and best seed, 2^17 clocks (dB) | model, model_sndr | | 87.74, 89.88 | 89.05, 90.90 | 86.48, 89.37 | 86.63, 88.45 |
| in-band noise and distortion, 2^17 clocks (uV rms) | model, model_sndr | | 6.34, 0.76 | 5.30, 1.72 | 7.28, 0.80 | 7.39, 0.72 |
| SNDR, mean of 16 seeds, 2^20 clocks (dB) | model, make sndr | | 89.00 | 90.04 | 87.78 | 87.77 |
| in-band noise and distortion, 2^20 clocks (uV rms) | model, make sndr | | 6.28, 0.27 | 5.30, 1.74 | 7.22, 0.35 | 7.22, 0.49 |
| ones of 256 at -0.5, 0, +0.5 Vref | schematic + extracted, mod_dc | | 64, 128, 192 | 65, 129, 192 | 65, 128, 192 | 65, 128, 192 |
| count error (counts), worst input | schematic + extracted, mod_dc | <= 3 | 0 | 1 | 1 | 1 |
| model against transistors at -0.5, 0, +0.5 Vref (counts), worst input | model and schematic + extracted, mod_dc | <= 2 | 1 | 0 | 1 | 0 |
| supply current at -0.5, 0, +0.5 Vref (uA) | schematic + extracted, mod_dc | <= 500 (stretch 300) | 106.1, 108.3, 110.4 | 81.1, 83.3, 85.5 | 140.7, 143.0, 145.1 | 135.3, 137.7, 139.8 |
| FoM_S = SNDR + 10 log10(2 kHz / P) (dB), P at +0.5 Vref | model and mod_dc | | 158.9 | 161.6 | 156.1 | 157.0 |
| first OTA DC gain (dB) | extracted, ota_ac | >= 60 | 64.6 | 63.9 | 63.3 | 63.0 |
| integrator 1 phase margin (deg) | extracted, int1_loop | >= 60 | 87.0 | 87.2 | 85.6 | 82.5 |
| integrator 1 pole split (x) | extracted, int1_loop | >= 4 | 5.90 | 6.73 | 5.00 | 5.25 |
| integrator 2 phase margin (deg) | schematic, int2_loop | >= 60 | 75.3 | 77.0 | 73.6 | 72.9 |
| bias start-up error (%) | schematic, ibias_startup | <= 5 | 0.0002 | 0.0003 | 0.015 | 0.016 |
| first OTA offset, sigma of 30 mismatch seeds (mV) | extracted, ota_offset | stretch, no limit | 1.78 | | | |
| zero code plus 3 sigma of the OTA offset (LSB) | goal zero_code_with_offset | <= 6 | 2.37 | | | |

The noise terms are estimates from `.noise`. The model's in-band noise is the sum of kT/C of both phases of Cs1 (2kT/Cs1 for each sample), the first OTA's white noise sampled at the end of each phase over that phase's closed-loop bandwidth and entered through the charge balance of the virtual ground (a power gain of 1 + 2p + 2p^2, p = Cvg/Cs1, about 0.16), the kT/C of Cs2, and the loop's own quantization noise. At ff_1v62_85 these are 4.4, 5.4, 0.3 and 1.5 uV. The first OTA is chopped at fs/2 by a toggle flop in clockgen, so its flicker, which was 4.8 uV there, and its offset leave the band. The chopper's residual offset and injected charge leave a term on Ci1 that alternates from clock to clock (-185 uV at ff_1v62_85), which the model carries from the first integrator's settling bench and which sits at fs/2. The two bins at DC hold the window's spread of DC and are not read: the band from 1 Hz to the edge of the second bin takes the mean density of the eight bins above it, less the OTA's flicker there, plus that flicker integrated from the `.noise` density. The sidelobes of the Kaiser window (beta 20) leak the shaped noise into the band at least 115 dB below it.

The distortion comes from each integrator's DC transfer curve and its leakage into the virtual ground, both swept in 10 mV steps over the whole output range with the integrator's own switches, from each integrator's settling residual against the step, and from the gains and injected charge of each whole clock measured on the integrators' settling benches. The stretch row of 86 dB is met at every corner, with 1.55 dB to spare at ff_1v62_85, and the aim of 87 dB with 0.55 dB. FoM_S takes the supply current at +0.5 Vref, the largest of the three inputs, at each corner's supply (199 uW at tt_1v80_27).

The block checks of the project's own configuration (`signoff/hibmon_cases.toml`, same CI run) add fs_1v98_85 as a fifth corner:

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
| reset_left (mV), on Ci at RSTB's rise after a clipped window | reset_leak | <= 1 | 0.141 | 0.072 | 0.281 | 0.133 | 0.163 |
| model_step (mV), first integrator against the model, worst clock | int1_step | <= 1 | 0.165 | 0.157 | 0.212 | 0.316 | 0.229 |

![model spectrum](spectrum.png)

![SNDR against input level](sndr_level.png)

The SNDR peaks at 90.4 dB at -3 dBFS, and at 0 dBFS the loop overloads (60.2 dB). The level sweep is the mean of 16 seeds at each level, at ff_1v62_85, the worst corner, from the plot script on the block data of `make sndr` on commit 729214f. The spectrum is one record of seed 1.

![first OTA open loop and integrator 1 loop gain](ota_loop.png)

![first OTA DC transfer](ota_dc.png)

## Test mode

With TEST high, the controller resets both integrators for two clocks and then counts ones over 256 clocks into WORD. The controller has no power-on reset, so TEST must be low at power-up, or be taken low once before the first word is read. After a power-up with TEST high, every DONE can carry a wrong word until TEST has been low. DOUT is sampled at the falling edge of CLK, and the samples at the 1st to 256th falling edges after the edge where RSTB rises are counted. SEL low selects the zero code, in which all four quarters of Cs1 sample VCM and the ideal word is 128. SEL high selects the gain code, in which three quarters of Cs1 sample VREFP or VREFN and the fourth samples VCM, an input of ±3/4 Vref. The controller then alternates the two polarities, +3/4 first, each window with its own reset, and POL tells which one WORD holds. The tester takes the difference of the two words, in which the offset cancels. Near the rails both integrators clip at 3/4 Vref, so the expected words come from the model with its noise off and the transistors' own offsets.

| From | To | Clocks | Time |
|---|---|---|---|
| TEST rises, or SEL changes | RSTB falls, DONE cleared | 2.0 to 3.0 | |
| TEST rises, or SEL changes | DONE rises | 260.0 to 261.0 | 253.9 to 254.9 us |
| a word written | the next word written | 258 | 252.0 us |
| TEST falls | DONE, WORD and POL cleared | at once | |
| TEST falls | test lines low, RSTB high | up to 1 | |

The spread of one clock comes from where in the period the pin changes. One count is Vref/128 = 3.906 mV referred to the input.

| Figure | Source | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ff_1v62_85 |
|---|---|---|---|---|---|---|
| zero code, WORD (controller co-simulated) | schematic + extracted, testmode_zero | 128 ± 4 | 128 | 128 | 129 | 128 |
| expected gain words, +3/4 and -3/4 Vref | model, `python3 -m hibmon.model_bench words` on the block data of `make sndr` on commit 729214f | | 224, 33 | 224, 33 | 224, 33 | 224, 33 |
| gain words on transistors (controller co-simulated) | schematic + extracted, `signoff run signoff/gain_code.toml` in `make testmode` on commit 729214f (SIGNOFF PASS) | model ± 2 | 224, 33 | 224, 33 | not run | not run |
| controller checks failed, outputs unknown after reset | RTL in Icarus, logic_sim | 0, 0 | 0, 0 | | | |
| controller setup and hold slack, violations | OpenROAD on sky130hd, logic_flow | >= 0, >= 0, 0 | 19.38, 0.092, 0 |

## Layout

The first integrator's OTA and its capacitor and switch array are drawn in Magic from the kit's device generators and pass DRC (Magic and KLayout), LVS and extraction in their own configurations. The other cells are schematics.

| Cell | Area (um2) | Row on the extracted cell | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ff_1v62_85 |
|---|---|---|---|---|---|---|---|
| ota | 11959 | ota_alone_gain, DC gain with 3 pF of MIM load (dB) | >= 60 | 64.6 | 64.4 | 62.7 | 62.4 |
| sc_int1 | 14867 | cap_ratio, Cs1/Ci1 seen from the virtual ground in p2 | 0.495 to 0.505 | 0.4998 | 0.4998 | 0.4998 | 0.4998 |

The areas come from the layout scripts and the rows from the runs of `signoff/ota.toml` and `signoff/sc_int1.toml` in the same CI run of commit 729214f, which each ended in SIGNOFF PASS with no DRC violation and LVS matched.

![ota layout](ota_layout.png) ![sc_int1 layout](sc_int1_layout.png)

## Open items

Every figure that is not met stands in `signoff/pending` with its best value. At the time of writing these are the first OTA's folded white noise against its 4.5 uV aim at the ff corners, its gain and saturation voltage at the +0.68 V swing point at ff_1v62_85, the unsimulated mirror pole, the slew of the second integrator's largest steps at ss_1v62_m40, the run time of one whole-modulator transient with CI's CPU time, the gain-code bench outside CI, and the MIM coupling that the extraction counts twice.

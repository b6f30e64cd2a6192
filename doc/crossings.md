# Crossing corners

The locked corners pair slow with cold and fast with hot. We ran each block's shortest bench once more at the eleven crossings that the specification's ranges allow, to find a block that stops working or misses a row only where process, supply, temperature and passives cross. The rows are those of the project's own configuration, with bias_startup added for the reference.

`make crossings` writes the configuration `build/crossings.toml` from `signoff/hibmon_cases.toml` with `hibmon/crossings.py` and runs it with `signoff run`, outside CI. The figures below are from that run at commit ec5bcd0, with ota and sc_int1 simulated from their Magic extraction and the other cells from their schematics. It ended in SIGNOFF PASS after 14 min 21 s on 8 cores, which it shared with the runs of make mc-zero, so every row is met at every crossing. The table holds the figures of the run's values file, rounded.

| Crossing | Process | VDD (V) | Temp (C) | Passives |
|---|---|---|---|---|
| ss_1v62_85 | ss | 1.62 | 85 | high |
| ss_1v98_m40 | ss | 1.98 | -40 | high |
| ff_1v98_m40 | ff | 1.98 | -40 | low |
| sf_1v62_m40 | sf | 1.62 | -40 | typical |
| fs_1v62_m40 | fs | 1.62 | -40 | typical |
| sf_1v98_85 | sf | 1.98 | 85 | typical |
| fs_1v98_85 | fs | 1.98 | 85 | typical |
| tt_1v62_m40_res_high_cap_low | tt | 1.62 | -40 | resistors high, capacitors low |
| tt_1v62_85_res_low_cap_high | tt | 1.62 | 85 | resistors low, capacitors high |
| ss_1v62_m40_low | ss | 1.62 | -40 | low |
| ff_1v62_85_high | ff | 1.62 | 85 | high |

The table below holds the nine crossings where resistors and capacitors move together. In the run of ec5bcd0 the crossing script wrote res and cap equal for every crossing, so the two crossings of passives against each other were run with both passives high and both low, and their figures are not kept. They follow in their own section. The nine have not been run again since ec5bcd0, so they predate the reset switch and decode1's reset hold and carry no row of reset_release, reset_leak or int1_step. The full run waits for the layout changes under way.

| Row | Bench | Limit | ss_1v62_85 | ss_1v98_m40 | ff_1v98_m40 | sf_1v62_m40 | fs_1v62_m40 | sf_1v98_85 | fs_1v98_85 | ss_1v62_m40_low | ff_1v62_85_high |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gap_min (ns) | clock_gap | >= 3 | 7.97 | 4.27 | 3.46 | 7.69 | 6.44 | 4.79 | 4.57 | 7.85 | 6.35 |
| gap_max (ns) | clock_gap | <= 20 | 8.00 | 4.30 | 3.49 | 7.75 | 6.47 | 4.82 | 4.59 | 7.90 | 6.38 |
| comparator_wrong (decisions) | comparator_decide | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_delay (ns) | comparator_decide | <= 50 | 1.72 | 1.01 | 0.74 | 1.17 | 1.46 | 0.98 | 1.15 | 1.52 | 1.26 |
| ota_gain_cases (dB) | ota_ac | >= 60 | 65.9 | 65.8 | 66.3 | 65.4 | 65.8 | 66.4 | 61.1 | 66.1 | 63.1 |
| ota_systematic_offset (mV) | ota_ac | ± 2 | 0.03 | -0.01 | 0.03 | -0.08 | -0.01 | 0.07 | 0.30 | -0.07 | 0.13 |
| int2_crossover (MHz) | int2_loop | >= 2 | 4.07 | 4.37 | 6.29 | 4.96 | 4.77 | 5.08 | 4.84 | 6.17 | 3.86 |
| int2_residual (%) | int2_settle | <= 1 | 0.127 | 0.112 | 0.062 | 0.088 | 0.124 | 0.063 | 0.072 | 0.046 | 0.160 |
| switch_residual (ppm) | switch_settle | <= 200 | 66.9 | 35.2 | 2.4 | 16.1 | 58.6 | 18.7 | 13.6 | 9.1 | 69.2 |
| track_tau (ns) | input_track | <= 20 | 8.18 | 3.07 | 1.28 | 6.41 | 11.07 | 2.04 | 2.55 | 9.93 | 4.56 |
| decode_step (%) | decode_step | <= 1 | 0.45 | 0.46 | 0.54 | 0.49 | 0.47 | 0.51 | 0.48 | 0.51 | 0.45 |
| bias_startup (%) | ibias_startup | <= 5 | 0.0001 | 0.00012 | 0.00029 | 0.00079 | 0.00011 | 0.00022 | 0.0049 | 2e-14 | 0.00043 |

The shortest non-overlap gap is 3.46 ns at ff_1v98_m40, where the clock generator is fastest. The lowest OTA gain is 61.1 dB at fs_1v98_85, the corner that the first crossing run found, which the project's own configuration keeps with its passives low (61.7 dB there). The first cut's failure at fs_1v98_85 (54.3 dB) is mended by the mirror balance. No block needed a new corner this time.

## Resistors against capacitors

The crossing script now writes each crossing's own res and cap. The two split crossings were run through the configuration that `make crossings` writes, at those two corners alone: `signoff sim build/crossings.toml` with every bench of that configuration and `--corner tt_1v62_m40_res_high_cap_low,tt_1v62_85_res_low_cap_high`. The deck benches ran on commit af6423d and int1_step on commit fc5bcdb, which has the same cells and whose changed decks give the same figures. ota and sc_int1 were simulated from their Magic extraction and the other cells from their schematics. Each run's decks load the kit's split files (`res_high__cap_low` and `res_low__cap_high`), and every row is met at both crossings.

| Row | Bench | Limit | tt_1v62_m40_res_high_cap_low | tt_1v62_85_res_low_cap_high |
|---|---|---|---|---|
| gap_min (ns) | clock_gap | >= 3 | 6.97 | 7.08 |
| gap_max (ns) | clock_gap | <= 20 | 7.02 | 7.12 |
| comparator_wrong (decisions) | comparator_decide | 0 | 0 | 0 |
| comparator_delay (ns) | comparator_decide | <= 50 | 1.27 | 1.46 |
| ota_gain_cases (dB) | ota_ac | >= 60 | 65.3 | 65.7 |
| ota_systematic_offset (mV) | ota_ac | ± 2 | -0.04 | 0.05 |
| int2_crossover (MHz) | int2_loop | >= 2 | 4.63 | 5.08 |
| int2_residual (%) | int2_settle | <= 1 | 0.152 | 0.041 |
| switch_residual (ppm) | switch_settle | <= 200 | 41.3 | 7.8 |
| track_tau (ns) | input_track | <= 20 | 5.18 | 6.09 |
| decode_step (%) | decode_step | <= 1 | 0.47 | 0.41 |
| reset_release (cases) | reset_release | 0 | 0 | 0 |
| reset_leak (pA) | reset_leak | <= 50 | 1.62 | 7.82 |
| reset_left (mV) | reset_leak | <= 1 | 0.290 | 0.217 |
| model_step (mV) | int1_step | <= 1 | 0.044 | 0.091 |
| bias_startup (%) | ibias_startup | <= 5 | 0.00039 | 0.00011 |
| bias current, ib1 (uA) | ibias_startup | | 1.53 | 2.64 |

Resistors high with capacitors low give the smallest bias current of the two and the slowest second integrator (int2_residual 0.152 %), but the tightest case stays the locked ss_1v62_m40. No block needed a new corner.

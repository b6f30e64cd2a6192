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
| tt_1v62_m40_high | tt | 1.62 | -40 | high |
| tt_1v62_85_low | tt | 1.62 | 85 | low |
| ss_1v62_m40_low | ss | 1.62 | -40 | low |
| ff_1v62_85_high | ff | 1.62 | 85 | high |

signoff moves the resistors and capacitors of the kit together, so the two crossings of passives against each other (tt at 1.62 V and -40 C with resistors high and capacitors low, and tt at 1.62 V and 85 C the other way round) were run with both passives high and both low. That gap is on the pending list.

| Row | Bench | Limit | ss_1v62_85 | ss_1v98_m40 | ff_1v98_m40 | sf_1v62_m40 | fs_1v62_m40 | sf_1v98_85 | fs_1v98_85 | tt_1v62_m40_high | tt_1v62_85_low | ss_1v62_m40_low | ff_1v62_85_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gap_min (ns) | clock_gap | >= 3 | 7.97 | 4.27 | 3.46 | 7.69 | 6.44 | 4.79 | 4.57 | 6.98 | 7.08 | 7.85 | 6.35 |
| gap_max (ns) | clock_gap | <= 20 | 8.00 | 4.30 | 3.49 | 7.75 | 6.47 | 4.82 | 4.59 | 7.02 | 7.11 | 7.90 | 6.38 |
| comparator_wrong (decisions) | comparator_decide | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_delay (ns) | comparator_decide | <= 50 | 1.72 | 1.01 | 0.74 | 1.17 | 1.46 | 0.98 | 1.15 | 1.27 | 1.46 | 1.52 | 1.26 |
| ota_gain_cases (dB) | ota_ac | >= 60 | 65.9 | 65.8 | 66.3 | 65.4 | 65.8 | 66.4 | 61.1 | 65.3 | 65.7 | 66.1 | 63.1 |
| ota_systematic_offset (mV) | ota_ac | ± 2 | 0.03 | -0.01 | 0.03 | -0.08 | -0.01 | 0.07 | 0.30 | -0.04 | 0.05 | -0.07 | 0.13 |
| int2_crossover (MHz) | int2_loop | >= 2 | 4.07 | 4.37 | 6.29 | 4.96 | 4.77 | 5.08 | 4.84 | 4.02 | 5.86 | 6.17 | 3.86 |
| int2_residual (%) | int2_settle | <= 1 | 0.127 | 0.112 | 0.062 | 0.088 | 0.124 | 0.063 | 0.072 | 0.164 | 0.035 | 0.046 | 0.160 |
| switch_residual (ppm) | switch_settle | <= 200 | 66.9 | 35.2 | 2.4 | 16.1 | 58.6 | 18.7 | 13.6 | 81.1 | 5.1 | 9.1 | 69.2 |
| track_tau (ns) | input_track | <= 20 | 8.18 | 3.07 | 1.28 | 6.41 | 11.07 | 2.04 | 2.55 | 6.58 | 4.80 | 9.93 | 4.56 |
| decode_step (%) | decode_step | <= 1 | 0.45 | 0.46 | 0.54 | 0.49 | 0.47 | 0.51 | 0.48 | 0.45 | 0.51 | 0.51 | 0.45 |
| bias_startup (%) | ibias_startup | <= 5 | 0.0001 | 0.00012 | 0.00029 | 0.00079 | 0.00011 | 0.00022 | 0.0049 | 0.00039 | 0.00011 | 2e-14 | 0.00043 |

The shortest non-overlap gap is 3.46 ns at ff_1v98_m40, where the clock generator is fastest. The lowest OTA gain is 61.1 dB at fs_1v98_85, the corner that the first crossing run found, which the project's own configuration keeps with its passives low (61.7 dB there). The first cut's failure at fs_1v98_85 (54.3 dB) is mended by the mirror balance. No block needed a new corner this time.

# Crossing corners

The locked corners pair slow with cold and fast with hot. We run every bench of the project's own configuration once more at the eleven crossings that the specification's ranges allow, to find a block that stops working or misses a row only where process, supply, temperature and passives cross. The rows are those of `signoff/hibmon_cases.toml`, less the comparator's mismatch bench, with bias_startup added for the reference.

`make crossings` writes the configuration `build/crossings.toml` from `signoff/hibmon_cases.toml` with `hibmon/crossings.py` and runs it with `signoff run`, outside CI. Each crossing gets its own resistors and capacitors, so the two split crossings load the kit's `res_high__cap_low` and `res_low__cap_high` files. The figures below are from that run at commit d22df7a, with ota and sc_int1 simulated from their Magic extraction and the other cells from their schematics. It ended in SIGNOFF PASS after 17 min 41 s of wall time on 8 cores, which it shared with the runs of `make mc-zero` and other simulations, so every row is met at every crossing.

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

| Row | Bench | Limit | ss_1v62_85 | ss_1v98_m40 | ff_1v98_m40 | sf_1v62_m40 | fs_1v62_m40 | sf_1v98_85 | fs_1v98_85 | tt_1v62_m40_res_high_cap_low | tt_1v62_85_res_low_cap_high | ss_1v62_m40_low | ff_1v62_85_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gap_min (ns) | clock_gap | >= 3 | 7.97 | 4.27 | 3.46 | 7.70 | 6.42 | 4.79 | 4.58 | 6.97 | 7.08 | 7.84 | 6.35 |
| gap_max (ns) | clock_gap | <= 20 | 8.02 | 4.31 | 3.49 | 7.76 | 6.46 | 4.82 | 4.60 | 7.02 | 7.12 | 7.89 | 6.39 |
| comparator_wrong (decisions) | comparator_decide | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_delay (ns) | comparator_decide | <= 50 | 1.72 | 1.01 | 0.74 | 1.17 | 1.46 | 0.98 | 1.15 | 1.27 | 1.46 | 1.52 | 1.26 |
| ota_gain_cases (dB) | ota_ac | >= 60 | 65.9 | 65.8 | 66.3 | 65.4 | 65.8 | 66.4 | 61.1 | 65.3 | 65.7 | 66.1 | 63.1 |
| ota_systematic_offset (mV) | ota_ac | ± 2 | 0.03 | -0.01 | 0.03 | -0.08 | -0.01 | 0.07 | 0.30 | -0.04 | 0.05 | -0.07 | 0.13 |
| int2_crossover (MHz) | int2_loop | >= 2 | 4.07 | 4.37 | 6.29 | 4.96 | 4.77 | 5.08 | 4.84 | 4.63 | 5.08 | 6.17 | 3.86 |
| int2_residual (%) | int2_settle | <= 1 | 0.126 | 0.112 | 0.042 | 0.086 | 0.123 | 0.065 | 0.070 | 0.152 | 0.041 | 0.046 | 0.158 |
| switch_residual (ppm) | switch_settle | <= 200 | 63.9 | 34.1 | 4.3 | 16.8 | 55.9 | 8.9 | 14.4 | 42.6 | 8.0 | 8.8 | 67.6 |
| track_tau (ns) | input_track | <= 20 | 8.18 | 3.07 | 1.28 | 6.41 | 11.07 | 2.04 | 2.55 | 5.18 | 6.09 | 9.93 | 4.55 |
| decode_step (%) | decode_step | <= 1 | 0.41 | 0.42 | 0.50 | 0.45 | 0.44 | 0.47 | 0.44 | 0.47 | 0.41 | 0.47 | 0.42 |
| reset_release (cases) | reset_release | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| reset_leak (pA) | reset_leak | <= 50 | 5.80 | 1.98 | 1.98 | 1.62 | 1.62 | 5.71 | 5.62 | 1.62 | 7.82 | 1.62 | 21.45 |
| reset_left (mV) | reset_leak | <= 1 | 0.297 | 0.203 | 0.266 | 0.223 | 0.257 | 0.239 | 0.282 | 0.289 | 0.216 | 0.271 | 0.275 |
| model_step (mV) | int1_step | <= 1 | 0.132 | 0.021 | 0.010 | 0.025 | 0.042 | 0.019 | 0.025 | 0.044 | 0.091 | 0.008 | 0.422 |
| bias_startup (%) | ibias_startup | <= 5 | 0.0001 | 0.00012 | 0.00029 | 0.00079 | 0.00011 | 0.00022 | 0.0049 | 0.00039 | 0.00011 | 2e-14 | 0.00043 |

The shortest non-overlap gap is 3.46 ns at ff_1v98_m40, where the clock generator is fastest. The lowest OTA gain is 61.1 dB at fs_1v98_85, which the project's own configuration keeps as its fifth corner with its passives low. The largest reset leak is 21.5 pA and the largest one-step difference against the model 0.42 mV, both at ff_1v62_85 with its passives high, as at the locked ff_1v62_85. Resistors high with capacitors low give the smallest bias current and the slowest second integrator of the split crossings (int2_residual 0.152 %), but the tightest cases stay at the locked corners. No block needed a new corner.

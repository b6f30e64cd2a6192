# Crossing corners

The locked corners pair slow with cold and fast with hot. We run every bench of the project's own configuration once more at the eleven crossings that the specification's ranges allow, to find a block that stops working or misses a row only where process, supply, temperature and passives cross. The rows are those of `signoff/hibmon_cases.toml`, less the comparator's mismatch bench, with bias_startup added for the reference.

`make crossings` writes the configuration `build/crossings.toml` from `signoff/hibmon_cases.toml` with `hibmon/crossings.py` and runs it with `signoff run`, outside CI. Each crossing gets its own resistors and capacitors, so the two split crossings load the kit's `res_high__cap_low` and `res_low__cap_high` files. The figures below are from that run at commit 729214f, with the first OTA chopped, with ota and sc_int1 simulated from their Magic extraction and the other cells from their schematics. It ended in SIGNOFF PASS after 22 min 9 s of wall time on 8 cores, which it shared with the runs of `make mc-zero` and other simulations, so every row is met at every crossing.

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
| gap_min (ns) | clock_gap | >= 3 | 8.00 | 4.29 | 3.47 | 7.72 | 6.43 | 4.81 | 4.59 | 6.99 | 7.10 | 7.87 | 6.36 |
| gap_max (ns) | clock_gap | <= 20 | 8.04 | 4.32 | 3.50 | 7.77 | 6.48 | 4.83 | 4.61 | 7.03 | 7.14 | 7.92 | 6.40 |
| comparator_wrong (decisions) | comparator_decide | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_delay (ns) | comparator_decide | <= 50 | 1.72 | 1.01 | 0.74 | 1.17 | 1.46 | 0.98 | 1.15 | 1.27 | 1.46 | 1.52 | 1.26 |
| ota_gain_cases (dB) | ota_ac | >= 60 | 64.6 | 64.3 | 64.9 | 63.9 | 64.3 | 65.1 | 60.4 | 63.8 | 64.5 | 64.6 | 62.2 |
| ota_systematic_offset (mV) | ota_ac | ± 2 | 0.03 | -0.01 | 0.04 | -0.09 | -0.02 | 0.08 | 0.32 | -0.05 | 0.05 | -0.09 | 0.15 |
| int2_crossover (MHz) | int2_loop | >= 2 | 4.07 | 4.37 | 6.29 | 4.96 | 4.77 | 5.08 | 4.84 | 4.63 | 5.08 | 6.17 | 3.86 |
| int2_residual (%) | int2_settle | <= 1 | 0.126 | 0.113 | 0.041 | 0.086 | 0.125 | 0.066 | 0.072 | 0.151 | 0.040 | 0.042 | 0.158 |
| switch_residual (ppm) | switch_settle | <= 200 | 41.3 | 23.2 | 2.9 | 13.5 | 28.3 | 8.2 | 13.6 | 22.2 | 7.7 | 5.8 | 60.2 |
| track_tau (ns) | input_track | <= 20 | 7.96 | 2.82 | 1.31 | 6.31 | 11.26 | 2.06 | 2.44 | 5.16 | 5.92 | 10.06 | 4.44 |
| decode_step (%) | decode_step | <= 1 | 0.28 | 0.29 | 0.33 | 0.30 | 0.28 | 0.33 | 0.29 | 0.30 | 0.28 | 0.29 | 0.28 |
| reset_release (cases) | reset_release | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| reset_leak (pA) | reset_leak | <= 50 | 7.29 | 2.97 | 2.97 | 2.43 | 2.43 | 6.74 | 6.60 | 2.43 | 10.51 | 2.43 | 24.36 |
| reset_left (mV) | reset_leak | <= 1 | 0.045 | 0.085 | 0.274 | 0.067 | 0.061 | 0.205 | 0.146 | 0.115 | 0.096 | 0.086 | 0.108 |
| model_step (mV) | int1_step | <= 1 | 0.200 | 0.137 | 0.192 | 0.144 | 0.182 | 0.172 | 0.198 | 0.179 | 0.149 | 0.160 | 0.283 |
| bias_startup (%) | ibias_startup | <= 5 | 0.0001 | 0.00012 | 0.00029 | 0.00079 | 0.00011 | 0.00022 | 0.0049 | 0.00039 | 0.00011 | 2e-14 | 0.00043 |

The shortest non-overlap gap is 3.47 ns at ff_1v98_m40, where the clock generator is fastest. The lowest OTA gain is 60.4 dB at fs_1v98_85, which the project's own configuration keeps as its fifth corner with its passives low (61.0 dB there). The largest reset leak is 24.4 pA and the largest one-step difference against the model 0.28 mV, both at ff_1v62_85 with its passives high, as at the locked ff_1v62_85. Resistors high with capacitors low give the slowest second integrator of the split crossings (int2_residual 0.151 %), but the tightest cases stay at the locked corners. No block needed a new corner.

# Mismatch

Every figure here comes from runs with the kit's mismatch models at tt_1v80_27 and fixed seeds, with ota and sc_int1 simulated from their Magic extraction and the other cells from their schematics.

## Offsets

| Figure | Bench | Seeds | Sigma | Run |
|---|---|---|---|---|
| First OTA input offset, one chop state | ota_offset | 30 | 1.78 mV | `signoff run signoff/hibmon.toml` in the CI run of commit 729214f (row ota_offset) |
| Comparator input offset | comparator_offset | 30 | 8.84 mV | `signoff run signoff/hibmon_cases.toml` in the same CI run (row comparator_offset) |

The zero-code goal adds three sigma of the OTA offset to the worst zero code of the corners (1 LSB in that run), with one LSB of Vref/128 = 3.906 mV: 1 + 3 x 1.78 / 3.906 = 2.37 LSB against the goal of 6. ota_offset holds the OTA in one chop state, and in the loop the chopper moves this offset to fs/2, so the goal's figure is a bound. The comparator's offset sits behind two integrators, so the loop takes it out of the count, and the model carries it with its sign.

## Zero code over seeds

`make mc-zero` runs testmode_zero, the whole modulator in the zero-code test mode with the controller co-simulated, at tt_1v80_27 for the nominal netlist and eight fixed seeds. With mismatch on, every MOSFET unit is simulated apart, because each draws its own threshold. The run at commit 729214f took about 27 min of wall time, sharing the machine with the crossing run.

| Run | Nominal | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| WORD and latched ones of 256 | 128 | 128 | 128 | 128 | 128 | 128 | 128 | 129 | 128 |

WORD equals the latch's count in every run. The eight seeds give a mean of 128.13 and a sample sigma of 0.35 LSB (0.33 LSB with the nominal run among them). The chopper moves the first OTA's offset to fs/2, so the spread is mostly the integer count's rounding and the offsets of the second integrator and the chopper's own switches. The same run at commit d22df7a, before the chopper, gave 129 nominal and 128 or 129 over the seeds (sigma 0.52 LSB). Every run is within the 4 LSB row and the 6 LSB goal.

## Capacitor mismatch

The kit's cap_mim_m3_1 carries mismatch: its area is scaled by a Gaussian term of 4.7e-3 / sqrt(W L), in um, which gives 0.030 % for a 500 fF unit of 15.68 um square. decode_step was therefore run over 30 seeds (`signoff sim signoff/hibmon_cases.toml decode_step --corner tt_1v80_27 --samples 30` at commit 729214f). The one-clock steps of the gain code, which sample ±3/4 Vref on three quarters of Cs1, came out as follows.

| Step | Mean (mV) | Sigma (mV) | Sigma of the step |
|---|---|---|---|
| +3/4 Vref window | -436.77 | 0.073 | 0.017 % |
| -3/4 Vref window | 436.85 | 0.073 | 0.017 % |

A gain word of a ±3/4 Vref window holds about 0.75 x 128 counts of signal, so this spread moves it by about 0.02 counts, far below the 2 counts that the gain-code bench allows.

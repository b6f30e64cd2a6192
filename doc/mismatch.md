# Mismatch

Every figure here comes from runs with the kit's mismatch models at tt_1v80_27 and fixed seeds, at commit ec5bcd0, with ota and sc_int1 simulated from their Magic extraction.

## Offsets

| Figure | Bench | Seeds | Sigma | Run |
|---|---|---|---|---|
| First OTA input offset | ota_offset | 30 | 1.43 mV | `signoff run signoff/hibmon.toml` (row ota_offset) |
| Comparator input offset | comparator_offset | 30 | 8.84 mV | `signoff run signoff/hibmon_cases.toml` (row comparator_offset) |

The zero-code goal adds three sigma of the OTA offset to the worst zero code of the corners (0 LSB), with one LSB of Vref/128 = 3.906 mV: 0 + 3 x 1.43 / 3.906 = 1.10 LSB against the goal of 6. The comparator's offset sits behind two integrators, so the loop takes it out of the count, and the model carries it with its sign.

## Zero code over seeds

`make mc-zero` runs testmode_zero, the whole modulator with the input shorted, at tt_1v80_27 for the nominal netlist and eight fixed seeds. It took 26 min 49 s of wall time, sharing the machine with the crossing run.

| Run | Nominal | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| Ones of 256 | 128 | 128 | 128 | 129 | 128 | 128 | 128 | 128 | 128 |

The OTA offset moves the zero code by its own value in LSB, so the goal's figures predict a sigma of 1.43 / 3.906 = 0.37 LSB, which rounds to a code of 128 or 129 for most seeds. The nine runs give a sigma of 0.35 LSB, with one seed at 129, in line with that prediction and well inside the 4 LSB row and the 6 LSB goal.

## Capacitor mismatch

The kit's cap_mim_m3_1 carries mismatch: its area is scaled by a Gaussian term of 4.7e-3 / sqrt(W L), in um, which gives 0.043 % for a 250 fF unit of 11.03 um square. decode_step was therefore run over 30 seeds (`signoff sim signoff/hibmon_cases.toml decode_step --corner tt_1v80_27 --samples 30`). The one-clock steps of the gain code, which sample ±3/4 Vref on three quarters of Cs1, came out as follows.

| Step | Mean (mV) | Sigma (mV) | Sigma of the step |
|---|---|---|---|
| +3/4 Vref window | -436.28 | 0.127 | 0.029 % |
| -3/4 Vref window | 436.38 | 0.127 | 0.029 % |

A gain word of a ±3/4 Vref window holds about 0.75 x 128 counts of signal, so this spread moves it by about 0.03 counts, far below the 2 counts that the gain-code bench will allow.

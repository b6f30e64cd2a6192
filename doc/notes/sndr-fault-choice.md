# sndr row blind to most slips in the first OTA

This note records a failure of the sndr row as a check: of ten single slips drawn into the first OTA's layout, five left the row met and four gave no figure at some corner, so only a sink of 8 units for 24, which takes the second stage's headroom, was caught. The planted circuit fault of the row is chosen from these trials.

## Symptom

The planted circuit fault must be a slip in a block that the model reads and must make the sndr row fail. The first candidates, each drawn into the ota layout and run through model_sndr, moved the SNDR by less than 2 dB.

| Slip in ota | Corner | SNDR (dB) | Noise, distortion (uV) | Outcome |
|---|---|---|---|---|
| none | ff_1v62_85 | 86.0 | 8.8, 0.3 | |
| pair length 0.4 um for 4 um | ff_1v62_85 | 85.6 | 9.3, 0.5 | met |
| tail 2 units for 12 | tt_1v80_27 | 85.7 | 8.0, 4.1 | met |
| mirror width 9 um for 90 um | tt_1v80_27 | 86.0 | not kept | met |
| second-stage width 36 um for 360 um | ff_1v62_85 | 81.2 | 9.7, 12.0 | met |
| pair width 6 um for 60 um | tt_1v80_27 | | | the OTA's DC curve has no point at VCM, no figure |
| sink 2 units for 24 | tt_1v80_27 | | | integrator 1 steps the wrong way, no figure |
| Miller capacitor width 3.88 um for 38.8 um | tt_1v80_27 | | | integrator 1 steps the wrong way, no figure |
| sink 4 units for 24 | all four | 46.1 at tt_1v80_27, 75.9 at ff_1v62_85 | 872 and 26.6 of distortion | missed at two corners, but at ss_1v62_m40 integrator 1 steps 35 mV past its table value, so the bench gives no figure and the fault is not counted as caught |
| sink 12 units for 24 | all four | 85.7 at worst | | met |
| sink 8 units for 24 | all four | 75.3 at ss_1v62_m40, 85.3 at worst elsewhere | 29.3 of distortion at ss_1v62_m40 | missed at ss_1v62_m40, figures at every corner |

The last three rows were run at all four corners (`signoff sim signoff/hibmon.toml model_sndr` on a copy of the tree with the layout changed).

## Cause

The in-band noise is mostly kT/C of Cs1 and the mirror's flicker noise, so the input pair's area moves it little. The distortion grows only where the second stage loses its headroom or its current, at ff_1v62_85 for a narrow second stage and at ss_1v62_m40 for a weak sink.

## Fix

`tests/faults/ota_sink_units.patch` sizes the first OTA's sink as 8 units in the schematic and in the layout. model_sndr reads 75.3 dB at ss_1v62_m40 with it, so the sndr row fails.

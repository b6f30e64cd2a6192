# Attempts at the stretch SNDR

The stretch row asks for 86 dB and we aim for a mean of 87 dB at every corner, with the supply current at most 150 uA at tt_1v80_27. The note on the stretch levers priced a chopper, a larger Cs1 and Ci1 and a smaller pair on the block data of the built cells. Here each lever is made as a circuit and run through the model's own block simulations on the changed schematics.

## How the figures were made

Every attempt is a copy of the tree at commit ee8b1fb with one change, in a folder of its own under /tmp/stretch-attempts. The figures come from

    signoff sim signoff/hibmon.toml model_sndr --corner CORNER --schematic --out DIR
    signoff sim signoff/hibmon.toml int1_loop --corner ss_1v62_m40 --schematic --out DIR

run in that copy. The SNDR is the mean of seeds 1 to 16 over 2^17 clocks, band 1 Hz to 2 kHz. The noise terms are the estimates that model_sndr prints. The settling residual of the first integrator is read from the int1_settle curve in the run's blocks.json (largest magnitude and spread over the step sizes, against 200 ppm).

The drawn cells are not used, so Cvg lacks the 60 to 70 fF of wiring that the extraction adds. The schematic of the built tree gives 83.50 dB at ff_1v62_85 (Cvg 762 fF) against 83.4 dB from the extracted cells, so the schematic reads about 0.1 dB high there.

## Attempt 1: Cs1 and Ci1 twice as large

Change (copy 1):

- Cs1 is four quarters of 500 fF and Ci1 eight units of 500 fF (w = l = 15.68 um), so every unit of the array is the same size.
- The top-plate switches are twice as wide (w = 12 um, two fingers, the shared diffusion on vg so that vg's junction stays as before). The bottom-plate switches of quarters 1 to 3 and of quarter 4 and the reset switch are also twice as wide, which keeps every time constant as built.
- The model's CS1 and CI1 are 2 pF and 4 pF, and the load of integrator 1 in ota1_noise and ota_ac is 2 pF and 4 pF.

| Corner | Base SNDR (dB) | SNDR (dB) | Noise (uV) | kT/C (uV) | OTA flicker (uV) | Folded white (uV) | Cvg (fF) | p | Residual max, spread (ppm) |
|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_27 | not run | 86.40 | 8.46 | 4.02 | 4.48 | 5.53 | 770 | 0.385 | 17.5, 18.7 |
| ss_1v62_m40 | not run | 87.57 | 7.27 | 3.55 | 4.10 | 4.33 | 800 | 0.400 | 103.7, 150.1 |
| ff_1v98_85 | not run | 85.23 | 9.64 | 4.40 | 4.77 | 6.70 | 752 | 0.376 | 23.7, 37.9 |
| ff_1v62_85 | 83.50 | 85.29 | 9.59 | 4.40 | 4.75 | 6.74 | 766 | 0.383 | 10.5, 19.4 |

int1_loop at ss_1v62_m40 gives a phase margin of 85.6 degrees and a pole ratio of 6.16 (85.7 and 7.35 for the built schematic). The p1 crossover rises from 6.08 to 7.01 MHz and the p2 crossover from 4.43 to 4.82 MHz, because the feedback factor grows with Ci1.

The capacitors alone give 85.3 dB at ff_1v62_85, close to the 85.4 dB that the levers priced. The flicker of the first OTA (4.75 uV) is now as large as kT/C, and no corner but ss_1v62_m40 reaches 86 dB.

# Attempts at the stretch SNDR

The stretch row asks for 86 dB, and we aim for a mean of 87 dB at every corner with the supply current at most 150 uA at tt_1v80_27. The note on the stretch levers priced a chopper, a larger Cs1 and Ci1 and a smaller pair on the block data of the built cells. Here each lever is made as a circuit and run through the model's own block simulations on the changed schematics. Three levers together reach the aim: Cs1 and Ci1 twice as large, a chopped first OTA and its pair at a quarter of its area give 87.6 dB at ff_1v62_85, the worst corner.

## How the figures were made

Every attempt is a copy of the tree at commit ee8b1fb with its change, in a folder of its own under /tmp/stretch-attempts. The figures come from these commands, run in that copy:

    signoff sim signoff/hibmon.toml model_sndr --corner CORNER --schematic --out DIR
    signoff sim signoff/hibmon.toml int1_loop --corner ss_1v62_m40 --schematic --out DIR

The SNDR is the mean of seeds 1 to 16 over 2^17 clocks, band 1 Hz to 2 kHz. The noise terms are the estimates that model_sndr prints. The settling residual of the first integrator is read from the int1_settle curve in the run's blocks.json, as the largest magnitude and the spread over the step sizes (the budget is 200 ppm). The leakage into vg is the largest magnitude of the int1_dc leak curve with the output within VCM +/- 0.68 V, from the same file.

The drawn cells are not used, so Cvg lacks the 60 to 70 fF of wiring that the extraction adds. The schematic of the built tree (copy 0) gives 83.50 dB at ff_1v62_85 against 83.4 dB from the extracted cells, so at that corner the schematic reads about 0.1 dB high.

| Copy | Change on ee8b1fb |
|---|---|
| 0 | none |
| 1 | Cs1 and Ci1 x 2 |
| 2 | chopped first OTA |
| 2b | chopped first OTA, Cs1 and Ci1 x 2 |
| 3a | as 2b, pair area x 0.5 |
| 3b | as 2b, pair area x 0.25 |

## Results

SNDR in dB, mean of 16 seeds, schematic.

| Corner | 0, built | 1 | 2 | 2b | 3a | 3b |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 84.62 | 86.40 | not run | 87.42 | not run | 88.56 |
| ss_1v62_m40 | 86.07 | 87.57 | 86.49 | 88.87 | not run | 90.01 |
| ff_1v98_85 | 83.55 | 85.23 | not run | 86.20 | not run | 87.62 |
| ff_1v62_85 | 83.50 | 85.29 | 83.87 | 85.99 | 87.02 | 87.64 |

Noise terms at ff_1v62_85, in uV, with Cvg and p = Cvg/Cs1 from int1_cvg.

| Copy | Noise | kT/C | OTA flicker | Folded white | Cvg (fF) | p | White (nV/sqrt(Hz)) |
|---|---|---|---|---|---|---|---|
| 0 | 11.75 | 6.22 | 4.75 | 8.45 | 762 | 0.762 | 20.79 |
| 1 | 9.59 | 4.40 | 4.75 | 6.74 | 766 | 0.383 | 20.79 |
| 2 | 11.29 | 6.22 | 0 | 9.04 | 838 | 0.838 | 21.13 |
| 2b | 8.76 | 4.40 | 0 | 7.14 | 841 | 0.421 | 21.13 |
| 3a | 7.69 | 4.40 | 0 | 5.98 | 460 | 0.230 | 21.05 |
| 3b | 7.32 | 4.40 | 0 | 5.43 | 270 | 0.135 | 20.95 |

## Attempt 1: Cs1 and Ci1 twice as large

- Cs1 is four quarters of 500 fF and Ci1 eight units of 500 fF (w = l = 15.68 um), so every unit of the array is the same size.
- The top-plate switches are twice as wide (w = 12 um in two fingers). The shared diffusion of the p2 switch is on vg, which keeps vg's junction as built. The bottom-plate switches and the reset switch are also twice as wide, so every time constant stays as built.
- The model's CS1 and CI1 are 2 pF and 4 pF, and the load of integrator 1 in ota1_noise and ota_ac is 2 pF and 4 pF.

| Corner | Noise | kT/C | OTA flicker | Folded white | p | Residual max, spread (ppm) | Leak (pA) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 8.46 | 4.02 | 4.48 | 5.53 | 0.385 | 17.5, 18.7 | 1.8 |
| ss_1v62_m40 | 7.27 | 3.55 | 4.10 | 4.33 | 0.400 | 103.7, 150.1 | 1.6 |
| ff_1v98_85 | 9.64 | 4.40 | 4.77 | 6.70 | 0.376 | 23.7, 37.9 | 5.6 |
| ff_1v62_85 | 9.59 | 4.40 | 4.75 | 6.74 | 0.383 | 10.5, 19.4 | 23.0 |

int1_loop at ss_1v62_m40 gives a phase margin of 85.6 degrees and a pole ratio of 6.16, against 85.7 degrees and 7.35 for the built schematic. The crossovers rise with the feedback factor, from 6.08 to 7.01 MHz in p1 and from 4.43 to 4.82 MHz in p2. The built schematic's residual at ss_1v62_m40 is 120.4 ppm at most with a spread of 99.3 ppm.

The capacitors alone give 85.3 dB at ff_1v62_85, close to the 85.4 dB that the levers priced. The OTA's flicker (4.75 uV) is then as large as kT/C, and only ss_1v62_m40 reaches 86 dB.

## Attempt 2: chopped first OTA

The chopper swaps the pair's inputs and, with them, the roles of the two mirror devices, so that the pair's and the mirror's flicker and offset both move to fs/2.

- Input chopper: four transmission gates (LVT, NMOS 6/0.15, PMOS 12/0.35) connect inn and inp to the gates of M1 and M2 straight in ch1 and crossed in ch2. At ss_1v62_m40 neither device alone conducts well at VCM, and the gates' resistance is in series with the pair, so they are sized for a thermal noise well below the pair's.
- Output chopper: four PMOS switches (4/0.35) make M3 the diode and M4's drain the first-stage output in ch1, and the reverse in ch2. They carry no DC current, and the mirror drains sit a Vsg below VDD, where a PMOS alone conducts well.
- clockgen holds a master-slave toggle flop clocked by ph2d with its own state as data, and two cross-coupled NORs make the non-overlapping ch1 and ch2. The chop state changes as p2d falls, clear of the end of p2 that integrator 1 samples, and settles before p1 rises. The OTA makes the complements of ch1 and ch2 itself.

The chop phases toggle in the gap. At ss_1v62_m40, p2 falls at 101.2 ns, p2d at 104.9 ns, ch1 at 105.4 ns, ch2 rises at 105.7 ns and p1 at 112.7 ns. At ff_1v98_85 the same edges come at 100.9, 102.8, 103.1, 103.2 and 107.0 ns. These times come from a transient of clockgen with the gate loads of clock_gap and a chopped OTA, run in copy 2 through a configuration that adds that deck.

The model changes with the circuit:

- FIRST_CHOPPED in hibmon/model.py takes the first OTA's flicker out of the loop and out of the band edge. ota1_noise runs the OTA held in ch1, so its white density and both closed-loop bandwidths are those of one chop state.
- int1_settle runs with the chopper toggling, since clockgen drives it through integrator1. Its clock table now records each clock's chop state (+1 on even clocks), and the model fits a chop term beside the two offsets: the charge per clock, as a voltage on Ci1, that the chopper's residual offset and its injection leave with the sign of the chop state. model_sndr prints it as int1_chop_uv. A known-answer test recovers a planted 40 uV term, and another checks that it alternates in the loop.
- The block benches that place the OTA alone hold it in ch1.

On the built capacitors (copy 2) the chopper gives 83.87 dB at ff_1v62_85 and 86.49 dB at ss_1v62_m40. The flicker term is gone, but the switches add 76 fF to Cvg (838 fF) and their resistance adds to the white density (20.79 to 21.13 nV/sqrt(Hz) at ff_1v62_85, 16.51 to 17.43 at ss_1v62_m40), so the folded term rises from 8.45 to 9.04 uV. The chop term is -105 uV at ff_1v62_85 and +6 uV at ss_1v62_m40. With attempt 1's capacitors (copy 2b):

| Corner | Noise | Folded white | p | Chop term (uV) | Residual max, spread (ppm) | Leak (pA) |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 7.45 | 5.84 | 0.423 | -14.2 | 43.4, 63.9 | 1.8 |
| ss_1v62_m40 | 6.31 | 4.81 | 0.425 | -3.1 | 113.6, 114.2 | 1.6 |
| ff_1v98_85 | 8.57 | 7.01 | 0.414 | -16.4 | 71.6, 82.7 | 13.7 |
| ff_1v62_85 | 8.76 | 7.14 | 0.421 | -86.7 | 22.0, 38.1 | 31.2 |

The chop term moves v1 by the same amount with alternating sign from clock to clock, a tone at fs/2, and it costs nothing in band. The integrator still settles with the chopper toggling: at ss_1v62_m40 the residual at the end of p2 stays within 114 ppm, and in p1 the output moves by less than 0.5 uV over the last 100 ns before p1 ends (the int1_settle deck of copy 2b at ss_1v62_m40, rerun with ch1, ch2 and p1 saved).

int1_loop at ss_1v62_m40 gives 81.3 degrees and a pole ratio of 5.30 for copy 2, and 80.6 degrees and 4.34 for copy 2b. The switches' resistance at the mirror and at the first-stage output brings the ratio close to its limit of 4.

Copy 2b gives 86.0 dB at ff_1v62_85. Cvg is now the largest lever left, and almost all of it is the pair's gates.

## Attempt 3: chopper, Cs1 and Ci1 x 2 and a smaller pair

With its flicker chopped, the pair can shrink. W/L is kept at 15, so gm/Id and the white density stay as built. Copy 3a has the pair at half its area (42.4/2.83 um) and copy 3b at a quarter (30/2 um). At ff_1v62_85 copy 3a gives 87.02 dB with Cvg at 460 fF, and copy 3b 87.64 dB with 270 fF, so we kept the quarter.

| Corner | Noise | kT/C | Folded white | p | Chop term (uV) | Residual max, spread (ppm) | Leak (pA) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 6.33 | 4.02 | 4.43 | 0.135 | -5.5 | 131.3, 153.7 | 1.8 |
| ss_1v62_m40 | 5.35 | 3.55 | 3.52 | 0.128 | 0.3 | 79.1, 135.1 | 1.6 |
| ff_1v98_85 | 7.31 | 4.40 | 5.40 | 0.132 | -8.0 | 23.2, 38.6 | 13.7 |
| ff_1v62_85 | 7.32 | 4.40 | 5.43 | 0.135 | -72.7 | 27.0, 48.4 | 31.1 |

Rows checked on copy 3b:

| Row | Bench, corner | Figure | Limit |
|---|---|---|---|
| loop_pm | int1_loop, ss_1v62_m40 | 88.7 deg | at least 60 |
| pole_split | int1_loop, ss_1v62_m40 | 8.09 | at least 4 |
| ota_gain | ota_ac, tt_1v80_27 | 64.6 dB | at least 60 |
| ota_gain | ota_ac, ss_1v62_m40 | 63.9 dB | at least 60 |
| ota_gain | ota_ac, ff_1v98_85 | 63.3 dB | at least 60 |
| ota_gain | ota_ac, ff_1v62_85 | 63.0 dB | at least 60 |
| reset_leak | reset_leak (hibmon_cases.toml), ff_1v62_85 | 23.3 pA | at most 50 |
| reset_left | reset_leak (hibmon_cases.toml), ff_1v62_85 | 0.13 mV | at most 1 |
| reset_leak | reset_leak (hibmon_cases.toml), ss_1v62_m40 | 1.6 pA | at most 50 |
| reset_left | reset_leak (hibmon_cases.toml), ss_1v62_m40 | 0.06 mV | at most 1 |

The smaller pair lowers the capacitance on the first-stage nodes, so the pole ratio rises back above its built value. The OTA's gain falls by about 1 dB with the shorter channel (64.1 to 63.3 dB at ff_1v98_85, 65.4 to 63.9 dB at ss_1v62_m40 against the built schematic with its own load). The model carries that through the DC curves.

The committed tree (commit a4a6839) gives the same 87.64 dB at ff_1v62_85 as copy 3b. On that tree, int1_step (hibmon_cases.toml, --schematic) follows the transistors' v1 within 0.286 mV at ff_1v62_85 (model_step, at most 1 mV), although its predictions leave out the chop term of 73 uV.

The supply current stays as built. mod_dc at tt_1v80_27 and xin = 0 on the schematics reads 108.2 uA for copy 3b and 108.0 uA for copy 0, well within 150 uA (`signoff sim signoff/hibmon.toml mod_dc --corner tt_1v80_27 --schematic --at xin=0`). The toggle flop and the chopper's switches draw only their switching charge, and the bias is unchanged. The same run counts 128 ones on the transistors against 129 from the model (model_match 1 count, at most 2), where copy 0 counts 128 and 128. Its transient took 259 s of analysis against 213 s for copy 0.

## Drawn

Copy 3b is now drawn. The OTA carries the chopper beside its pair, with the input switches and the mirror switches mirrored about the pair's axis, and sc_int1 holds 12 units of 500 fF in its common-centroid grid (see the layout notes). The CI run of commit 729214f, with both cells extracted, ended in SIGNOFF PASS for every configuration:

| Corner | SNDR (dB) | Worst, best seed (dB) | Noise (uV) | Folded white (uV) | Cvg (fF) | Chop term (uV) | Supply at +0.5 Vref (uA) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27 | 88.86 | 87.74, 89.88 | 6.34 | 4.45 | 312 | -111 | 110.4 |
| ss_1v62_m40 | 90.04 | 89.05, 90.90 | 5.30 | 3.54 | 296 | -72 | 85.5 |
| ff_1v98_85 | 87.67 | 86.48, 89.37 | 7.28 | 5.41 | 306 | -149 | 145.1 |
| ff_1v62_85 | 87.55 | 86.63, 88.45 | 7.39 | 5.43 | 312 | -185 | 139.8 |

The aim of 87 dB holds at every corner with the cells extracted, by 0.55 dB at ff_1v62_85. The extraction added about 40 fF to Cvg, less than the 70 fF we expected, because the chopper's inn strip and the redrawn vg wiring are short. The chop term is larger than on the schematics, and it stays at fs/2.

The whole-modulator transients are slower with the chopper, whose phases add edges in every clock. Run alone, mod_dc at ss_1v62_m40 and 0 Vref took 281.0 s and testmode_zero at tt_1v80_27 299.2 s, against 246.8 s and 278.8 s before, and CI's CPU time rose from 118.4 to 144.7 minutes (see the note on the run time of mod_dc).

## Not run on the attempts

The CI run of the drawn design above covers every row of the four configurations at every corner, and `signoff run signoff/gain_code.toml` on the same commit gave the gain words of 224 and 33 on transistors, equal to the model's. On the schematic copies the following were not run:

- Copy 2 at tt_1v80_27 and ff_1v98_85, and copy 3a at every corner but ff_1v62_85.
- The extracted cells in any attempt, and fs_1v98_85.
- mod_dc at xin = -0.5 and +0.5 and at the other corners, testmode_zero, the gain words, and int1_step at corners other than ff_1v62_85.
- ota_offset with mismatch. The chopper takes the pair's and the mirror's offset to fs/2 in the loop, but ota_offset holds the OTA in one chop state.
- int2_loop, clock_gap and the remaining rows of hibmon_cases.toml.

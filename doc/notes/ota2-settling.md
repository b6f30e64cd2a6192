# Second integrator too slow with the first OTA

## Symptom

Integrator 2 used a copy of the first OTA (2 pF Miller capacitor at half the bias). int2_loop gave a p2 crossover of only 1.17 MHz at ss_1v62_m40, against the 2 MHz that the second integrator's settling needs.

## Cause

The 2 pF Miller capacitor was sized for integrator 1's kT/C-limited noise. Integrator 2 drives Ci2 = 500 fF, Cs2 = 250 fF and the comparator input, and its noise is shaped by the first integrator, so the large capacitor only cost bandwidth and slew rate.

## Fix

ota2 has its own sizes from ib2 (1 uA):

| Device | Size | Units |
|---|---|---|
| XMB, XMT1-XMT8, XM7a-XM7p | 10/2 um | 1, 8, 16 |
| XM1, XM2 | 30/4 um, 2 fingers | |
| XM3, XM4 | 30/1 um, 4 fingers | |
| XM6 | 120/1 um, 12 fingers | |
| XRZ | res_high_po_0p35, l = 4.9 um (about 6 kohm) | |
| XCC | 1 pF | |

The mirror meets the balance condition (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 = 4. int2_loop now gives a p2 crossover of 4.10 MHz at ss_1v62_m40 and a worst phase margin of 72.6 degrees (fs_1v98_85) over VCM and VCM +/- 0.51 V. int2_settle leaves at most 0.19 % of the step at the end of p2 (ss_1v62_m40).

## Open

At ss_1v62_m40 the largest steps (0.6 V) take 195 ns from p2d to 90 % of the step, against the 150 ns target. The virtual-ground switch of sc_int2 and not ota2 sets that time. The attempts are in the note on the second integrator's slow 0.6 V steps.

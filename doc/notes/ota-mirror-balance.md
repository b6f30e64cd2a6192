# OTA mirror out of balance at fs, 85 C

## Symptom

With the first cut's sizes, ota_ac gave 54.5 dB of DC gain and a systematic offset of 6.4 mV at fs_1v98_85, and 3.6 mV of offset at ff_1v62_85. At fs_1v98_85, M4 had 260 mV of Vds against a saturation voltage of 272 mV (vds_mirror_mv, vsat_mirror_mv).

## Cause

M4's drain sits at the Vsg of M6. The mirror (6/1.5 um at 4 uA) ran in strong inversion while M6 (120/1 um at 16 uA) ran near weak inversion, so (W/L)6/(W/L)4 was 30 where the balance condition (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 asked for 4. At the fast PMOS corner the second stage's Vsg fell below the mirror's saturation voltage.

## Fix

The mirror was widened to M6's current density rather than narrowing M6, which keeps M6's low Vdsat for the -6 dBFS peak. The tail went from 4 to 16 units and the sink from 8 to 10 units, so the condition gives (W/L)4 = 0.4 (W/L)6.

- Mirror 100/0.85 um (10 fingers, W/L 118) and second stage 225/1.5 um (15 fingers, W/L 150).
- Pair 60/4 um (4 fingers, 240 um2) for flicker noise and gain in weak inversion.
- Bias, tail and sink units at 10/4 um for the sink's output resistance.
- Miller capacitor 6 pF with a 5.5 kohm nulling resistor.

ota_ac now gives 63.8 dB and -0.26 mV at fs_1v98_85, 65.5 dB and -0.32 mV at ff_1v62_85, and M4 keeps 267 mV of Vds against 119 mV of saturation voltage at fs_1v98_85. The gain is 67.1 dB at tt_1v80_27, 66.9 dB at ss_1v62_m40 and 65.7 dB at ff_1v98_85.

# OTA mirror out of balance at fs, 85 C

## Symptom

With the first cut's sizes, ota_ac gave 54.5 dB of DC gain and a systematic offset of 6.4 mV at fs_1v98_85, and 3.6 mV of offset at ff_1v62_85. At fs_1v98_85, M4 had 260 mV of Vds against a saturation voltage of 272 mV (vds_mirror_mv, vsat_mirror_mv).

## Cause

M4's drain sits at the Vsg of M6. The mirror (6/1.5 um at 4 uA) ran in strong inversion while M6 (120/1 um at 16 uA) ran near weak inversion, so (W/L)6/(W/L)4 was 30 where the balance condition (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 asked for 4. At the fast PMOS corner the second stage's Vsg fell below the mirror's saturation voltage.

## Fix

The mirror was widened to M6's current density rather than narrowing M6, which keeps M6's low Vdsat for the -6 dBFS peak. The sizes were later changed again to make the p2 transfer settle (see the note on the first integrator's p2 transfer), and the condition was kept. With 12 tail and 24 sink units it asks for (W/L)6/(W/L)4 = 4.

- Mirror 90/1 um (8 fingers, W/L 90) and second stage 360/1 um (24 fingers, W/L 360).
- Pair 60/4 um (4 fingers, 240 um2) for flicker noise and gain in weak inversion.
- Bias, tail and sink units at 5/2 um.
- Miller capacitor 3 pF with res_high_po_0p35 of l = 2.5 um as the nulling resistor.

ota_ac gives the following.

| Corner | dc_gain_db | offset_mv |
|---|---|---|
| tt_1v80_27 | 65.9 | 0.04 |
| ss_1v62_m40 | 65.4 | -0.07 |
| ff_1v98_85 | 64.1 | 0.18 |
| ff_1v62_85 | 63.9 | 0.11 |
| fs_1v98_85 | 61.7 | 0.27 |

At fs_1v98_85, M4 keeps 258 mV of Vds against 117 mV of saturation voltage. The gain at fs_1v98_85 is 1.3 dB below the 63 dB aim, because the mirror's output conductance sets the first stage's gain there and the mirror is kept short for its pole. Extraction costs little, because ota_alone gives 63.36 dB on the schematic and 63.34 dB on the drawn OTA at ff_1v62_85.

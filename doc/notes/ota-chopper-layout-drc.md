# Chopped ota layout fails DRC

## Symptom

The first drawing of the chopped OTA matched `cells/ota.spice` in LVS at once, but `signoff run signoff/ota.toml` failed drc in both tools.

| Rule | Magic | KLayout | Place |
|---|---|---|---|
| mcon.2, contact spacing | 8 | 8 | bottom corners of the four inverter rings |
| met1.2, metal 1 spacing | 54 | 8 | the same corners |
| met1.6, metal 1 area | 24 | 8 | gate contacts without a via in the 0.35 um pfet switch rows |

## Cause

- The inverter devices are 0.84 and 1.68 um wide, so their guard rings are short. With the side vias at 90 % of the side, as in the wide rows, the side contacts ran into the bottom row of ring contacts. A lone inverter nfet from the generator gives the same errors.
- The pfet switches carry gate contacts at both ends of every finger, and only one end gets a via. At l = 0.35 um the generator's metal 1 on a contact is 0.31 x 0.23 um (0.071 um2), below the 0.083 um2 minimum. The pair's contacts at l = 2 um are wide enough, and the 0.15 um nfet switches get a contact at one end only, because the generator alternates them at lengths under 0.26 um.

## Fix

- Rings of devices narrower than 2 um take side vias over 70 % of the side.
- Every contact left without a via gets a metal 1 pad of 0.37 x 0.23 um.

After the fix `signoff run signoff/ota.toml` ends in SIGNOFF PASS with zero DRC errors in Magic and KLayout.

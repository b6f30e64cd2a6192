# First sc_int1 layout fails DRC

## Symptom

The first drawn sc_int1 matched its schematic in LVS and gave a cap_ratio of 0.4993 at tt_1v80_27, but `signoff run signoff/sc_int1.toml` failed drc with three kinds of error.

| Rule | Tool | Count | Place |
|---|---|---|---|
| via2.5, metal2 enclosure of via2 on two adjacent edges below 0.085 um | KLayout | 6 | every via2 on a MIM bottom plate |
| via2.4a - via2.4, metal2 overlap of via2 below 0.045 um in one direction | Magic | 24 | the same vias and the ends of their metal2 lines |
| met2.2, metal2 spacing below 0.14 um | Magic and KLayout | 3 and 1 | the en_in link between the two input nmos gates |
| MiM cap contact width below 0.32 um | Magic | 1 | the via4 on the vg plate of the lower row |

## Cause

The bottom-plate vias were drawn as a bare 0.28 um via2 at the end of a 0.32 um metal2 line, so the line covered the cut by only 0.06 um on three sides. Both decks want 0.085 um on at least two opposite sides.

The connector between the two en_in gate pads was narrower than the pads. It left a 0.08 um notch between the lower pad and the link.

The via4 that takes vg off the lower-row Ci plate was placed 0.4 um from the right edge of the capacitor contact. Magic reported the width error at that edge, and it cleared once the via was centred on the plate.

## Fix

- Every via2 on a plate or at the end of a line now gets its own metal2 pad that reaches 0.13 um past the cut along the line.
- The gate connector is as wide as the pads, so the pads and the link merge.
- The vg via4 sits at the centre of its plate, and the metal5 line jogs below the array to the switch column.

After the fix `signoff run signoff/sc_int1.toml` ends in SIGNOFF PASS with zero DRC errors in both decks, and cap_ratio does not change (0.49933 at tt_1v80_27).

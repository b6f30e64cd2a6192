# sc_int1 redrawn for 500 fF units fails DRC

## Symptom

After Cs1 and Ci1 moved to 500 fF units (15.68 um) and the switches doubled, the redrawn sc_int1 matched its schematic in LVS at the first extraction, with cap_ratio at 0.4996, but `signoff run signoff/sc_int1.toml` failed drc twice on the way.

| Rule | Tool | Count | Place |
|---|---|---|---|
| met1.6, metal 1 area below 0.083 um2 | Magic and KLayout | 6 and 2 | under XMT2 and XMT1, first finger's gate contact |
| met4.5b / m4.5ab, metal 4 spacing below 0.4 um to a shape over 3 um wide | Magic and KLayout | 1 and 1 | the new vg link beside the upper dummy row |

## Cause

XMT1 and XMT2 are now two fingers of 6 um at 0.15 um length. Below the generator's minimum length for a row of gate contacts, it alternates them, so the first finger gets its contact at the bottom whatever topc and botc say. That contact's metal 1 pad is 0.29 x 0.23 um, which is under the minimum area. The finger is also left without a contact on top, so its poly would float from the gate pin.

The vg link between columns 2 and 5 was first drawn 0.6 um wide in the middle of the gap under the upper dummy row. The dummy ring's metal 4 is wider than 3 um, so it needs 0.4 um of space and the link left 0.385 um.

## Fix

- The first finger's bottom gate pad gets a metal 1 patch 0.38 um wide, and a poly link above the diffusion joins that finger to the second finger's contact on top.
- The vg link is 0.5 um wide, which leaves 0.435 um to the dummy ring and 0.495 um to the plates' metal 4 strips.

The next run ended in SIGNOFF PASS with zero DRC errors in both tools and cap_ratio at 0.4998 at tt_1v80_27.

## Virtual-ground wiring

The vg link between the two Ci groups used to run on metal 5 over the upper dummy row. Moving it to metal 4 in the gap under that row takes the extracted vg-to-vss capacitance from 40.0 fF to 22.7 fF. The coupling to top rises from 2.7 to 4.8 fF and to b123 from 0.7 to 1.8 fF, which is small beside Cs1.

## Extraction during a rebuild

One switch_settle run on the extracted sc_int1 stopped on `no such vector as 'excursion'`, because its netlist named top and b123 by position (`net_53_16_n12_975`) and the probe `v(xsc1.top)` had nothing to read. `make pictures` had rebuilt the GDS while the run was extracting it, and the script deletes the old GDS first. The same run repeated on its own gave the named nets and a figure. We now leave the GDS alone while a bench on the drawn cell is running.

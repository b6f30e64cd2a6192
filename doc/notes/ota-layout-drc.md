# ota layout: via enclosure and ring corner contacts

## Symptom

With LVS matched, the first `signoff run signoff/ota.toml` failed DRC in both Magic and KLayout.

| Rule | Magic | KLayout |
|---|---|---|
| via.5a, metal 1 enclosure of via 1 | 944 | 5 |
| met2.5, metal 2 enclosure of via 1 | 92 | 23 |
| mcon.2 / ct.2, contact spacing | 22 | 20 |
| met1.1, metal 1 width | 5 | 10 |
| met3.6, metal 3 area | 3 | 1 |

## Cause

- The via 1 squares (0.26 um) were dropped straight onto the generator's 0.23 um source and drain strips and 0.23 um gate bars, so neither metal reached 0.085 um past the cut in any direction, and the overhang left metal 1 slivers.
- The side vias of the guard rings (`viagl`, `viagr` at 100 %) run into the top corner of the ring, where their contacts crowd the top-side licon row.
- The metal 3 landing of the via stack on the nulling resistor was 0.4 um square (0.16 um2).

## Fix

- Each via 1 now gets a metal 1 pad of 0.26 x 0.32 um, long along the strip or across the gate bar, and a metal 2 pad of 0.32 x 0.26 um along its line.
- The ring side vias cover 90 % of the side.
- Via 2 lands on a 0.5 um metal 3 square.

The next `signoff run signoff/ota.toml --only drc` passed in both tools with zero errors.

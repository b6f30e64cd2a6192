# int1_loop runs on an sc_int1 extraction that no longer matches

## Symptom

With the chopped OTA drawn, `signoff sim signoff/hibmon.toml int1_loop --corner ss_1v62_m40` ended with both rows met and named only ibias, decode1, sc_int2 and ota2 as schematics. Its netlist held sc_int1 as extracted from `build/gds/sc_int1.gds`, with 11.03 um MIM units and 6 um virtual-ground switches.

## Cause

`cells/sc_int1.spice` now has Cs1 and Ci1 twice as large, in units of 500 fF, with switches twice as wide, while `layout/sc_int1.tcl` still draws the old array. `signoff extract signoff/sc_int1.toml sc_int1` reports the mismatch (XCs1 737.59 um2 in the schematic against 364.98 um2 in the layout, XMT1 W=12 against W=6), but `signoff sim` simulates the extraction without a match, so the bench ran on the old capacitors.

## Fix

Until sc_int1 is redrawn, benches that hold sc_int1 are run from a configuration in `build/` that leaves out sc_int1's layout key, so the ota stays extracted and sc_int1 comes from its schematic. At ss_1v62_m40 int1_loop then gives a phase margin of 87.5 degrees and a pole split of 6.98, against 84.5 degrees and 6.59 on the old extraction.

# MIM coupling counted twice in extraction

## Symptom

A lone cap_mim_m3_1 from the kit's generator, extracted as the drawn cells are (`signoff extract`, capacitance only), carries a capacitor from c0 to c1 beside the MIM device. `make mim-coupling` runs `scripts/mim_coupling.py`, which draws a Cs1 quarter unit and the first OTA's Miller capacitor alone, extracts them, and drives each top plate in ngspice at tt and 1 MHz with its bottom plate held at AC ground, so the capacitance to the substrate is left out.

| Capacitor | w × l (µm) | Kit model (fF) | Extracted (fF) | Added c0 to c1 (fF) | Added | Per area (aF/µm²) |
|---|---|---|---|---|---|---|
| Cs1 quarter unit | 11.03 × 11.03 | 250.58 | 262.01 | 11.42 | 4.56 % | 93.9 |
| Miller capacitor | 38.8 × 38.8 | 3036.47 | 3167.34 | 130.87 | 4.31 % | 86.9 |

The added capacitance is exactly the extra capacitor in each netlist, so the model and the device line agree.

## Cause

The extraction section of Magic's sky130A tech file gives metal4 over metal3 an area capacitance of 84.03 aF/µm² (`defaultoverlap allm4 metal4 allm3 metal3 84.03`) and a side overlap of 70.52 aF/µm. The MIM top plate (mimcap) sits on a plane of its own, which the file orders after every metal plane. Magic therefore does not see the top plate between the two metals, and it counts the metal4 over the plate as coupling to the bottom plate. The rest above 84 aF/µm² is fringe from the metal4 edges to the bottom plate's margin, which is why the small unit reads higher per area.

In silicon the top plate lies between metal4 and metal3 and is tied to metal4 through the MIM contacts, so no field runs from metal4 to metal3 across it. The kit's model already gives the whole plate-to-plate capacitance (2.0 fF/µm² of area and 0.19 fF/µm of perimeter at tt), so the added area term is counted twice.

## Effect

- Ratios of like units are unaffected. Every Cs1 quarter and Ci1 unit gains the same 4.6 %, so cap_ratio holds.
- The first OTA's Cc reads 131 fF (4.3 %) high in every extracted run. Its crossover is lower by up to that much, so the extracted OTA shows slightly more phase margin and slightly slower settling than the layout will have.

## Fix

The tech file would have to order the MIM plane between metal3 and metal4 and name mimcap as a shield in the metal4-to-metal3 overlap, or leave metal3 under mimcap out of that rule. The tech file is the kit's and the extraction is signoff's, so neither is changed here. A netlist of our own with the coupling taken out could be signed off through `extracted`, but it would have to be rebuilt after every layout change, so we keep Magic's netlist and carry the error as a tool item.

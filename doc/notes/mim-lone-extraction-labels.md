# Lone MIM capacitor fails LVS

## Symptom

The first run of `scripts/mim_coupling.py` stopped in `signoff extract`. Both lone capacitors gave "4 nets in the layout, 2 in the schematic", with port c0 lacking the top plate and port c1 lacking the bottom plate.

## Cause

`magic::gencell` places a new instance with its lower left corner at the box, not its origin. The script drew the c0 and c1 label patches around the origin and from the cell's fixed bounding box, so both patches lay off the plates and the ports were left on nets of their own.

## Fix

The labels are now placed from the instance's bounding box (`select bbox`). The c0 patch is drawn in metal4 at the centre of the top plate, and the c1 patch in metal3 on the bottom plate's margin, 0.3 to 0.7 µm inside its left edge. Both cells then matched their schematics.

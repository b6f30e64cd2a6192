# ota layout: input-pair dummies left in LVS

## Symptom

The first extraction of `layout/ota.tcl` did not match `cells/ota.spice` (`signoff extract signoff/ota.toml ota`). The layout had one nfet_01v8_lvt class more than the schematic, port vss carried an extra gate, and the tail net was split.

## Cause

The pair row shares diffusion from end to end, so its dummy fingers sit on the outermost tail strips. We had tied their gates to vss and their source and drain to tail. LVS drops a dummy only when all of its terminals except the body are on one net, so these were kept as devices of their own.

## Fix

Every dummy gate is now joined in metal 1 to its own outer strip. In the pair row that puts gate, source and drain on tail (the device is off, with Vgs = 0), and in the other rows on the rail. The next extraction matched, and `signoff run signoff/ota.toml` reports LVS as passed.

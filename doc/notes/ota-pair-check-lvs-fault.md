# ota centroid check stops the LVS fault's build

## Symptom

Once `layout/ota.tcl` checked its own centroids, `signoff run signoff/ota.toml` failed its faults check on `ota_pair_finger`: "the fault's build failed, which is no catch". The build had printed `MATCHING FAILED: ota input pair centroids differ by 12.870 um`.

## Cause

The first check told the pair halves apart by gate and drain (inn on d1 against inp on d2). The planted LVS fault moves one drain strip of XM1 from d1 to d2, so two inn fingers dropped out of XM1's set and its centroid moved. The build stopped before LVS could see the miswired drain, and signoff does not count a failed build as a catch.

## Fix

- The pair halves are told apart by their gates alone, which is what their matching is about. A miswired drain leaves both gate centroids in place, so the build goes on and LVS catches the fault again.
- The mirror halves and the current-source units share one gate net each, so their sets keep the drain in the key.
- The pair drawn AABB (`tests/faults/ota_pair_aabb.patch`) still stops the build, and it is declared in `signoff/ota.toml` as a fault with `command = "make gds"`.
- `tests/faults/ota_pair_finger.patch` was made again against the new script.

After the fix both faults pass: the AABB pair exits with 2 and prints its message, and LVS catches the finger fault.

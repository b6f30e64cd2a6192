# GDS removed under a running bench

## Symptom

`signoff run signoff/gain_code.toml` failed at both corners with "layout of ota: there is no file build/gds/ota.gds". It ran in the same tree as `make crossings` and `make mc-zero`, which were started a moment later.

## Cause

Each layout script deletes its old GDS before it draws, so that a script stopped by its matching check leaves no GDS behind. `make crossings` and `make mc-zero` both depend on `make gds`, so they rebuilt the two cells while the gain-code run was looking for them. The rebuilt files are identical, but for a few seconds there were none.

## Fix

We run at most one `make gds` at a time in a tree, and we start the benches that read `build/gds` only once it has finished. The gain-code run was started again after the rebuild and ended in SIGNOFF PASS. The model_sndr figures of the `make sndr` run that overlapped the rebuild equal those of the CI run of the same commit, so its extraction was complete.

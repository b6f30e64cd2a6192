# Whole modulator: first bit after reset decided on a tie

## Symptom

In the first cut a release of RSTB in p1 gave one count more than a release in p2 (193 against 192 at +0.5 Vref, tt_1v80_27). The counts and, in the gain windows, the clipping of both integrators depended on when the reset ended.

## Cause

While RSTB is low both integrators are shorted, so v2 sits at VCM and the comparator decides on a tie at every strobe. The bit latched at the last strobe of the reset drives both DACs in the first p2 that integrates, so the state after that p2, and every bit after it, followed the comparator's noise-free but arbitrary choice. The benches also released RSTB in the middle of p2, after the transfer of that p2 had been lost in the reset switch.

## Fix

- decode1 samples RSTB in a latch that is transparent while p1d is high and holds through the following p2. While the latched value is low, the DAC bit of both integrators (dbit) is forced low, so VREFN is selected in every reset clock and in the first p2 after release.
- The benches release RSTB 2 ns after the falling edge of CLK, as the controller drives it, so the first p2 after release integrates with the forced bit.
- mod_dc prints the first eight counted bits (first_bits, the first bit as the most significant), which must be the same at every corner for each input.

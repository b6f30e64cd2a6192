# Model: in-band noise read low below 62 Hz

## Symptom

The first model_sndr runs gave 7.9 uV of in-band noise at ff_1v62_85, where the sum of the known terms (kT/C 6.2 uV, the OTA's in-band `.noise` 4.85 uV from 1 Hz, its folded white term 4.2 uV and the ideal loop's 1.5 uV) is 9.0 uV. The SNDR read 87.0 dB against about 85.9 dB.

## Cause

The spectrum analysis left out the first eight bins (62 Hz with 2^17 clocks) as DC, and it took the noise as the mean of the remaining band bins times the number of bins. Both steps assume a flat noise floor. The first OTA's noise is mostly flicker, so its power is largest in the lowest bins, and a flat mean spread over the band reads it low.

## Fix

- The band's noise is the sum of its bins. Only the bins under DC (two bins), the signal and its harmonics are filled, each with the mean of the noise bins beside it.
- The record is windowed after taking out its window-weighted mean, so no DC is left to leak into the lowest bins.
- The model now gives 9.06 uV and 85.8 dB at ff_1v62_85 with 2^17 clocks. The noise below the record's first bin (7.8 Hz for 2^17 clocks) is still not counted, which the datasheet says.

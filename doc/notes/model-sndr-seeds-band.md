# Model: the SNDR rested on one noise draw and a moving band edge

## Symptom

model_sndr judged the sndr row on one record of 2^17 clocks with seed 1 at every corner. Over 30 seeds at ff_1v62_85 such a record spread from 85.2 to 87.5 dB, so the stretch row's miss by 0.3 dB was a property of the seed. The band's lower edge also moved with the record: 2^20 clocks read 0.3 dB lower than 2^17.

## Cause

- One record of 2^17 clocks holds only 256 bins in the band, and the first OTA's flicker noise sits in the lowest few, so the noise of one record scatters by about a decibel.
- The two bins at DC took the mean of the bins beside them, so the flicker below the first bin (7.8 Hz at 2^17 clocks, 1 Hz at 2^20) was left out, and more of it at the shorter record. The OTA's in-band noise is 3.73 uV from 15.6 Hz but 4.85 uV from 1 Hz.

## Fix

- The sndr row is judged on the mean powers of 16 records with seeds 1 to 16 (signal, noise and distortion each averaged), and model_sndr prints the worst and best seed beside it.
- The band runs from 1 Hz to 2 kHz. The bins below the third hold the window's spread of DC and are not read. The span from 1 Hz to the upper edge of the second bin takes the mean density of the next eight bins, less the OTA's flicker density there, plus that flicker integrated over the span from its `.noise` density, which ota1_noise now sweeps from 1 Hz.
- `make sndr` does the same over 2^20 clocks.

model_sndr now reads 84.51, 85.87, 83.51 and 83.36 dB at tt_1v80_27, ss_1v62_m40, ff_1v98_85 and ff_1v62_85, with the seeds spreading from 82.37 to 84.55 dB at ff_1v62_85 (`signoff sim` on commit 3580628). These include the white-noise gain of the virtual ground (see that note).

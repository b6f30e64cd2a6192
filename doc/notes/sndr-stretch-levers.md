# Stretch SNDR row missed once the model carries the virtual ground

## Symptom

With the virtual ground's white-noise gain and the band from 1 Hz in the model, the stretch row of 86 dB is missed at every corner: 83.36 dB at ff_1v62_85, the worst, against 85.7 dB before (model_sndr, mean of 16 seeds, commit 3580628). The aim for the stretch row is a mean of 87 dB at every corner.

## Cause

At ff_1v62_85 the in-band noise is 12.0 uV: kT/C of Cs1 6.2 uV, the first OTA's folded white noise 8.6 uV, its flicker from 1 Hz 4.8 uV and the ideal loop 1.5 uV. The folded term is the largest, because Cvg (820 fF) is 0.82 of Cs1 and the white noise enters with 1 + 2p + 2p^2, about 4. A larger pair buys flicker with more Cvg, and the old pricing of the levers came from a model without Cvg.

## Levers priced again

`scripts/stretch_levers.py` runs the model over 16 seeds on the block data of model_sndr at ff_1v62_85 (commit 3580628) with one change at a time:

- Cs1 and Ci1 scaled together: kT/C, p and each phase's closed-loop bandwidth follow, the last through its feedback factor.
- The pair's area scaled: its flicker power goes as one over the area, and its share of Cvg (all but 70 fF of wiring and junctions) with the area.
- A chopped first OTA: no flicker. Its own clock, injection and residual offset are not priced here.

| Case | SNDR (dB) | Noise (uV) |
|---|---|---|
| as built | 83.36 | 11.99 |
| Cs1 and Ci1 x 1.5 | 84.65 | 10.32 |
| Cs1 and Ci1 x 2 | 85.40 | 9.48 |
| pair area x 0.5 | 83.61 | 11.65 |
| first OTA chopped | 84.13 | 10.97 |
| chopped, pair area x 0.5 | 85.32 | 9.56 |
| chopped, Cs1 and Ci1 x 1.5 | 85.65 | 9.20 |
| chopped, pair x 0.5, Cs1 and Ci1 x 1.5 | 86.52 | 8.31 |
| chopped, pair x 0.25, Cs1 and Ci1 x 1.5 | 87.06 | 7.83 |
| chopped, pair x 0.5, Cs1 and Ci1 x 2 | 87.43 | 7.49 |

No single lever reaches 86 dB. A smaller pair now helps even without a chopper, because it lowers Cvg more than it raises the flicker. The aim of 87 dB needs three together: a chopper, a smaller pair and a larger Cs1. The OTA's white density and its closed-loop bandwidths are held at their built values here, so a larger Miller capacitor, which lowers the bandwidths, is a fourth lever that these figures leave out.

## Fix

The three levers together were made and drawn: a chopped first OTA, Cs1 and Ci1 twice as large and the pair at a quarter of its area. The note on the attempts at the stretch SNDR gives each attempt and the drawn figures.

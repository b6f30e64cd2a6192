# Model: the first integrator's clock did not follow the transistors

## Symptom

int1_step drives the first integrator on transistors with the model's -6 dBFS input and bit sequence across both peaks of v1, and the model predicts each clock's v1 from the one before. With a model built from the OTA's DC curve and the integrator's settling residual alone, the worst difference at tt_1v80_27 was 0.96 mV and the rms 0.39 mV, against the 1 mV row. The differences were not random. They followed the DAC level of the clock before, and the input.

| Clock | DAC level before | DAC level | Step of v1 (V) | Transistors less model (mV) |
|---|---|---|---|---|
| 2 | VREFN | VREFP | -0.126 | -0.23 |
| 3 | VREFP | VREFP | -0.126 | +0.34 |
| 5 | VREFP | VREFN | +0.374 | -0.35 |
| 11 | VREFN | VREFN | +0.373 | -0.92 |

The run was `signoff sim signoff/hibmon_cases.toml int1_step --corner tt_1v80_27` on the working tree that became commit 3b5a388, with the model as it stood before the changes below.

## Cause

Two effects sit in the integrator's switches, where no OTA bench sees them.

- As p2 ends, the top-plate switch XMT2 opens while the bottom plates still hold VREFP or VREFN, and the charge it leaves on vg follows that level. In the same run v1 moved by +1.49 mV over the p1 after a VREFN clock and by +2.05 mV after a VREFP clock.
- The drawn integrator does not transfer exactly Cs1/Ci1 = 0.5. The extracted capacitor ratio reads 0.4993 (cap_ratio), and the input switches inject a share that follows vin, so the input and the DAC level see different gains.

Moving the bit from 2 ns to 20 ns after the CLK rise in the deck changed no v1 by more than 10 uV, so the bench's bit timing played no part.

## Fix

- int1_settle and int2_settle already hold each p2 to its settled value. They now also give each whole clock: the settled output before and after it, one period apart, with the clock's input, its DAC level and the level of the clock before.
- The model fits four numbers for each integrator on top of its own DC curve and leakage: a gain for the input, a gain for the DAC level, and the charge injected after a VREFN clock and after a VREFP clock. At tt_1v80_27 the first integrator takes 0.4987 of vin and 0.4993 of vdac, and gains -0.26 mV after a VREFN clock and +0.30 mV after a VREFP one.
- The DC curve and the leakage into vg come from int1_dc and int2_dc, each integrator held in p1 with its own switches, not from the OTA with capacitors.

With these, int1_step at tt_1v80_27 reads 0.03 mV at worst on the same transistor run. The figures of every corner are in the README.

## Still open

At ff_1v62_85 the worst difference is about 0.4 mV. What is left follows the input (about 0.05 % of vin), which a gain fitted over inputs of ±0.8 V does not carry to the ±0.25 V of the record.

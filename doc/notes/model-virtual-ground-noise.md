# Model: the OTA's white noise entered one to one

## Symptom

model_sndr gave 85.7 dB at ff_1v62_85 (CI run of commit 6fcee33) with the first OTA's folded white noise at 4.2 uV. That figure treats the OTA's input noise as if it sat in series with the input, while the virtual ground also carries the pair's input capacitance and the wiring.

## Cause

Per clock the charge into Ci1 is

    Cs1 (vin - vdac) + (Cs1 + Cvg) vn(end of p2) - Cvg vn(end of p1)

where vn is the OTA's input noise at the end of each phase and Cvg is the capacitance on vg other than Ci1 and Cs1. Flicker noise is the same at both ends and enters one to one. White noise is sampled afresh at each end, so it enters with a power gain of (1 + p)^2 + p^2 = 1 + 2p + 2p^2 for p = Cvg/Cs1, each sample over its own phase's closed-loop bandwidth. The old model took the p2 sample alone with p = 0.

## Fix

- int1_cvg measures Cvg on the extracted first integrator held in p1, with vg and out driven together at 1 MHz so that Ci1 carries no current. It reads 825 fF at tt_1v80_27 (p = 0.83) and 820 fF at ff_1v62_85 (model_sndr, commit 3580628). The vg-to-out coupling of the MIM array (about 100 fF in the extraction) lies across Ci1 and is not part of Cvg.
- ota1_noise measures the closed-loop bandwidth in both phases on two copies of the integrator with its own switches: 7.47 MHz in p1 and 5.42 MHz in p2 at tt_1v80_27 (block simulations on the tree of commit 3b5a388).
- The model draws the flicker part (the .noise density above its white level) once for both phase ends, and the white part for each end apart, and enters them through the charge equation above. A known-answer test checks the gain of 1 + 2p + 2p^2 for unit white noise.
- Cvg also enters the DC charge balance, where it cancels in a settled clock. It is not added to the settling, which the integrator's own transient bench already carries.

At ff_1v62_85 the folded white term is now 8.6 uV and the SNDR 83.4 dB (mean of 16 seeds, model_sndr on commit 3580628). The row of 80 dB holds at every corner. The stretch row of 86 dB does not, and the note on the stretch levers prices the ways back.

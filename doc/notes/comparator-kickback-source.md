# comparator_decide: kickback into the second integrator

## Symptom

The first kickback section of comparator_decide read the real second integrator (ibias, sc_int2 and ota2 held in p1, its DC point set through a 1e9 H inductor) with a second comparator. At the 0.05 ns time step that the comparator needs, the run had used 22 minutes of CPU time at ff_1v98_85 without finishing, against about one minute for the bench without it.

## Cause

The bench keeps a 0.05 ns maximum step over 13.7 us for the latch decisions, and the added integrator, bias and inductor loop made every one of those steps several times more expensive.

## Fix

The second comparator now reads a source like the integrator's output: 2.2 kohm, the estimated 1/gm6 of ota2, and 500 fF of MIM for Ci2, 50 mV above VCM and with its own reference. The run takes about a minute again, and the kickback reads 5.6 to 12.0 mV over the five corners (`signoff run signoff/hibmon_cases.toml` inside `.ci/run`, commit 633092f). The figure is for the model, which will carry it as a term.

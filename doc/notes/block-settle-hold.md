# Block simulations: the second integrator's residual read low with a short hold

## Symptom

The settling tables of the model take each step's ideal value from the same p2 held long past its normal end. In a trial run of the bench with a hold of 0.5 us (not kept), the second integrator's residual at ss_1v62_m40 read about a fifth lower for the largest step than the -1869 ppm that the 2 us hold gives (block data of model_sndr in the CI run of 6fcee33).

## Cause

At ss_1v62_m40 ota2 is still moving 0.5 us into the hold, so the value taken as settled was itself short of the final value, and part of the residual was counted as step.

## Fix

`benches/model/int1_settle.sp` and `int2_settle.sp` hold every p2 for 2 us and take the settled value back to the normal end of p2 along the drift of the hold's second half. The longer hold costs about 10 % more run time. At ss_1v62_m40 the second integrator's tail still drifts slightly after 2 us, which leaves an estimated bias of about 10 ppm on 1000 ppm.

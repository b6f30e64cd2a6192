# Reset switch leaking into the virtual ground

## Symptom

In p1 the first integrator holds its charge on Ci1 for about 480 ns, with vg at VCM and the output anywhere in its swing. With the output near VDD, the reset switch across Ci1 drew current out of that charge. With vg held at VCM and p1 levels on every gate, the extracted sc_int1 of commit 3b5a388 drew the following at ff_1v62_85 (a dc sweep of that circuit alone in plain ngspice):

| Output | Into vg |
|---|---|
| VCM + 0.50 V | 65 pA |
| VCM + 0.58 V | 0.75 nA |
| VCM + 0.62 V | 2.37 nA |
| VCM + 0.68 V | 11.8 nA |

sc_int2 had the same switch and drew the same. The charge lost depends on the output alone and is not noise-shaped, so it shows as distortion at the peaks of a large input, where no DC count sees it.

## Cause

The reset was a transmission gate from vg to out: a 0.42/0.15 nfet_01v8_lvt (XMRn, gate rst) and a 0.84/0.35 pfet_01v8_lvt (XMRp, gate rstb). Outside reset rstb is at VDD. With the output at VCM + 0.68 V the source of XMRp is only 0.13 V below its gate, and at ff and 85 C the LVT device conducts in weak inversion from there, about a decade more for every 80 mV toward VDD.

A standard-Vt PMOS would stop the leak, but it barely conducts at VCM at ss_1v62_m40, so the reset would rest on the 0.42 um NMOS, which is too narrow to empty Ci in the controller's two reset clocks (see below).

## Fix

Both integrators now reset through an LVT NMOS alone. XMRp is gone from both schematics and from the layout of sc_int1. sc_int1 no longer uses rstb, so the port was removed from the cell, its layout, `top/integrator1.spice` and every bench that places sc_int1 directly.

| Cell | Reset switch (gate rst) | Left on Ci at ss_1v62_m40 with a 0.42 um switch |
|---|---|---|
| sc_int1 | nfet_01v8_lvt, 2/0.15 | 679 mV clipped high, 44 mV clipped low |
| sc_int2 | nfet_01v8_lvt, 1/0.15 | 68 mV |

The right-hand column is reset_leak on the working tree with only that one width changed. Clipped high, out sits near VDD and the narrow NMOS has little gate drive left. The wider switches leak more when off, because at VCM - 0.68 V the source is only 0.13 V above the grounded gate, but they stay well within the row.

We also tried a T reset in sc_int1, two 4 um NMOS in series with a 0.42 um NMOS that clamps their middle node to VCM outside reset. A dc sweep of the leakage circuit alone in plain ngspice at ff_1v62_85 (schematic) gave 6.1 pA, against 21.4 pA for the single 2 um switch in the same sweep. We kept the single switch, because the T needs three devices and rstb in sc_int1, and its 4 um device on vg would inject more channel charge into vg at release.

## Rows

`benches/reset_leak.sp` holds both integrators and feeds two rows of `signoff/hibmon_cases.toml`.

| Row | Limit | What is measured |
|---|---|---|
| reset_leak | 50 pA | current into vg held at VCM, p1 levels from the real decode1 (sc_int2 from its own decode), output swept from VCM - 0.68 V to VCM + 0.68 V in 40 mV steps, worse integrator |
| reset_left | 1 mV | v(out) - v(vg) at RSTB's rise, after eight clocks of forced transfers into the rail and two reset clocks, RSTB falling and rising 2 ns after a CLK fall, worst of both integrators and both polarities |

Sixteen clocks of drive moved neither reset_left figure by more than 2 uV at ss_1v62_m40. At tt_1v80_27 and ss_1v62_m40 the reset_leak figure is ngspice's gmin (1e-12 S) across the junctions on vg times VCM, not a device current.

## Results

Each figure is from `signoff sim signoff/hibmon_cases.toml reset_leak` with sc_int1 extracted. Before is the bench run on the cells and layout of commit 3b5a388, after is commit d371691.

| Corner | reset_leak before, int1 / int2 (pA) | after (pA) | reset_left before, int1 / int2 (mV) | after (mV) |
|---|---|---|---|---|
| tt_1v80_27 | 0.91 / 0.90 | 1.81 / 1.81 | 0.238 / 0.117 | 0.236 / 0.086 |
| ss_1v62_m40 | 0.81 / 0.81 | 1.62 / 1.62 | 0.227 / 0.024 | 0.239 / 0.007 |
| ff_1v98_85 | 82.1 / 83.4 | 5.81 / 3.95 | 0.174 / 0.247 | 0.196 / 0.215 |
| ff_1v62_85 | 11818 / 11819 | 21.4 / 7.13 | 0.202 / 0.229 | 0.238 / 0.099 |
| fs_1v98_85 | 411 / 412 | 5.62 / 3.91 | 0.175 / 0.335 | 0.215 / 0.080 |

The reset_left figures of about 0.2 mV are not charge from the last forced transfer. In a run of the same bench at ss_1v62_m40 on commit d371691 with the waveforms written out, Ci1 and Ci2 held at most 1.2 uV from 200 ns to 1.5 ns before RSTB's rise. CLK falls 2 ns before RSTB starts to rise, and the reading falls inside the disturbance of the p1 edge on the still-closed switch, which was about as large with the old switch.

The planted fault `tests/faults/reset_lvt_pmos.patch` puts the 0.84/0.35 pfet_01v8_lvt back across Ci1, in the schematic and in the layout. With it, reset_leak reads 11817 pA at ff_1v62_85 (`signoff sim` on a patched copy of commit d371691), and the fault check of `signoff run signoff/hibmon_cases.toml --only faults` on that commit fails the row at three of the five corners. The clean run of the same check met every row of `signoff/hibmon_cases.toml`, model_step included (0.43 mV at worst, at ff_1v62_85).

The other benches that hold the changed cells were run at every corner of their configuration on commit d371691: decode_step, reset_release, switch_settle, input_track, clock_gap, int2_settle and int2_loop in `signoff/hibmon_cases.toml`, and int1_loop and int2_loop in `signoff/hibmon.toml`. Every row was met. Against the CI run of 6fcee33 the largest moves were switch_residual at fs_1v98_85 (2.7 to 4.7 ppm), int2_residual at ff_1v62_85 (0.062 to 0.043 %) and decode_step, which fell by 0.03 to 0.05 % at every corner.

## With the larger Ci1

Ci1 is now 4 pF, so the same leak moves v1 half as far, and the planted fault now reads 1.25 mV at ff_1v62_85 on model_step (CI run of commit 729214f) against 2.36 mV before. It still fails the 1 mV row there, and reset_leak still reads 11.8 nA. The margin of the model_step check is now thin, and reset_leak is the fault's firm catch.

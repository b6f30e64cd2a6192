# First integrator p2 transfer slews the wrong way

## Symptom

With the OTA of 16 tail and 10 sink units (10/4 um on ibn = 2 uA), a 6 pF Miller capacitor and XM6 at 225/1.5 um, switch_settle missed its 200 ppm spread by far. The rising steps left a nearly constant fraction, which only scales the coefficient, but the falling steps, where the bottom plates step up to VREFP, left a residual that grew with the step.

| Step (mV), tt_1v80_27 | Fraction (ppm) | Step (mV), ss_1v62_m40 | Fraction (ppm) |
|---|---|---|---|
| -52.1 | 368 | -51.5 | 274 |
| 47.8 | 301 | 48.5 | 111 |
| -152.0 | 1161 | -151.4 | 1435 |
| 147.8 | 317 | 148.4 | 106 |
| -301.9 | 3690 | -301.3 | 124329 |
| 297.7 | 325 | 298.3 | -31 |
| -451.8 | 7455 | -451.2 | 241570 |
| 447.6 | 328 | 454.3 | 42 |
| spread | 7154 | spread | 241600 |

The waveform of the largest falling step (-451 mV) at ss_1v62_m40 shows the sequence. The top plate is kicked to VCM + 0.79 V. For the first 120 ns the output rises by 0.21 V while d2 climbs from 0.93 to 1.53 V, and vg sits up to 0.25 V above VCM, so XMT2 stays nearly off and the top plate waits near 1.53 V for 200 ns. The output then falls at about 2.4 V/us with M6 off. When d2 finally leaves the rail it drags the output through Cc to 0.22 V below its final value, and the linear recovery that follows (time constant about 70 ns) is not finished when p2 ends.

## Cause

The tail current (32 uA) was larger than the sink (20 uA). While the pair is fully steered, the mirror pushes the whole tail current through Cc into the output, and the output can only fall if the sink takes that current and the load's as well, that is I7 > I5 (1 + CL/Cc). With I7 < I5 the output moved up until d2 reached the rail, and only the sink current was left to slew it down into Cc and the load.

A second, smaller residual came from the bias line. Every output and tail swing couples into ibn through the gate overlap of the units, and a 2 uA diode restores a line loaded by 27 long units only slowly. With the new sizes below but 10/4 um units, switch_settle left 716 to 880 ppm of every step at tt_1v80_27, against -48 to 30 ppm with 5/2 um units.

## Fix

The sink now carries twice the tail current, and the Miller capacitor is halved so the first stage slews at the same rate with less current. The units are 5/2 um, which cuts the gate load on ibn to a quarter. M6 keeps the current density of the old second stage, at a shorter length to hold its output pole above the loop crossover.

| Device | Before | After |
|---|---|---|
| XMB, tail and sink units | 10/4 um | 5/2 um |
| Tail units (XMT) | 16 | 12 |
| Sink units (XM7) | 10 | 24 |
| XM3, XM4 | 100/0.85 um, 10 fingers | 90/1 um, 8 fingers |
| XM6 | 225/1.5 um, 15 fingers | 360/1 um, 24 fingers |
| XRZ | l = 4.4 um | l = 2.5 um |
| XCC | 6 pF (54.8 um square) | 3 pF (38.8 um square) |

The balance condition (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5 gives 4 on both sides. The OTA draws 74 uA at tt_1v80_27 from its unit counts (2 uA in XMB, 24 uA of tail, 48 uA of sink), 20 uA more than before. The operating point of switch_settle, which holds everything but the comparator, draws 106.8 uA from vdd at tt_1v80_27 against 84.8 uA before.

A smaller nulling resistor (l = 0.6 um) gave a pole_ratio of only 3.3 at ss_1v62_m40 in int1_loop. At l = 2.5 um the zero adds phase lead, and the worst figures are 77.3 degrees (ff_1v62_85) and 4.91 (fs_1v98_85).

On the largest falling step at ss_1v62_m40, vg now rises only 63 mV above VCM, d2 moves 38 mV, and the output falls from the start. The top plate is drained through XMT2 in about 160 ns, and the output is within 0.1 mV of its final value at 400 ns.

## Results

switch_settle on the schematics, fractions in ppm in the order of the step table:

| Corner | Fractions | Spread |
|---|---|---|
| tt_1v80_27 | -48, -44, 30, -7, 11, 1, 21, 25 | 78 |
| tt_1v80_27, reltol = 1e-4 | -13, -46, 25, -7, 19, 9, 21, 7 | 71 |
| ss_1v62_m40, reltol = 1e-4 | 43, -14, 53, 15, 68, 26, 97, 36 | 111 |
| ss_1v62_m40 | -1504, -10, 53, 27, -26, 25, -56, 65 | 1568 |
| ff_1v98_85 | 252, -253, 89, -81, 47, -39, 33, -25 | 504 |
| ff_1v62_85 | 244, -249, 86, -78, 45, -36, 33, -22 | 493 |
| fs_1v98_85 | 244, -265, 87, -80, 45, -1, -5, -25 | 510 |

## Bench

Three effects of the bench itself were found on the way and are now taken out of switch_settle:

- At ss_1v62_m40 the default reltol of 1e-3 left charge errors of up to about 100 uV on the integrating node while XMT2 conducts weakly (1568 ppm against 111 ppm with reltol = 1e-4). The bench sets its own reltol = 1e-4.
- At 85 C the junctions of the switch diffusions on the top plate and vg leak about 13 pA, so the output drifts by about 13 uV over the 2 us hold whatever the step (about 500 ppm on the 50 mV steps). The settled value is now the end of the held p2 taken back to the normal end of p2 along the drift of the last microsecond. In the modulator the leak is a constant charge per clock, about 13 uV of offset referred to the input.
- The drawn sc_int1 couples vin into the integrating node by about 80 aF, and vin used to change during the held p2 (706 ppm at tt_1v80_27 with the drawn cells). vin now changes 20 ns into p1.

Widening XMT2 adds diffusion and leakage, so sc_int1 keeps its 6 um switches:

| XMT1, XMT2 (um) | ss_1v62_m40, reltol = 1e-4 (ppm) | ff_1v98_85, before the drift correction (ppm) |
|---|---|---|
| 6, 6 | 111 | 504 |
| 6, 12 | 97 | 754 |
| 12, 12 | 93 | 881 |

With these changes, switch_settle on the drawn ota and sc_int1 (extracted, capacitance only) on the netlists of commit 3f28a71, run with `signoff sim signoff/hibmon_cases.toml switch_settle`:

| Corner | Spread (ppm) | Largest fraction (ppm) |
|---|---|---|
| tt_1v80_27 | 14 | 33 |
| ss_1v62_m40 | 136 | 194 |
| ff_1v98_85 | 4.7 | 11 |
| ff_1v62_85 | 7.1 | 15 |
| fs_1v98_85 | 2.3 | 8.4 |

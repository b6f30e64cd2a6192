# mod_dc: forced time points ran slower than trtol = 1

This note records one failed attempt on the run time of a whole-modulator transient, the cpu_time row of the pending list (see the note on the analysis time of mod_dc). Breakpoints around each strobe, with the default trtol, cost more time than the trtol = 1 they were meant to replace.

A whole-modulator run needs trtol = 1, because with the default trtol the StrongARM latch is stepped over during its decision and resolves the wrong way (see the note on wrong bits in the whole-modulator run). That costs about twice the analysis time everywhere in the run, while the latch only needs fine steps for a few nanoseconds after each strobe. We tried to force time points through each decision window instead.

## Trial

A PWL source outside the circuit (a 1 mV step into 1 kohm) with breakpoints every 0.1 ns from 2 ns to 30 ns after each rising CLK edge, repeated with `r=0`, and the default trtol. ngspice places a time point at every breakpoint and restarts its step after each one. The window has to cover the strobe p1 at every corner, which rises 6 to 13 ns after CLK because it waits for the non-overlap gap.

| Run | Corner | Analysis time (s) | Ones at +0.5 Vref |
| --- | --- | --- | --- |
| mod_dc, trtol = 1 (first cut) | tt_1v80_27 | 235 | 192 |
| mod_dc, marks every 0.1 ns, default trtol | tt_1v80_27 | 549 | 193 |
| mod_dc, marks every 0.1 ns, default trtol | ss_1v62_m40 | 582 | 193 |

The marked runs gave 193 ones at both corners, but each run took more than twice as long, because every breakpoint restarts the step at a small fraction of the spacing. A trtol = 1 run of exactly that netlist was not made, so the check that the marks decide correctly rests on comparator_decide below.

comparator_decide was run with the same marks around its strobes, a 10 ns maximum step and the default trtol:

| Mark spacing | ss_1v62_m40 wrong decisions | ff_1v98_85 wrong decisions |
| --- | --- | --- |
| 0.1 ns | 0 | 0 |
| 0.2 ns | 0 | 3 |
| 0.5 ns | 1 | 0 |

The spacing that decides correctly at every corner is 0.1 ns, which is the slow case above. A coarser spacing fails in a way that does not fall with the spacing.

## Result

The configurations keep trtol = 1. The analysis time of one mod_dc run stays above the 2-minute aim, and the CPU item stays on the pending list. The runs above were made with `signoff sim` on private copies of mod_dc and comparator_decide while the OTA was being resized, on a working tree just before commit 3204943. The first cut's figure is from its README.

# mod_dc: analysis time of a whole-modulator run

One mod_dc run is a transient of 260 clocks of the whole modulator on transistors, with ota and sc_int1 from their extraction. It takes 420 to 500 s of analysis time on this machine, and CI holds 16 such runs (mod_dc at three inputs and testmode_zero, at four corners). To fit CI on two cores, a run should take at most 300 s at its slowest corner, with 240 s the aim at tt_1v80_27. We profiled the run and tried the simulator's levers one at a time, then together. Each lever was judged on all 256 counted bits of mod_dc against the unchanged run at the four corners and three inputs, and on comparator_decide's figures at its five corners.

No lever that saves time kept every bit. The bits move under every change of the numerical path, because the integrators carry a small numerical charge error forward from clock to clock (see below). We kept KLU with trtol = 2, which kept the first eight bits everywhere and every count within one, and the aim is still missed.

## Profile

mod_dc at tt_1v80_27, +0.5 Vref, unchanged tree:

| Figure | Value |
| --- | --- |
| Analysis time | 457.3 s |
| Accepted time points | 98,434 (379 a clock) |
| Rejected time points | 40,809 (157 a clock) |
| Transient iterations | 549,424 (3.9 for each attempted point) |
| Circuit equations | 2061 |
| Device load, factor, solve, truncation | 321.9, 70.7, 31.7, 11.7 s |

A run with itl4 = 20 took exactly the same time points, so no point was cut for want of convergence and the rejections are truncation-error rejections. Device evaluation takes 70 % of the time.

The time points are counted below against the phase after each rising CLK edge, from a repeat of the run with p1, p2, p1d and p2d saved as well, which took exactly the same time points. At this corner p2 falls 0.4 ns after CLK rises, p2d falls at 2.9 ns, p1 rises at 8.2 ns, p1d at 10.2 ns, p1 falls at 488.7 ns, p2 rises at 496.5 ns and p2d at 498.5 ns.

| Window after the CLK rise | ns | Points a clock | Share | Mean step (ns) |
| --- | --- | --- | --- | --- |
| CLK rise, p2 and p2d fall | 0 to 4 | 69 | 18 % | 0.058 |
| non-overlap gap before p1 | 4 to 8 | 17 | 4 % | 0.24 |
| strobe and latch decision | 8 to 11.2 | 65 | 17 % | 0.049 |
| p1d rise and first settling | 11.2 to 30 | 23 | 6 % | 0.83 |
| rest of p1 | 30 to 488 | 16 | 4 % | 28 |
| CLK fall, p1 and p1d fall, gap, p2 rise | 488 to 496.4 | 97 | 26 % | 0.087 |
| p2 and p2d rise, charge transfer | 496.4 to 548.5 | 74 | 20 % | 0.70 |
| rest of p2 | 548.5 to 977 | 17 | 5 % | 25 |

The quiet parts of both phases hold 9 % of the points, so the 50 ns step cap of `tran 50n` costs little. The decision window holds 17 %, and the switching edges of the clock generator, decode1 and the switches hold most of the rest. trtol = 1 shrinks the step at all of these edges, not only in the latch, and trtol = 3 alone takes 44 % fewer points (see below).

## Devices

ngspice instantiates one BSIM4 device for each MOSFET and one capacitor for each MIM unit:

| Cell | View | MOSFETs | MIM units | Poly resistors | Other capacitors | MOSFETs with parallel units merged |
| --- | --- | --- | --- | --- | --- | --- |
| sc_int1 | extracted | 20 | 32 | 0 | 163 | 20 |
| ota | extracted | 97 | 1 | 1 | 35 | 18 |
| decode1 | schematic | 96 | 0 | 0 | 50 | 96 |
| clockgen | schematic | 58 | 0 | 0 | 30 | 58 |
| comparator | schematic | 27 | 0 | 0 | 16 | 27 |
| sc_int2 | schematic | 28 | 3 | 0 | 24 | 28 |
| ota2 | schematic | 30 | 1 | 1 | 8 | 8 |
| ibias | schematic | 23 | 0 | 4 | 14 | 15 |
| Total | | 379 | 37 | 6 | 340 | 270 |

In the extracted ota the pair is 4 + 4 units, the mirror 8 + 8, the tail 12, the second stage 24 and the sink 24, and 11 dummies with their terminals tied. ota2 has 8 tail and 16 sink units, and ibias has the 8 units of its beta multiplier and a pair of 2. Taking each group of identical parallel units as one device would leave 270 of the 379 MOSFETs. The cells keep their units, because the drawn OTA's units come from its extraction and must stay matched.

A measurement copy under `build/` with each group of ota, ota2 and ibias replaced by one instance with m = N took 336.7 s at tt_1v80_27 and +0.5 Vref, against 457.3 s, and kept all 256 bits at that input. It has 1516 circuit equations against 2061, and its device load fell from 321.9 to 236.5 s. With KLU as well it took 284.1 s and again kept the bits at that input. Neither copy was run at the other corners.

## Levers, one at a time

Each trial is mod_dc at tt_1v80_27 and +0.5 Vref with one setting changed from the unchanged run (trtol = 1, Sparse, trapezoidal, 50 ns step cap). The last column counts the counted bits that differ from the unchanged run, and gives the first of them (the first counted bit is 0). Every trial that finished still counted 192 ones.

| Lever | Setting | Analysis time (s) | Accepted points | Rejected points | Bits that differ |
| --- | --- | --- | --- | --- | --- |
| none | | 457.3 | 98,434 | 40,809 | |
| nodes saved | 4 more vectors, raw points written | 448.6 | 98,434 | 40,809 | 0 |
| iteration limit | itl4 = 20 | 452.8 | 98,434 | 40,809 | 0 |
| step cap | 20 ns | 499.9 | 104,209 | 40,768 | 10, from 234 |
| step cap | 100 ns | 454.1 | 96,899 | 40,719 | 10, from 234 |
| step cap | 200 ns | 481.6 | 96,292 | 40,678 | 40, from 121 |
| solver | KLU | 391.5 | 98,414 | 40,829 | 0 |
| method | gear | 584.1 | 135,739 | 57,786 | 28, from 118 |
| maxord | 1 | more than 1800, stopped | | | |
| trtol | 2 | 375.9 | 72,023 | 29,769 | 30, from 121 |
| trtol | 3 | 298.9 | 55,075 | 22,253 | 50, from 58 |
| reltol | 2e-3 | 385.5 | 71,967 | 29,779 | 32, from 121 |
| abstol | 1e-10 | 480.1 | 98,425 | 40,768 | 0 |
| vntol | 1e-5 | 467.9 | 98,428 | 40,646 | 0 |
| chgtol | 1e-13 | 204.5 | 36,350 | 11,488 | 64, from 20 |
| gmin | 1e-10 | 483.4 | 98,647 | 41,104 | 40, from 58 |
| bypass | 1 | 379.9 | 98,551 | 40,915 | 70, from 29 |
| decision window, below | trtol = 7 | 273.9 | 57,233 | 18,777 | 64, from 58 |

The nodes saved and the iteration limit change nothing, and abstol and vntol at these values hardly bind and save no time. A repeat of the unchanged run took 472.1 s against 457.3 s with the same points, so differences of that size are the spread between runs on the shared machine. Of the levers that save time, only KLU kept the bits at this input.

comparator_decide shows what the latch needs. With its 0.05 ns step cap replaced by 10 ns (a private copy), it gave:

| Options | ss_1v62_m40 | ff_1v98_85 | ff_1v62_85 |
| --- | --- | --- | --- |
| trtol = 1 | 0 wrong, 1.521 ns | 0 wrong, 0.912 ns | |
| trtol = 2 | 0 wrong, 1.528 ns | 0 wrong, 0.891 ns | 0 wrong, 1.231 ns |
| trtol = 3 | 0 wrong | 2 wrong | 4 wrong |
| trtol = 7 | 4 wrong | 4 wrong | |
| trtol = 1, chgtol = 1e-13 | 4 wrong | 5 wrong | |

Of the values tried, trtol = 2 is the loosest at which the latch decides correctly without a fine step, and chgtol = 1e-13 saves its time by stepping over the latch.

## KLU at every corner and input

KLU was set with `.options klu` in `benches/modulator.inc` and `benches/testmode.inc` of the working tree, and not in `[spice]`, because KLU breaks `.noise` in the other benches.

| Corner | Input (Vref) | Sparse (s) | KLU (s) | Ones | Bits that differ |
| --- | --- | --- | --- | --- | --- |
| tt_1v80_27 | +0.5 | 457.3 | 395.9 | 192 | 0 |
| tt_1v80_27 | 0 | 469.9 | 386.3 | 129 | 4, from 247 |
| tt_1v80_27 | -0.5 | 466.9 | 397.8 | 65 | 0 |
| ss_1v62_m40 | +0.5 | 456.8 | 395.5 | 192 | 0 |
| ss_1v62_m40 | 0 | 455.3 | 415.8 | 129 | 0 |
| ss_1v62_m40 | -0.5 | 450.3 | 408.3 | 65 | 0 |
| ff_1v98_85 | +0.5 | 424.5 | 394.1 | 192 | 0 |
| ff_1v98_85 | 0 | 430.2 | 378.9 | 129 | 0 |
| ff_1v98_85 | -0.5 | 420.6 | 364.3 | 65 | 0 |
| ff_1v62_85 | +0.5 | 440.7 | 379.4 | 192 | 0 |
| ff_1v62_85 | 0 | 430.1 | 372.6 | 129 | 4, from 127 |
| ff_1v62_85 | -0.5 | 419.3 | 378.3 | 65 | 0 |

KLU saves 7 to 18 % and keeps every count and the first eight bits, but two runs of the twelve moved four bits, so it was not kept. testmode_zero at tt_1v80_27 took 448.5 s with KLU against 505.3 s, with WORD and the latch count at 128 in both.

## Why the bits move

We repeated the unchanged run and the KLU run at tt_1v80_27 and 0 Vref with v2 and VCM saved, which left both runs' time points and bits as before. Every decision of both runs lies on the side of one trip point (v2 at VCM + 6.9 mV) that its bit says, so no decision is wrong in either. The two runs agree within 3 uV for 20 clocks, and then v2 at the strobe drifts apart almost linearly:

| Counted clock | 10 | 20 | 50 | 100 | 150 | 200 | 246 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| v2 of the KLU run less the unchanged run (uV) | 0.0 | 0.3 | 4.1 | 518 | 1393 | 2351 | 3306 |

A linear drift of v2 is a fixed difference of charge in the first integrator, which the second integrator ramps. Both integrators are lossless, so an error of some tens of microvolts in v1 left by one step sequence is never forgotten, and the loop corrects it only by a changed bit. At clock 247 v2 stood 4.9 mV above VCM in the unchanged run and 8.2 mV in the KLU run, on either side of the trip point, and four bits then differ before the patterns meet again. Any lever that changes the step sequence or the roundoff leaves such an error, so the identity of all 256 bits holds only for the unchanged numerical path.

A run with reltol = 1e-4 (trtol = 1, Sparse) at tt_1v80_27 and 0 Vref took 921.4 s and counted 128 ones, and its bits differ from those of the unchanged run from bit 129 on (33 bits). The later bits of the unchanged run therefore depend on its own numerical error as much as those of any trial.

## Decision window

The latch only needs a fine step for a few hundred picoseconds after p1 rises, while trtol = 1 shrinks the step at every edge. We tried to give the latch its step with the default trtol elsewhere. A behavioural node outside the circuit rings only in a window that opens when p2d falls, before the strobe, and closes when the latch outputs have split by half the supply. Its capacitor's truncation error then holds the step near 45 ps through the decision. Its frequency sweeps up with a 1 ns lag. Earlier versions rang at full frequency from the moment the window opened, at p1 or at the fall of fb2b in clockgen, and the simulator crossed the opening in one step of about 0.5 ns, sampled the ring at two points a period and never saw its truncation error. Breakpoints were not used, because each one restarts the step at a tenth of the spacing (see the note on forced time points). An XSPICE d_osc driving a dac_bridge, tried on a small deck, forces its points through such breakpoints too.

With KLU as well, this gave 227 s at tt_1v80_27 and +0.5 Vref, which meets the aim:

| Corner | Input (Vref) | Analysis time (s) | Ones | Bits that differ, first |
| --- | --- | --- | --- | --- |
| tt_1v80_27 | +0.5 | 227.4 | 192 | 88, 58 |
| tt_1v80_27 | 0 | 221.5 | 128 | 25, 39 |
| tt_1v80_27 | -0.5 | 216.1 | 65 | 54, 81 |
| ss_1v62_m40 | +0.5 | 166.9 | 192 | 60, 42 |
| ss_1v62_m40 | 0 | 208.1 | 129 | 66, 133 |
| ss_1v62_m40 | -0.5 | 170.5 | 65 | 80, 1 |
| ff_1v98_85 | +0.5 | 189.2 | 192 | 44, 110 |
| ff_1v98_85 | 0 | 198.4 | 127 | 122, 23 |
| ff_1v98_85 | -0.5 | 198.9 | 65 | 70, 77 |
| ff_1v62_85 | +0.5 | 169.0 | 191 | 89, 2 |
| ff_1v62_85 | 0 | 164.2 | 130 | 133, 2 |
| ff_1v62_85 | -0.5 | 154.3 | 65 | 88, 8 |

The window is not robust. A 20-clock run at ff_1v62_85 showed steps of up to 1.5 ns before the window, so the lag was passed in one step, the ring was sampled at a few points a period and the steps through the decision stayed near 0.5 ns. The ff_1v62_85 runs have fewer points than the others, and their counts and first bits change. The ss_1v62_m40 runs at ±0.5 Vref have fewer points too, and their bits change from bit 42 at +0.5 Vref and from bit 1 at -0.5 Vref. At ff_1v98_85 and 0 Vref, repeated with v2 saved, all 256 decisions lie on the side of one trip point (VCM + 9.2 mV) that their bits say. There v2 already differed from the unchanged run by 1.2 mV at clock 5, so the count of 127 comes from the integrators' larger numerical error at trtol = 7 and not from the latch. testmode_zero with the window took 587.7 s against 505.3 s (147,829 accepted points), so the window also misbehaves with the co-simulated controller. The window stays out of the benches.

## Result

KLU with trtol = 2 is set in mod_dc's deck (`benches/modulator.inc`), and at first KLU alone in testmode_zero's (`benches/testmode.inc`), where ngspice lowers trtol to 1 for the XSPICE devices unless `xtrtol` is set (see below). `[spice]` keeps trtol = 1 for every other bench, and comparator_decide is unchanged: no wrong decision, and delays of 1.123, 1.525, 0.913, 1.262 and 1.149 ns at tt_1v80_27, ss_1v62_m40, ff_1v98_85, ff_1v62_85 and fs_1v98_85.

- Identical bits hold for no change of the numerical path, a tighter reltol included (see why the bits move), so the levers were judged on the counts, the first eight bits and the latch's decisions. KLU alone kept every count and the first eight bits at all twelve runs of the table above.
- trtol = 2 keeps the latch's decisions right with the decision's own time step: comparator_decide with KLU, trtol = 2 and a 50 ns step cap in place of its 0.05 ns made no wrong decision at the five corners, with 1 mV delays of 1.097, 1.528, 0.891, 1.231 and 1.133 ns.
- On the design after the reset switch was replaced (the tree of commit d9333dd), the twelve mod_dc runs compare as below, six at a time with the model's block simulations beside them. The first eight bits agree everywhere, and three counts move by one, each between two values that meet the row.

| Corner | Input (Vref) | KLU (s) | Ones | KLU, trtol = 2 (s) | Ones |
| --- | --- | --- | --- | --- | --- |
| tt_1v80_27 | +0.5 | 441.8 | 192 | 371.4 | 192 |
| tt_1v80_27 | 0 | 431.3 | 128 | 371.9 | 128 |
| tt_1v80_27 | -0.5 | 423.6 | 65 | 364.8 | 65 |
| ss_1v62_m40 | +0.5 | 423.6 | 192 | 368.1 | 192 |
| ss_1v62_m40 | 0 | 424.5 | 129 | 363.1 | 128 |
| ss_1v62_m40 | -0.5 | 421.2 | 65 | 369.0 | 65 |
| ff_1v98_85 | +0.5 | 432.9 | 192 | 363.9 | 192 |
| ff_1v98_85 | 0 | 446.0 | 129 | 358.9 | 129 |
| ff_1v98_85 | -0.5 | 446.1 | 65 | 353.8 | 65 |
| ff_1v62_85 | +0.5 | 439.1 | 192 | 350.2 | 193 |
| ff_1v62_85 | 0 | 429.7 | 128 | 352.5 | 129 |
| ff_1v62_85 | -0.5 | 434.7 | 65 | 348.9 | 65 |

- The aim of 240 s and the ceiling of 300 s were still missed: with both levers a run took 349 to 372 s on the loaded machine.

## Parallel units as one device

The merged copy above kept its bits, and the units need not change in the cells to get it. Units whose terminals, model and every parameter are the same are exactly in parallel, so `hibmon/units.py` writes a copy of the netlist that signoff gives the bench, with each such group as one instance with m = N, and the transistor deck simulates that copy. The cells, their layout and their extraction stay as drawn. Of the 377 MOSFETs, 275 instances remain: the extracted ota falls from 97 to 25, ota2 from 30 to 8 and ibias from 23 to 15. Units with their drain and source swapped are left apart. With mismatch on (`make mc-zero`) every unit draws its own threshold, so the copy then keeps every unit.

testmode_zero now runs its deck through `hibmon.testmode --run`, a command bench, so that it simulates the same copy. ngspice lowers trtol to 1 in a deck with XSPICE devices unless `xtrtol` is set, and its deck now sets `xtrtol = 2` with `.options trtol=2`, as mod_dc has.

The model's block simulations of mod_dc at three inputs and of model_sndr were the same four times at each corner. They now run once for each corner in a folder beside the bench folders of the signoff run, named by a hash of each deck with its corner's header and netlist, and the other benches wait for them and copy the decks, logs and tables. The record of each bench lists which simulations it ran and which it copied (`blocks/shared.txt`).

On the tree with these changes, five runs at a time (`signoff sim`, one run folder each):

| Corner | Input (Vref) | Analysis time (s) | Ones | First eight bits | Model |
| --- | --- | --- | --- | --- | --- |
| tt_1v80_27 | +0.5 | 290.8 | 192 | 11101101 | 192 |
| tt_1v80_27 | 0 | 294.1 | 128 | 11001100 | 129 |
| tt_1v80_27 | -0.5 | 288.4 | 65 | 11000000 | 65 |
| ss_1v62_m40 | +0.5 | 291.9 | 192 | 11101101 | 192 |
| ss_1v62_m40 | 0 | 310.4 | 128 | 11001100 | 129 |
| ss_1v62_m40 | -0.5 | 297.5 | 65 | 11000000 | 65 |
| ff_1v98_85 | +0.5 | 280.6 | 192 | 11101101 | 192 |
| ff_1v98_85 | 0 | 278.5 | 129 | 11001100 | 128 |
| ff_1v98_85 | -0.5 | 266.0 | 65 | 11000000 | 65 |
| ff_1v62_85 | +0.5 | 252.4 | 192 | 11101101 | 192 |
| ff_1v62_85 | 0 | 265.8 | 129 | 11001100 | 129 |
| ff_1v62_85 | -0.5 | 250.6 | 65 | 11000000 | 65 |

testmode_zero, in the same batch, gave WORD 129 with 129 latched ones at tt_1v80_27, ss_1v62_m40 and ff_1v98_85, and 128 with 128 at ff_1v62_85 (129 before), in 345.0, 329.7, 301.5 and 282.7 s.

Against the CI run of commit 047ef0f, one count moved by one (ff_1v62_85 at +0.5 Vref, 193 to 192) and the first eight bits are the same at all twelve runs. Two runs with only each other on the machine took 246.8 s (mod_dc at ss_1v62_m40 and 0 Vref, the slowest above) and 278.8 s (testmode_zero at tt_1v80_27). A run now meets the ceiling of 300 s alone, and the aim of 240 s is still missed by about 10 %.

## Chopped first OTA

The first OTA's chopper (see the note on the attempts at the stretch SNDR) adds a toggle flop and two chop phases to clockgen and eight switches to the OTA, whose edges come in every clock. In the CI run of commit 729214f the twelve mod_dc runs took 325 to 367 s and the four testmode_zero runs 361 to 375 s, and the whole of `.ci/run` 144.7 CPU minutes against 118.4 in the CI run of commit 6d1a020 just before. Run alone on that commit, mod_dc at ss_1v62_m40 and 0 Vref took 281.0 s and testmode_zero 299.2 s at tt_1v80_27 and 301.2 s at ss_1v62_m40. testmode_zero at ss_1v62_m40 is thus just over the ceiling of 300 s, and CI is within the 150 CPU minutes that it may spend at most but above the budget of 120. Both stay on the pending list.

On commit 6bd4b2d, which changes only documents, `.ci/run` on a fresh clone took 251.2 CPU minutes and 43.9 min of wall time, and testmode_zero alone at tt_1v80_27 took 409.1 s on the same machine, against 299.2 s on commit 729214f with the same deck (only the controller image's path differs). The same deck thus ran about 37 % slower on this machine than on the one of the earlier runs, and CI's CPU time rose with it.

## Runs

Every run up to the result was made with `signoff sim` on the worktree at commit 1dc8beb. The unchanged runs used the tree as committed, and the KLU runs at every corner used it with `.options klu` in `benches/modulator.inc` and `benches/testmode.inc`. Every other trial used private copies of `benches/mod_dc.sp`, `benches/comparator_decide.sp` and the two configurations under `build/`, with the unchanged `benches/modulator.inc`, and the merged copy gave ota, ota2 and ibias as `netlist` cells. The bit comparisons use `hibmon.count.counted_bits` on `bits.txt` of each run.

Most runs were made four at a time on the shared eight-core machine. Repeats of the unchanged +0.5 Vref runs, two or three at a time, took 472.1, 490.5, 430.0 and 456.7 s at tt_1v80_27, ss_1v62_m40, ff_1v98_85 and ff_1v62_85 with the same points and bits, so the analysis times spread by up to 7 % with the load of the machine. The runs one at a time were made last, with a load average of 1.0 to 2.0 on the machine, and also kept their points and bits.

The runs with the units merged were made with `signoff sim` on a copy of the tree of commit 386621e, five at a time and then two alone. The runs of the result's table were made with `signoff sim` on two copies of the tree of commit d9333dd, one with each setting, and the comparator_decide runs with trtol = 2 on a private copy of the bench in the second.

In the CI run of commit 047ef0f, on eight cores shared with the rest of CI, the twelve mod_dc runs took 372 to 526 s and the four testmode_zero runs 482 to 530 s. testmode_zero then kept trtol = 1, so it gained from KLU alone. The whole of `.ci/run` took 167.2 CPU minutes, of which these 16 runs took 125.

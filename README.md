# hibmon

hibmon is a second-order switched-capacitor delta-sigma modulator for the diagnostic monitor of an optical transceiver, designed at transistor level on SKY130 (sky130A). It samples at 1.024 MHz with an oversampling ratio of 256, so the signal band is 2 kHz, and it runs from one supply of 1.62 to 1.98 V between -40 and 85 C. The full scale is ±0.5 V about VCM = VDD/2, and the bit stream leaves on DOUT.

The loop has the Boser-Wooley form with two delaying integrators of coefficient 0.5. Each integrator is a switched-capacitor network around a two-stage Miller OTA with a nulling resistor, a StrongARM comparator takes the sign of the second integrator at the start of p1, and the bit selects VREFP or VREFN for both sampling capacitors in the following p2. The first integrator (ota and sc_int1) is drawn in Magic and signed off on its extracted netlist.

```
            VREFP VREFN VCM                 VREFP VREFN VCM
                 |    |   |                      |    |   |
 VIN ──> [ sc_int1 + ota ] ── v1 ──> [ sc_int2 + ota2 ] ── v2 ──> [ comparator ] ── DOUT
             ^ gates  (0.5)               ^ gates  (0.5)               ^          |
 TM_* RSTB ──> [ decode1 ] <── bit, p1d, p2d ─── dbit ─────────────────┼──────────┘
 CLK ──> [ clockgen ] ── p1 p1d p2 p2d ────────────────────────────────┘ (strobe = p1)
 VDD ──> [ ibias ] ── ib1 (2 uA), ib2 (1 uA) ──> ota, ota2
```

## Blocks

| Cell | File | Content | View |
|---|---|---|---|
| ota | `cells/ota.spice`, `layout/ota.tcl` | nfet_01v8_lvt pair (240 um2 each), pfet_01v8_lvt mirror and second stage, 12 tail and 24 sink units, 3 pF Miller capacitor with a res_high_po_0p35 nulling resistor (l = 2.5 um) | drawn |
| sc_int1 | `cells/sc_int1.spice`, `layout/sc_int1.tcl` | Cs1 = 4 x 250 fF, Ci1 = 8 x 250 fF in a common-centroid array with a dummy ring, lvt transmission gates, 6 um lvt virtual-ground switches, reset across Ci1 | drawn |
| decode1 | `cells/decode1.spice` | gate decode of sc_int1 for the phases, the bit and the test mode, and the reset hold that forces the DAC bit | schematic |
| ota2 | `cells/ota2.spice` | second-integrator OTA, 1 pF Miller capacitor, 8 tail and 16 sink units | schematic |
| sc_int2 | `cells/sc_int2.spice` | Cs2 = 250 fF, Ci2 = 2 x 250 fF and its own few decode gates | schematic |
| comparator | `cells/comparator.spice` | StrongARM latch, stage inverters, set-reset latch, bit-line buffers | schematic |
| clockgen | `cells/clockgen.spice` | NAND non-overlap generator with delayed phases p1d and p2d | schematic |
| ibias | `cells/ibias.spice` | weak-inversion beta multiplier (N = 8, res_high_po) with a start-up branch that shuts off | schematic |

`top/integrator1.spice`, `top/integrator2.spice` and `top/hibmon.spice` only connect the leaves.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | in | input, VCM ± 0.5 V full scale |
| vcm | in | mid-supply reference, VDD/2 |
| vrefp, vrefn | in | VCM + 0.5 V and VCM - 0.5 V |
| clk | in | 1.024 MHz clock; high is p1 |
| rstb | in | low resets both integrators and forces the DAC bit low; released 2 ns after a falling edge of clk |
| tm_short | in | high makes all four quarters of Cs1 sample VCM (zero code) |
| tm_cal | in | high makes three quarters sample VREFP or VREFN and the fourth VCM (gain code) |
| tm_pol | in | with tm_cal, high selects VREFP (+3/4 Vref) |
| dout | out | the comparator's bit, decided at the rising edge of p1 and valid through p2 |
| vdd, vss | supply | 1.62 to 1.98 V |

The test-mode lines and rstb must change only in p2, at the falling edge of clk, because decode1 gates them with p1d. While rstb is low, and through the first p2 after it rises, decode1 forces the DAC bit of both integrators low (VREFN), so every run starts from the same state. The test-mode controller that will drive these lines is not built yet, and the benches drive them through 1 kohm.

## Results

Every figure below comes from the `signoff run` of each configuration inside `.ci/run` on a clean clone of commit 633092f on 2026-12-25, unless its row names another run. In every bench that holds ota or sc_int1, those two cells were simulated from their Magic extraction (capacitance only) and the other cells from their schematics. signoff labels such a figure "on the schematic", because some cells of the bench are schematic.

Locked rows of the specification (`signoff/hibmon.toml`):

| Row | Bench | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ff_1v62_85 |
|---|---|---|---|---|---|---|
| ota_gain (dB) | ota_ac | >= 60 | 65.9 | 65.4 | 64.1 | 63.9 |
| loop_pm (deg), worst of p1, p2 at VCM and VCM ± 0.68 V | int1_loop | >= 60 | 84.8 | 84.5 | 83.1 | 76.8 |
| pole_split (x), same cases | int1_loop | >= 4 | 5.36 | 6.59 | 4.63 | 4.89 |
| int2_pm (deg), worst at VCM and VCM ± 0.51 V | int2_loop | >= 60 | 75.3 | 77.0 | 73.6 | 72.9 |
| ones at -0.5, 0, +0.5 Vref | mod_dc | | 65, 129, 192 | 65, 129, 192 | 65, 129, 192 | 65, 129, 192 |
| first eight counted bits at -0.5, 0, +0.5 Vref | mod_dc | equal at every corner | 11000000, 11001100, 11101101 | same | same | same |
| count_typ, count_error (counts) | mod_dc | <= 3 | 1 | 1 | 1 | 1 |
| supply_current (uA) at -0.5, 0, +0.5 Vref | mod_dc | <= 500 (stretch 300) | 105.8, 108.0, 110.0 | | | |
| bias_startup (%) | ibias_startup | <= 5 | 0.0002 | 0.0003 | 0.015 | 0.016 |
| zero_code (LSB) | testmode_zero | <= 4 | 0 | 0 | 0 | 0 |
| ota_offset, sigma of 30 seeds (mV) | ota_offset | stretch, no limit | 1.43 | | | |
| zero_code_with_offset (goal), worst zero code plus 3 sigma | | <= 6 | 1.10 | | | |
| sndr, model_match, logic and flow rows | | | not built | | | |

The supply current of 110 uA uses the whole of the 110 uA budget of the plan, and a quarter of the specification's stretch limit.

The project's own rows (`signoff/hibmon_cases.toml`, which adds fs_1v98_85 as a fifth corner):

| Row | Bench | Limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ff_1v62_85 | fs_1v98_85 |
|---|---|---|---|---|---|---|---|
| gap_min (ns) | clock_gap | >= 3 | 5.33 | 7.85 | 4.21 | 6.35 | 4.57 |
| gap_max (ns) | clock_gap | <= 20 | 5.36 | 7.90 | 4.24 | 6.38 | 4.59 |
| comparator_wrong (decisions) | comparator_decide | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_delay at 1 mV (ns) | comparator_decide | <= 50 | 1.12 | 1.52 | 0.91 | 1.26 | 1.15 |
| comparator_offset, sigma of 30 seeds (mV) | comparator_offset | <= 15 | 8.84 | | | | |
| ota_gain_cases (dB) | ota_ac | >= 60 | 65.9 | 65.4 | 64.1 | 63.9 | 61.7 |
| ota_systematic_offset (mV) | ota_ac | ± 2 | 0.04 | -0.07 | 0.18 | 0.11 | 0.27 |
| int2_crossover, p2 (MHz) | int2_loop | >= 2 | 4.95 | 4.10 | 5.98 | 5.70 | 5.96 |
| int2_residual (%) | int2_settle | <= 1 | 0.071 | 0.19 | 0.038 | 0.062 | 0.033 |
| switch_residual, spread of the p2 residual (ppm) | switch_settle | <= 200 | 14 | 136 | 4.7 | 7.1 | 2.3 |
| track_tau, VIN 0.75 to 1.1 V (ns) | input_track | <= 20 | 3.47 | 12.7 | 1.57 | 3.58 | 2.25 |
| decode_step (%) | decode_step | <= 1 | 0.48 | 0.45 | 0.54 | 0.51 | 0.52 |

Figures that the design reviews asked for:

| Figure | Bench | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ff_1v62_85 |
|---|---|---|---|---|---|
| Pair Vds at VCM (mV) | ota_ac | 966 | 705 | 1210 | 1002 |
| Mirror output Vds (mV) | ota_ac | 484 | 682 | 313 | 314 |
| Gain, output at VCM + 0.68 V (dB) | ota_ac | 60.2 | 54.3 | 61.2 | 44.9 |
| Gain, output at VCM - 0.68 V (dB) | ota_ac | 64.3 | 61.0 | 62.8 | 50.9 |
| In-band input noise, 15.6 Hz to 2 kHz (uV rms) | ota_ac | 3.55 | 3.29 | 3.72 | 3.72 |
| White input noise density (nV/√Hz) | ota_ac | 19.0 | 16.5 | 20.5 | 20.8 |
| Folded white noise in band (uV rms) | ota_ac | 3.49 | 2.76 | 4.20 | 4.21 |
| Second-stage PMOS and sink saturation voltage (mV) | ota_op (schematic) | 82 / 81 | 59 / 58 | 107 / 103 | 107 / 102 |
| Loop crossover, integrator 1, p1 / p2, worst (MHz) | int1_loop | 7.14 / 5.17 | 5.74 / 4.18 | 8.56 / 6.23 | 6.48 / 4.76 |
| Loop crossover, integrator 2, p1 / p2, worst (MHz) | int2_loop | 6.39 / 4.95 | 5.33 / 4.10 | 7.63 / 5.98 | 7.25 / 5.70 |
| Second integrator, p2d to 90 % of a 0.6 V step (ns) | int2_settle | 97.5 | 195 | 71.0 | 74.9 |
| Comparator kickback into the second integrator's output (mV) | comparator_decide | 8.7 | 5.6 | 12.0 | 8.8 |
| Analysis time of one run (s) | mod_dc | 606 to 631 | 610 to 664 | 572 to 606 | 597 to 613 |

The ota_op figures are from `make ota-op` at commit ec5bcd0, whose cells are those of commit 633092f. The analysis times were taken with eight runs sharing the machine. The OTA noise and the slewing of the second integrator are on the pending list, with their notes in `doc/notes/`.

Drawn cells, each signed off by its own configuration of kind analog:

| Cell | Area (um2) | DRC (Magic, KLayout) | LVS | Row on the extracted cell | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 | ff_1v62_85 | Verdict |
|---|---|---|---|---|---|---|---|---|---|
| ota | 8602 | 0, 0 | match | ota_alone_gain >= 60 dB | 65.9 | 65.9 | 63.6 | 63.3 | SIGNOFF PASS |
| sc_int1 | 8857 | 0, 0 | match | cap_ratio 0.495 to 0.505 | 0.4993 | 0.4994 | 0.4992 | 0.4992 | SIGNOFF PASS |

![ota layout](doc/ota_layout.png) ![sc_int1 layout](doc/sc_int1_layout.png)

The crossing corners are in `doc/crossings.md`, and the mismatch runs in `doc/mismatch.md`.

## Running

The project needs ngspice 45, Magic, netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 with pytest, and `signoff`, the sign-off command of this workplace, which judges every row against the locked limits in `signoff/hibmon.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Until then every unmet row and every part not built yet stands in `signoff/pending` with its reason.

```
make typ        # mod_dc at tt_1v80_27, prints the ones count at -0.5, 0 and +0.5 Vref
make test       # pytest, the layouts, then signoff run on each configuration, then signoff/pending
make layout     # draws ota and sc_int1 in Magic, then DRC, LVS, extraction and their own benches
```

| Target | What it runs |
|---|---|
| `make corner CORNER=ss_1v62_m40` | every bench of both model configurations at one corner |
| `make mc` | ota_offset over the 30 fixed mismatch seeds |
| `make mc-zero` | testmode_zero over eight fixed seeds at tt_1v80_27, outside CI |
| `make crossings` | the short benches at the eleven crossing corners, from a configuration written into `build/`, outside CI |
| `make ota-op` | the first OTA's saturation voltages on the schematic, outside CI |
| `make pictures` | the layout pictures in `doc/` |

The whole of `.ci/run` on a clean clone of commit 633092f, with an empty HOME, took 25 min 35 s of wall time on 8 cores and exited 0. signoff/hibmon.toml took 21 min of it, most of that in the 16 whole-modulator runs.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | leaf subcircuits, one a file |
| `top/` | parents that connect the leaves |
| `layout/` | Magic scripts of the drawn cells |
| `benches/` | plain ngspice testbenches, one for each figure |
| `hibmon/` | Python: the ones count of a transistor run, and the crossing-corner configuration |
| `scripts/` | the layout picture script |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | pytest tests and the planted faults |
| `doc/` | design review table, crossings, mismatch, notes on design failures, layout pictures |

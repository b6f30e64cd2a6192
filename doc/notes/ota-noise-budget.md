# First OTA noise above its 4.5 uV aim

This note records a failure that is still open: the first OTA's in-band and folded white noise together exceed the 4.5 uV aim at every corner but ss_1v62_m40, which is the ota_noise row of the pending list. It gives the budget behind the aim and the four sizings tried against it.

## Budget

The in-band noise of the modulator is the sum of four powers: kT/C of both phases, 2kT/(Cs1 OSR) with Cs1 = 1 pF and OSR = 256, the OTA's in-band `.noise` figure, the OTA's white noise folded from its closed-loop bandwidth, and the quantization noise of the ideal loop (1.9 uV). The folded term is (pi/2) fc S^2 / OSR, where S is the OTA's input-referred white density and fc is the -3 dB bandwidth of the OTA in integrator 1's p2 network.

ota_ac prints every OTA figure: `noise_in_uv` (15.6 Hz to 2 kHz), `white_nv` (rms average from 100 kHz to 1 MHz), `closed_bw_mhz` (a second copy of the OTA with Ci1 and Cs1 around it, switches left out) and `folded_uv`. The closed-loop bandwidth lies within 7 % of int1_loop's p2 crossover at VCM.

### Per corner

Figures are in uV rms. kT/C is computed at each corner's temperature, and the SNDR is for a -6 dBFS signal of 177 mV rms. The OTA has 12 tail and 24 sink units and a 3 pF Miller capacitor (see the note on the first integrator's p2 transfer).

| Corner | kT/C | OTA in-band (ota_ac) | OTA folded white (ota_ac) | Quantization | Total | SNDR (dB) |
|---|---|---|---|---|---|---|
| tt_1v80_27 | 5.69 | 3.55 | 3.57 | 1.9 | 7.83 | 87.1 |
| ss_1v62_m40 | 5.01 | 3.29 | 2.80 | 1.9 | 6.89 | 88.2 |
| ff_1v98_85 | 6.22 | 3.73 | 4.31 | 1.9 | 8.64 | 86.2 |
| ff_1v62_85 | 6.22 | 3.72 | 4.32 | 1.9 | 8.65 | 86.2 |
| fs_1v98_85 | 6.22 | 3.64 | 4.31 | 1.9 | 8.61 | 86.3 |

The OTA terms together are 5.04, 4.32, 5.70, 5.71 and 5.64 uV in the order of the table, so the 4.5 uV aim is met only at ss_1v62_m40, and the 80 dB row keeps more than 6 dB of margin. The white densities behind the folded terms are 19.0, 16.5, 20.5, 20.8 and 20.4 nV/sqrt(Hz), and the closed-loop bandwidths 5.75, 4.70, 7.19, 7.05 and 7.31 MHz.

## Attempts

The folded term goes as beta kT/Cc, so only the Miller capacitor (with the current to keep its speed) lowers it. The mirror's flicker term falls with its area, and the mirror pole, which must stay at 15 or more times the p1 crossover, bounds that area for a given current. Each attempt below was run through ota_ac and int1_loop at ff_1v62_85. For the first three, the white density was taken from the integrated noise over the same decade, which reads about 6 % above the rms average that ota_ac now prints, and the folded term uses int1_loop's p2 crossover.

| Attempt | Tail, Cc, mirror | In-band | White (nV/sqrt(Hz)) | p2 crossover (MHz) | Folded | OTA terms |
|---|---|---|---|---|---|---|
| First cut | 4 units, 2 pF, 6/1.5 um | 5.04 | 33.6 | 3.98 | 5.25 | 7.3 |
| 1 | 8 units, 4 pF, 60/1 um | 5.30 | 29.1 | 2.79 | 3.81 | 6.5 |
| 2 | 16 units, 8 pF, 120/1 um | 3.75 | 21.0 | 2.59 | 2.64 | 4.6 |
| 3 | 16 units, 6 pF, 100/0.85 um | 4.05 | 19.5 | 3.37 | 3.05 | 5.1 |
| 4, built | 12 units, 3 pF, 90/1 um | 3.72 | 20.8 | 7.05 | 4.32 | 5.7 |

Attempt 2 came nearest, but it dropped the p2 crossover to 2.3 MHz at ss_1v62_m40, its gain at fs_1v98_85 was 62.8 dB, and its mirror pole (estimated as gm3 over twice M3's gate capacitance plus 15 fF) was only 12 times the p1 crossover at ff_1v98_85. Attempt 3 kept the first cut's bandwidth, but its output could not fall while the first stage slewed, so the p2 transfer did not settle. Attempt 4 halves the Miller capacitor for settling, and its folded term rises by about 40 %, as beta kT/Cc predicts. For attempt 4 the crossover column holds ota_ac's closed-loop bandwidth.

Further levers are a larger Cs1 and a larger Miller capacitor with more first-stage current. A larger Cs1 lowers kT/C, and it lowers the OTA's white-noise gain 1 + 2p + 2p^2 through p = Cvg/Cs1, but it leaves the OTA's flicker as it is, because that enters one to one. A larger Miller capacitor needs the sink to grow with the tail to keep the p2 transfer settling, so that lever costs about three times the added tail current.

The folded terms in the tables above count the sample at the end of p2 alone, as if the OTA's noise sat in series with the input. The virtual ground's own capacitance raises them by about 1 + 2p + 2p^2 (see the note on the virtual ground's white noise), so the model now carries 8.6 uV at ff_1v62_85 where the table gives 4.3 uV.

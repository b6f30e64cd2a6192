# Second integrator: 0.6 V steps slow at ss_1v62_m40

The largest p2 step of the second integrator is 0.6 V, for v1 at VCM - 0.7 V against VREFP. Its bottom plates then rise by 1.2 V and kick the top plate about 1 V above VCM. The virtual-ground switch XMT2 of sc_int2 (nfet_01v8_lvt) has its source at vg, near VCM, and its body at vss, so at ss_1v62_m40 its overdrive is only about 0.15 V and the transfer is current-limited.

## Attempts

Each figure is int2_settle at ss_1v62_m40, the time from p2d to 90 % of the settled step, worst of the two 0.6 V steps.

| Attempt | 90 % time (ns) | Fixed step error per clock (mV) | Residual at end of p2 (%) |
| --- | --- | --- | --- |
| ota2 as sized, XMT2 3 um | 195 | 3.5 | 0.19 |
| XMT2 12 um | 151 | 19 | 0.14 |
| XMT2 16 um | 150 | 26 (54 at ff_1v98_85) | 0.15 |
| XMT2 3 um, ota2 with 24 sink units and XM6 180/1 | 198 | 3.4 | 0.36 |

The wider switch reaches the 150 ns bound only at 16 um, where its channel charge moves the output by a fixed 26 to 54 mV every clock. That is an offset of up to about 110 mV at the second integrator's input, which the loop takes out of the first integrator's swing. More sink current in ota2 does not help, because the switch and not the output stage sets the rate.

## Result

sc_int2 keeps XMT2 at 3 um, ota2 keeps 16 sink units, and the 150 ns target stays unmet at ss_1v62_m40 with 195 ns, on the pending list (int2_settle prints it as slew_ns). The residual at the end of p2 (0.19 %) is within its 1 % row at every corner, so the step completes. A boosted gate for XMT2 or a dummy switch against the channel charge of a wider one are the remaining levers.

* hibmon modulator core

.include integrator1.spice
.include integrator2.spice

.subckt hibmon vin vcm vrefp vrefn clk rstb tm_short tm_cal tm_pol dout vdd vss
Xclock clk p1 p1d p2 p2d ch1 ch2 vdd vss clockgen
Xbias ib1 ib2 vdd vss ibias
Xint1 vin vcm vrefp vrefn v1 p1 p1d p2 p2d dout rstb tm_short tm_cal tm_pol dbit dbitb ch1 ch2 ib1 vdd vss integrator1
Xint2 v1 vcm vrefp vrefn v2 p1 p1d p2 p2d dbit dbitb rstb ib2 vdd vss integrator2
Xcomp v2 vcm p1 dout doutb vdd vss comparator
.ends hibmon

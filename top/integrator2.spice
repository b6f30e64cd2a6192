* Second integrator: sc_int2 around an ota2

.subckt integrator2 vin vcm vrefp vrefn out p1 p1d p2 p2d bit bitb rstb ibn vdd vss
Xsc vin vcm vrefp vrefn vg out p1 p1d p2 p2d bit bitb rstb vdd vss sc_int2
Xota vcm vg out ibn vdd vss ota2
.ends integrator2

* First integrator: decode1 and sc_int1 around an ota

.subckt integrator1 vin vcm vrefp vrefn out p1 p1d p2 p2d bit rstb tm_short tm_cal tm_pol dbit dbitb ch1 ch2 ibn vdd vss
Xdecode p1d p2d bit rstb tm_short tm_cal tm_pol en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst dbit dbitb vdd vss decode1
Xsc vin vcm vrefp vrefn vg out p1 p2 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst vdd vss sc_int1
Xota vcm vg out ibn ch1 ch2 vdd vss ota
.ends integrator1

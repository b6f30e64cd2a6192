* clock_gap: non-overlap between the two phase groups of clockgen

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK PIN
Vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 487.3n 976.6n)
Rclk clk_src clk 50

* REFERENCES
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50
Vrp vrp_src 0 {vdd/2+0.5}
Rrp vrp_src vrefp 50
Vrn vrn_src 0 {vdd/2-0.5}
Rrn vrn_src vrefn 50
Vbit bit 0 {vdd}
Vrstb rstb 0 {vdd}
Vlow low 0 0

* DUT
Xdut clk p1 p1d p2 p2d ch1 ch2 vdd 0 clockgen

* GATE LOADS
* The phases drive the blocks of the modulator, with the integrator nodes held at vcm.
Xdec p1d p2d bit rstb low low low en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst dbit dbitb vdd 0 decode1
Xsc1 vcm vcm vrefp vrefn vcm vcm p1 p2 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst vdd 0 sc_int1
Xsc2 vcm vcm vrefp vrefn vcm vcm p1 p1d p2 p2d dbit dbitb rstb vdd 0 sc_int2
Xcomp vcm vcm p1 q qb vdd 0 comparator
Cq q 0 100f
Cqb qb 0 100f

* KLU and a 2 ns step cap in place of 0.2 ns moved no gap by more than 3 ps at tt_1v80_27, ss_1v62_m40 and
* ff_1v98_85, in a third of the time. The steps through each edge stay far below the cap.
.options klu

.control
save vdd clk p1 p1d p2 p2d vdd#branch
tran 0.05n 4.2u 0 2n

let half = v(vdd)[0] / 2
let period = 976.6e-9
let cycles = 4

* GAPS PER CYCLE
* p2 is high at the operating point, so the k-th rise of p2 follows the k-th fall of p1d.
let gap_min = 1e9
let gap_max = -1e9
let lag_min = 1e9
let missing = 0
let k = 1
while k le cycles
  let gap12 = -1
  let gap21 = -1
  let lag = -1
  meas tran gap12 trig v(p1d) val=$&half fall=$&k targ v(p2) val=$&half rise=$&k
  meas tran gap21 trig v(p2d) val=$&half fall=$&k targ v(p1) val=$&half rise=$&k
  meas tran lag trig v(p1) val=$&half fall=$&k targ v(p1d) val=$&half fall=$&k
  if gap12 lt 0 | gap21 lt 0 | lag le 0
    let missing = missing + 1
  end
  if gap12 lt gap_min
    let gap_min = gap12
  end
  if gap21 lt gap_min
    let gap_min = gap21
  end
  if gap12 gt gap_max
    let gap_max = gap12
  end
  if gap21 gt gap_max
    let gap_max = gap21
  end
  if lag lt lag_min
    let lag_min = lag
  end
  let k = k + 1
end

* GROUP OVERLAP
let on1 = (v(p1) gt half) | (v(p1d) gt half)
let on2 = (v(p2) gt half) | (v(p2d) gt half)
let overlap = on1 & on2
let overlap_seen = vecmax(overlap)
print overlap_seen

* SUPPLY CURRENT
let idd = 0
meas tran idd avg vdd#branch from=2.0u to=2.9766u
let supply_ua = -idd * 1e6
print supply_ua

* FIGURES
let gap_min_ns = gap_min * 1e9
let gap_max_ns = gap_max * 1e9
let p1d_lag_ns = lag_min * 1e9
if missing gt 0 | overlap_seen gt 0
  let gap_min_ns = -1e9
  let gap_max_ns = 1e9
end
print gap_min_ns
print gap_max_ns
print p1d_lag_ns
.endc
.end

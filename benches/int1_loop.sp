* int1_loop: first-integrator loop gain in p1 and p2, broken at the OTA output

* SUPPLY, REFERENCES, BIAS
Vdd vdd 0 {vdd}
Vcm_src ncm 0 {vdd / 2}
Rcm ncm vcm 50
Vrefp_src nrefp 0 {vdd / 2 + 0.5}
Rrefp nrefp vrefp 50
Vrefn_src nrefn 0 {vdd / 2 - 0.5}
Rrefn nrefn vrefn 50
Xbias ib1 ib2 vdd 0 ibias

* PHASE LEVELS, P1 FIRST
Vp1 p1 0 {vdd}
Vp1d p1d 0 {vdd}
Vp2 p2 0 0
Vp2d p2d 0 0
Vbit bit 0 0
Vrstb rstb 0 {vdd}
Vlow low 0 0

* FIRST INTEGRATOR, BROKEN AT THE OTA OUTPUT
Xdec1 p1d p2d bit rstb low low low en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst dbit dbitb vdd 0 decode1
Xsc1 vcm vcm vrefp vrefn vg1 b p1 p2 en_in enb_in en_cm123 enb_cm123 en_cm4 enb_cm4 en_rp123 enb_rp123 en_rn123 enb_rn123 en_rp4 enb_rp4 en_rn4 enb_rn4 rst vdd 0 sc_int1
Xota1 vcm vg1 a ib1 vdd 0 ota
Vinj a b dc 0 ac 1
Iinj 0 b dc 0 ac 0
* The inductor sets the DC point only, far below the loop's frequencies, and vshift moves the output to each swing point.
Lbias1 b nshift 1e9
Vshift nshift vg1 dc 0

* SECOND INTEGRATOR AS THE LOAD
Xsc2 b vcm vrefp vrefn vg2 v2 p1 p1d p2 p2d dbit dbitb rstb vdd 0 sc_int2
Xota2 vcm vg2 v2 ib2 vdd 0 ota2
Lbias2 v2 vg2 1e9

.control
op
let vdd_now = v(vdd)
set vdd_level = $&vdd_now
set names = ( mid high low )
set pm_worst = 1e3
set ratio_worst = 1e3
set fc_p1_worst = 1e3
set fc_p2_worst = 1e3

* SWING POINTS
* The output sits at VCM + vshift. Both phases are taken at VCM and at the -6 dBFS peak of VCM +/- 0.68 V.
foreach phase 1 2
  let level1 = (2 - $phase) * $vdd_level
  let level2 = ($phase - 1) * $vdd_level
  alter vp1 dc = $&level1
  alter vp1d dc = $&level1
  alter vp2 dc = $&level2
  alter vp2d dc = $&level2
  set point = 0
  foreach shift 0 0.68 -0.68
    alter vshift dc = $shift
    let next = $point + 1
    set point = $&next
    set name = $names[$point]

    * VOLTAGE AND CURRENT INJECTION
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 40 100 1e9
    let tv = -v(a) / v(b)
    set vplot = "$curplot"
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 100 1e9
    let tv = {$vplot}.tv
    let ti = -i(vinj) / (i(vinj) + 1)
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    set wr_singlescale
    wrdata loop_p{$phase}_{$name}.txt tdb tph

    * A measure that finds nothing leaves its impossible start value.
    let fc = -1
    let ph = -1e3
    let f135 = -1
    meas ac fc when tdb = 0
    meas ac ph find tph at = fc
    meas ac f135 when tph = -135
    let valid = (fc gt 0) * (f135 gt 0) * (ph gt -1e3)
    let fc_mhz = valid * fc / 1e6 - (1 - valid)
    let pm_deg = valid * (180 + ph) - 1e3 * (1 - valid)
    let ratio = valid * f135 / fc - (1 - valid)
    echo "fc_p{$phase}_{$name}_mhz = $&fc_mhz"
    echo "pm_p{$phase}_{$name}_deg = $&pm_deg"
    echo "ratio_p{$phase}_{$name} = $&ratio"

    if pm_deg lt $pm_worst
      set pm_worst = $&pm_deg
    end
    if ratio lt $ratio_worst
      set ratio_worst = $&ratio
    end
    if $phase eq 1
      if fc_mhz lt $fc_p1_worst
        set fc_p1_worst = $&fc_mhz
      end
    else
      if fc_mhz lt $fc_p2_worst
        set fc_p2_worst = $&fc_mhz
      end
    end
  end
end

* WORST CASE
echo "fc_p1_mhz = $fc_p1_worst"
echo "fc_p2_mhz = $fc_p2_worst"
echo "phase_margin_deg = $pm_worst"
echo "pole_ratio = $ratio_worst"
.endc
.end

* Shared stimulus and measurement of the integrator loop-gain benches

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
* The output sits at VCM + vshift. Both phases are taken at VCM and at the integrator's own -6 dBFS peak of VCM +/- swing.
foreach phase 1 2
  let level1 = (2 - $phase) * $vdd_level
  let level2 = ($phase - 1) * $vdd_level
  alter vp1 dc = $&level1
  alter vp1d dc = $&level1
  alter vp2 dc = $&level2
  alter vp2d dc = $&level2
  set point = 0
  foreach shift 0 $swing -$swing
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

kernelhold atten: injection error with Miller on and off
* ------------------------------------------------------------------------------
* atten.sp  gate and held-current error at +-4 uA, Miller on then off
* ------------------------------------------------------------------------------

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice
.include spice/kh_cell.spice
.include benches/rig.spice

* A fast ramp lets the readings start a period earlier than in the other
* benches. It moved ratio_held by 2 % and E_off by less than 0.1 %.
vsupply vdd 0 pwl(0 0 0.5u {vdd})
vpa     pa 0 pulse(0 1 0 1n 1n 499n 1u)

* A samples +4 uA in period 5, -4 uA in period 6 and 0 in period 7, once
* vcm has settled from the ramp.
vsig    sig 0 pwl(0 0  4.75u 0  4.755u 4  5.75u 4  5.755u -4  6.75u -4  6.755u 0)

* The run is started by "run" from this line, not by a tran command, because
* ngspice applies an option changed at a stop to the resumed run only then.
.options method=gear reltol=3e-4
.tran 0.5n 8.1u 0 1n
.save v(vdd) v(xa.xcore.gp) v(xa.xcore.gn) v(xa.xp) v(xa.xn) v(xa.phs_b)

.control
* Results are kept in shell variables, because vectors stay behind in the
* plot of the run that made them.
foreach run 0 1

* ------------------------------------------------------------------------------
* Run: Miller on with tight tolerances over the phases read, then off
* ------------------------------------------------------------------------------

* The Miller-on error is a fraction of a microvolt, below what the loose
* setting resolves. The tight setting starts as A begins to sample +4 uA,
* a whole sampling phase before the first reading, and holds until the
* second hold phase has ended. The Miller-off error is resolved at the loose
* setting with a 5 ns step cap.
  option reltol=3e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-14
  if $run = 0
    stop when time > 4.99u
    run
    delete all
    option reltol=1e-4 vntol=1e-9 abstol=1e-15 chgtol=1e-18
    stop when time > 7.01u
    resume
    delete all
    option reltol=3e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-14
    resume
  else
    tran 0.5n 8.1u 0 5n
  end
  meas tran supply find v(vdd) at=8u > /dev/null
  let threshold = 0.1 * supply

* ------------------------------------------------------------------------------
* Gates and X before the clock falls, as S1 opens, and at the end of hold
* ------------------------------------------------------------------------------

  let period = 0
  while period < 3
    let before = (5.5 + period) * 1u - 1n
    let after = (6 + period) * 1u
    meas tran s1_edge when v(xa.phs_b)=$&threshold rise=1 td=$&before > /dev/null
    let s1_before = s1_edge - 1n
    meas tran gp_before find v(xa.xcore.gp) at=$&before > /dev/null
    meas tran gn_before find v(xa.xcore.gn) at=$&before > /dev/null
    let across = (v(xa.xp) + v(xa.xn) - v(xa.xcore.gp) - v(xa.xcore.gn)) / 2
    meas tran across_before find across at=$&before > /dev/null

* A measurement keeps seven digits, 0.1 uV here, so the small steps are
* read on each node less its value before.
    let gp_shift = v(xa.xcore.gp) - gp_before
    let gn_shift = v(xa.xcore.gn) - gn_before
    let across_shift = across - across_before
    meas tran gp_start find gp_shift at=$&before > /dev/null
    meas tran gn_start find gn_shift at=$&before > /dev/null
    meas tran gp_end find gp_shift at=$&after > /dev/null
    meas tran gn_end find gn_shift at=$&after > /dev/null
    meas tran across_start find across_shift at=$&before > /dev/null
    meas tran across_open find across_shift at=$&s1_before > /dev/null

* S3 opens while S1 still ties the gates to the diode, so its charge is left
* across C1 on the X side. In hold the CMFB returns X and that step reaches
* the gates. Whatever else of the common-mode step is left belongs to S1,
* whose own charge the CMFB moves onto C3.
    let ep = gp_end - gp_start
    let en = gn_end - gn_start
    let cm = (ep + en) / 2
    let cm_s3 = -(across_open - across_start)
    if period = 0
      let gp_plus = gp_before
      let gn_plus = gn_before
      let ep_plus = ep
      let en_plus = en
      let cm_plus = cm
      let s3_plus = cm_s3
    end
    if period = 1
      let gp_minus = gp_before
      let gn_minus = gn_before
      let ep_minus = ep
      let en_minus = en
      let cm_minus = cm
      let s3_minus = cm_s3
    end
    if period = 2
      let gp_zero = gp_before
      let gn_zero = gn_before
    end
    let period = period + 1
  end

* ------------------------------------------------------------------------------
* Errors: differential gate voltage, and held current with each side's gm
* ------------------------------------------------------------------------------

  let e_gate = abs((ep_plus - en_plus) - (ep_minus - en_minus)) / 2
  let gmp_plus = 2u / (gp_plus - gp_zero)
  let gmn_plus = 2u / (gn_zero - gn_plus)
  let gmp_minus = 2u / (gp_zero - gp_minus)
  let gmn_minus = 2u / (gn_minus - gn_zero)
  let held_plus = gmp_plus * ep_plus - gmn_plus * en_plus
  let held_minus = gmp_minus * ep_minus - gmn_minus * en_minus
  let e_held = abs(held_plus - held_minus) / 2

* The held error splits as (gm_p - gm_n) cm + (gm_p + gm_n) dm / 2, and the
* common-mode step cm into the parts of S3 and of S1.
  let skew_plus = gmp_plus - gmn_plus
  let skew_minus = gmp_minus - gmn_minus
  let part_s3 = (skew_plus * s3_plus - skew_minus * s3_minus) / 2
  let part_s1 = (skew_plus * (cm_plus - s3_plus) - skew_minus * (cm_minus - s3_minus)) / 2
  let part_dm = ((gmp_plus + gmn_plus) * (ep_plus - en_plus) - (gmp_minus + gmn_minus) * (ep_minus - en_minus)) / 4

  if $run = 0
    set e_on = "$&e_gate"
    set ei_on = "$&e_held"
    let value = s3_plus * 1e6
    set s3_uv = "$&value"
    let value = (cm_plus - s3_plus) * 1e6
    set s1_uv = "$&value"
    let value = part_s3 * 1e9
    set part_s3_na = "$&value"
    let value = part_s1 * 1e9
    set part_s1_na = "$&value"
    let value = part_dm * 1e9
    set part_dm_na = "$&value"
    let value = skew_plus * 1e6
    set skew_us = "$&value"
    alter vmen dc=0
  else
    set e_off = "$&e_gate"
    set ei_off = "$&e_held"
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* The parts of E_on partly cancel at tt, which corners and mismatch need not
* repeat, so the row takes the sum of their magnitudes. The signed sum is
* printed beside it.
let e_on_uv = $e_on * 1e6
let e_off_uv = $e_off * 1e6
let ratio = $e_off / $e_on
let ei_on_sum_na = $ei_on * 1e9
let ei_on_mag_na = abs($part_s3_na) + abs($part_s1_na) + abs($part_dm_na)
let ei_off_na = $ei_off * 1e9
let ratio_held = ei_off_na / ei_on_mag_na
let ratio_held_sum = ei_off_na / ei_on_sum_na
echo "note: Miller-on hold at reltol 1e-4, vntol 1e-9, abstol 1e-15, chgtol 1e-18, 1 ns step cap"
echo "e_on_uv = $&e_on_uv"
echo "e_off_uv = $&e_off_uv"
echo "ratio = $&ratio"
echo "ei_on_na = $&ei_on_mag_na"
echo "ei_on_sum_na = $&ei_on_sum_na"
echo "ei_off_na = $&ei_off_na"
echo "ratio_held = $&ratio_held"
echo "ratio_held_sum = $&ratio_held_sum"
echo "cm_s3_uv = $s3_uv"
echo "cm_s1_uv = $s1_uv"
echo "gm_skew_us = $skew_us"
echo "ei_on_s3_na = $part_s3_na"
echo "ei_on_s1_na = $part_s1_na"
echo "ei_on_dm_na = $part_dm_na"
.endc
.end

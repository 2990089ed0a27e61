kernelhold atten: injection error with Miller on and off
* ------------------------------------------------------------------------------
* atten.sp  gate error at +-4 uA, Miller on then off
* ------------------------------------------------------------------------------

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice
.include spice/kh_cell.spice
.include benches/rig.spice

vsupply vdd 0 pwl(0 0 2u {vdd})
vpa     pa 0 pulse(0 1 0 1n 1n 499n 1u)

* A samples +4 uA in period 6, -4 uA in period 7 and 0 in period 8, once
* vcm has settled from the ramp.
vsig    sig 0 pwl(0 0  5.75u 0  5.755u 4  6.75u 4  6.755u -4  7.75u -4  7.755u 0)

.options method=gear reltol=3e-4
.save v(vdd) v(xa.xcore.gp) v(xa.xcore.gn)

.control
* Results are kept in shell variables, because vectors stay behind in the
* plot of the run that made them.
foreach run 0 1
  tran 0.5n 9.1u 0 5n

* gates just before the clock falls and at the end of hold
  let period = 0
  while period < 3
    let before = (6.5 + period) * 1u - 1n
    let after = (7 + period) * 1u
    meas tran gp_before find v(xa.xcore.gp) at=$&before > /dev/null
    meas tran gn_before find v(xa.xcore.gn) at=$&before > /dev/null

* A measurement keeps seven digits, 0.1 uV here, so the small steps are
* read on the gates less their value before.
    let gp_shift = v(xa.xcore.gp) - gp_before
    let gn_shift = v(xa.xcore.gn) - gn_before
    meas tran gp_start find gp_shift at=$&before > /dev/null
    meas tran gn_start find gn_shift at=$&before > /dev/null
    meas tran gp_end find gp_shift at=$&after > /dev/null
    meas tran gn_end find gn_shift at=$&after > /dev/null
    if period = 0
      let gp_plus = gp_before
      let gn_plus = gn_before
      let ep_plus = gp_end - gp_start
      let en_plus = gn_end - gn_start
    end
    if period = 1
      let gp_minus = gp_before
      let gn_minus = gn_before
      let ep_minus = gp_end - gp_start
      let en_minus = gn_end - gn_start
    end
    if period = 2
      let gp_zero = gp_before
      let gn_zero = gn_before
    end
    let period = period + 1
  end

* Differential gate error, and the held-current error it makes with each
* side's transconductance from 2 uA chords.
  let e_gate = abs((ep_plus - en_plus) - (ep_minus - en_minus)) / 2
  let gmp_plus = 2u / (gp_plus - gp_zero)
  let gmn_plus = 2u / (gn_zero - gn_plus)
  let gmp_minus = 2u / (gp_zero - gp_minus)
  let gmn_minus = 2u / (gn_minus - gn_zero)
  let held_plus = gmp_plus * ep_plus - gmn_plus * en_plus
  let held_minus = gmp_minus * ep_minus - gmn_minus * en_minus
  let e_held = abs(held_plus - held_minus) / 2

  if $run = 0
    set e_on = "$&e_gate"
    set ei_on = "$&e_held"
    alter vmen dc=0
  else
    set e_off = "$&e_gate"
    set ei_off = "$&e_held"
  end
end

let e_on_uv = $e_on * 1e6
let e_off_uv = $e_off * 1e6
let ratio = $e_off / $e_on
let ei_on_na = $ei_on * 1e9
let ei_off_na = $ei_off * 1e9
let ratio_held = $ei_off / $ei_on
echo "e_on_uv = $&e_on_uv"
echo "e_off_uv = $&e_off_uv"
echo "ratio = $&ratio"
echo "ei_on_na = $&ei_on_na"
echo "ei_off_na = $&ei_off_na"
echo "ratio_held = $&ratio_held"
.endc
.end

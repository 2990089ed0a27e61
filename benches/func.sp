kernelhold func: two cells from a supply ramp, pattern passed on
* ------------------------------------------------------------------------------
* func.sp  start-up and pattern through cell A, cell B and the load
* ------------------------------------------------------------------------------

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice
.include spice/kh_cell.spice
.include benches/rig.spice

* supply ramp with the clock running
vsupply vdd 0 pwl(0 0 10u {vdd})
vpa     pa 0 pulse(0 1 0 1n 1n 499n 1u)

* A samples +4, -4, 0 and +2.5 uA in periods 12 to 15.
vsig    sig 0 pwl(0 0  11.75u 0  11.755u 4  12.75u 4  12.755u -4  13.75u -4  13.755u 0
+ 14.75u 0  14.755u 2.5)

.options method=gear reltol=3e-4
.save v(vdd) v(xa.phh_b) v(xb.phh_b) i(vmp) i(vmn) i(vlp) i(vln)

.control
tran 0.5n 16.7u 0 5n

* Negative values are bracketed because compose reads "4 -4" as one difference.
compose levels values 4 (-4) 0 2.5
meas tran supply find v(vdd) at=16u > /dev/null
let threshold = 0.2 * supply

* ------------------------------------------------------------------------------
* A into B, then B into its load, 2 ns before each output switch opens
* ------------------------------------------------------------------------------

echo "# kernelhold table func" > func.dat
echo "# columns stage level in_na out_na t_ns gate_v vdd_v" >> func.dat
let k = 0
while k < 4
  let level = levels[k] * 1000

  let rising = (13 + k) * 1u
  meas tran opens when v(xa.phh_b)=$&threshold rise=1 td=$&rising > /dev/null
  let reading = opens - 2n
  meas tran ip find i(vmp) at=$&reading > /dev/null
  meas tran in find i(vmn) at=$&reading > /dev/null
  meas tran gate find v(xa.phh_b) at=$&reading > /dev/null
  let held = (in - ip) * 1e9
  let when = reading * 1e9
  echo "1 $&k $&level $&held $&when $&gate $&supply" >> func.dat

  let rising = (13.5 + k) * 1u
  meas tran opens when v(xb.phh_b)=$&threshold rise=1 td=$&rising > /dev/null
  let reading = opens - 2n
  meas tran ip find i(vlp) at=$&reading > /dev/null
  meas tran in find i(vln) at=$&reading > /dev/null
  meas tran gate find v(xb.phh_b) at=$&reading > /dev/null
  let held = (in - ip) * 1e9
  let when = reading * 1e9
  echo "2 $&k $&level $&held $&when $&gate $&supply" >> func.dat

  let k = k + 1
end
echo "# end 8" >> func.dat
.endc
.end

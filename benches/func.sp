kernelhold func: two cells from a supply ramp, power-up and pattern passed on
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

* A samples +4 and -4 uA in turn from period 10, the end of the ramp, then
* +4, -4, 0 and +2.5 uA in periods 16 to 19. Each level is set 250 ns before
* its sampling phase, while A holds.
vsig    sig 0 pwl(0 0  9.75u 0  9.755u 4  10.75u 4  10.755u -4  11.75u -4  11.755u 4
+ 12.75u 4  12.755u -4  13.75u -4  13.755u 4  14.75u 4  14.755u -4  15.75u -4
+ 15.755u 4  16.75u 4  16.755u -4  17.75u -4  17.755u 0  18.75u 0  18.755u 2.5)

.options method=gear
.save v(vdd) v(xa.phh_b) v(xb.phh_b) v(xa.phe) v(xb.phe) i(vmp) i(vmn) i(vlp) i(vln)

.control
tran 0.5n 20.55u 0 20n

* Negative values are bracketed because compose reads "4 -4" as one difference.
compose levels values 4 (-4) 4 (-4) 4 (-4) 4 (-4) 0 2.5
meas tran supply find v(vdd) at=20u > /dev/null
let threshold = 0.9 * supply

* ------------------------------------------------------------------------------
* A into B, then B into its load, 1 ns before the receiver's S3 opens
* ------------------------------------------------------------------------------

* A hands its sample of period n to B until B's S3 opens at n + 1 us + t_d,
* and B hands it on to the load until A's S3 opens half a period later.
echo "# kernelhold table func" > func.dat
echo "# columns stage level in_na out_na t_ns gate_v vdd_v" >> func.dat
echo "# kernelhold table power" > power.dat
echo "# columns level in_na out_na t_ns ramp_ns" >> power.dat
let k = 0
while k < 10
  let level = levels[k] * 1000

  let falling = (11 + k) * 1u - 100n
  meas tran opens when v(xb.phe)=$&threshold fall=1 td=$&falling > /dev/null
  let reading = opens - 1n
  meas tran ip find i(vmp) at=$&reading > /dev/null
  meas tran in find i(vmn) at=$&reading > /dev/null
  meas tran gate find v(xa.phh_b) at=$&reading > /dev/null
  let held = (in - ip) * 1e9
  let when = reading * 1e9
  if k < 8
    echo "$&k $&level $&held $&when 10000" >> power.dat
  end
  if k > 5
    echo "1 $&k $&level $&held $&when $&gate $&supply" >> func.dat
  end

  if k > 5
    let falling = (11.5 + k) * 1u - 100n
    meas tran opens when v(xa.phe)=$&threshold fall=1 td=$&falling > /dev/null
    let reading = opens - 1n
    meas tran ip find i(vlp) at=$&reading > /dev/null
    meas tran in find i(vln) at=$&reading > /dev/null
    meas tran gate find v(xb.phh_b) at=$&reading > /dev/null
    let held = (in - ip) * 1e9
    let when = reading * 1e9
    echo "2 $&k $&level $&held $&when $&gate $&supply" >> func.dat
  end

  let k = k + 1
end
echo "# end 8" >> func.dat
echo "# end 8" >> power.dat
.endc
.end

kernelhold lin: held current against input over 17 levels
* ------------------------------------------------------------------------------
* lin.sp  linearity and gain of cell A into cell B
* ------------------------------------------------------------------------------

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice
.include spice/kh_cell.spice
.include benches/rig.spice

* supply, clock and input
vsupply vdd 0 pwl(0 0 2u {vdd})
vpa     pa 0 pulse(0 1 0 1n 1n 499n 1u)

* Level k is sampled in period 6 + k and set 250 ns before, while A holds.
* The first sample is taken 4 us after the ramp, past the power-up time of a
* 2 us ramp at ss_cold.
vsig   sig 0 pwl(0 0  5.75u 0  5.755u 0  6.75u 0  6.755u -4  7.75u -4  7.755u 4  8.75u 4
+ 8.755u -2  9.75u -2  9.755u 2  10.75u 2  10.755u -3  11.75u -3  11.755u 3  12.75u 3
+ 12.755u -1  13.75u -1  13.755u 1  14.75u 1  14.755u -3.5  15.75u -3.5  15.755u 3.5
+ 16.75u 3.5  16.755u -2.5  17.75u -2.5  17.755u 2.5  18.75u 2.5  18.755u -1.5
+ 19.75u -1.5  19.755u 1.5  20.75u 1.5  20.755u -0.5  21.75u -0.5  21.755u 0.5)

.options method=gear
.save v(vdd) v(xa.phh_b) v(xb.phe) i(vmp) i(vmn)

.control
tran 0.5n 23.05u 0 20n

* Negative values are bracketed because compose reads "0 -4" as one difference.
compose levels values 0 (-4) 4 (-2) 2 (-3) 3 (-1) 1 (-3.5) 3.5 (-2.5) 2.5 (-1.5) 1.5 (-0.5) 0.5
meas tran supply find v(vdd) at=23u > /dev/null
let threshold = 0.9 * supply

* ------------------------------------------------------------------------------
* Readings 1 ns before B's early switch opens
* ------------------------------------------------------------------------------

* B is still diode-connected and settled on A's current there. Once B's S1
* has opened, the joined drain node floats and the reading would hold part
* of B's own injection.

echo "# kernelhold table lin" > lin.dat
echo "# columns level in_na out_na t_ns gate_v vdd_v" >> lin.dat
let k = 0
while k < 17
  let falling = (7 + k) * 1u - 100n
  meas tran opens when v(xb.phe)=$&threshold fall=1 td=$&falling > /dev/null
  let reading = opens - 1n
  meas tran ip find i(vmp) at=$&reading > /dev/null
  meas tran in find i(vmn) at=$&reading > /dev/null
  meas tran gate find v(xa.phh_b) at=$&reading > /dev/null
  let level = levels[k] * 1000
  let held = (in - ip) * 1e9
  let when = reading * 1e9
  echo "$&k $&level $&held $&when $&gate $&supply" >> lin.dat
  let k = k + 1
end
echo "# end 17" >> lin.dat
.endc
.end

kernelhold sine: 64 held samples of a full-scale sine at 484.375 kHz
* ------------------------------------------------------------------------------
* sine.sp  coherent record of a held full-scale sine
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

* 31/64 MHz, so the 64 samples span exactly 31 periods of the sine. It starts
* from zero at 4.5 us, while A holds, so that the sample of period 5 leaves A
* on the sine before the record. Sample k is taken in period 6 + k, 4 us
* after the ramp as in lin.
vsig    sig 0 sin(0 4 484.375k 4.5u)

* A tenfold tighter reltol moved H3 by 0.06 dB at tt, and a 1 ns step cap by
* 0.2 dB. H2 read from -120 to -113 dBc over the three settings, so it is
* not resolved.
.options method=gear reltol=3e-4
.save v(vdd) v(sig) v(clka) v(xa.phs_b) v(xa.phh_b) v(xb.phe) i(vmp) i(vmn)
+     v(xa.xcore.sp) v(xa.xcore.sn)

.control
tran 0.5n 70.05u 0 5n

meas tran supply find v(vdd) at=70u > /dev/null
let half = 0.5 * supply
let threshold = 0.9 * supply

* ------------------------------------------------------------------------------
* Sampling instants and readings
* ------------------------------------------------------------------------------

* The clock edge and S1's opening are measured from the start of each period,
* because meas keeps seven digits of an absolute time (10 ps past 10 us) and
* the input must be read where the fit places it. The clock edge is clka at
* half the supply, and S1 opens when phs_b rises through it. Readings are
* taken 1 ns before B's early switch opens, as in lin.

echo "# kernelhold table sine" > sine.dat
echo "# columns k period_ns edge_ns open_ns in_na out_na t_ns gate_v vdd_v" >> sine.dat
let k = 0
while k < 64
  let start = (6 + k) * 1u
  let late = start + 400n
  meas tran edge trig at=$&start targ v(clka) val=$&half fall=1 td=$&late > /dev/null
  meas tran open trig at=$&start targ v(xa.phs_b) val=$&half rise=1 td=$&late > /dev/null
  meas tran input find v(sig) when v(xa.phs_b)=$&half rise=1 td=$&late > /dev/null

  let falling = start + 1u - 100n
  meas tran opens when v(xb.phe)=$&threshold fall=1 td=$&falling > /dev/null
  let reading = opens - 1n
  meas tran ip find i(vmp) at=$&reading > /dev/null
  meas tran in find i(vmn) at=$&reading > /dev/null
  meas tran gate find v(xa.phh_b) at=$&reading > /dev/null

  let period = start * 1e9
  let edge_ns = edge * 1e9
  let open_ns = open * 1e9
  let in_na = input * 1000
  let held = (in - ip) * 1e9
  let when = reading * 1e9
  echo "$&k $&period $&edge_ns $&open_ns $&in_na $&held $&when $&gate $&supply" >> sine.dat
  let k = k + 1
end
echo "# end 64" >> sine.dat

* ------------------------------------------------------------------------------
* Waveforms for the sampling windows
* ------------------------------------------------------------------------------

* The source resistors carry the memory currents, as in acq.
let source = v(xa.xcore.sp) - v(xa.xcore.sn)
wrdata sine_wave.dat v(sig) source v(xa.phs_b)
.endc
.end

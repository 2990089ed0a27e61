kernelhold offset: held current of cell A at zero input
* ------------------------------------------------------------------------------
* offset.sp  one mismatch sample a run
* ------------------------------------------------------------------------------

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice
.include spice/kh_cell.spice
.include benches/rig.spice

* A fast ramp powers the cell up a period earlier than the 2 us ramp of the
* other benches. The reading in period 5 agrees within 0.06 nA with those of
* periods 6 to 11 of a longer run (seeds 1 and 2), and period 4 is 5 nA off.
vsupply vdd 0 pwl(0 0 0.5u {vdd})
vpa     pa 0 pulse(0 1 0 1n 1n 499n 1u)
vsig    sig 0 dc 0

.options method=gear
.save v(vdd) v(xb.phe) i(vmp) i(vmn)

.control
tran 1n 5.05u 0 20n
meas tran supply find v(vdd) at=5u > /dev/null
let threshold = 0.9 * supply

* read 1 ns before B's S3 opens, while B is still diode-connected
meas tran opens when v(xb.phe)=$&threshold fall=1 td=4.9u > /dev/null
let reading = opens - 1n
meas tran ip find i(vmp) at=$&reading > /dev/null
meas tran in find i(vmn) at=$&reading > /dev/null
let ioff_na = (in - ip) * 1e9
echo "ioff_na = $&ioff_na"
.endc
.end

kernelhold power: supply power of cell A and its reference
* ------------------------------------------------------------------------------
* power.sp  average power over five periods after 10 us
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

* a full-scale square input, new level every period
vsig    sig 0 pulse(-4 4 3.75u 5n 5n 995n 2u)

.options method=gear
.save v(vdd) i(vma)

.control
tran 1n 15.1u 0 20n
let supplied = v(vdd) * i(vma)
meas tran cell_w avg supplied from=10u to=15u > /dev/null
meas tran supply find v(vdd) at=15u > /dev/null
let p_uw = (cell_w + supply * 1u) * 1e6
echo "p_uw = $&p_uw"
.endc
.end

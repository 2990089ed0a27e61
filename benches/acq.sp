kernelhold acq: acquisition of an 8 uA differential step in operation
* ------------------------------------------------------------------------------
* acq.sp  memory current from -4 to +4 uA as sampling starts
* ------------------------------------------------------------------------------

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice
.include spice/kh_cell.spice
.include benches/rig.spice

vsupply vdd 0 pwl(0 0 2u {vdd})

* Five normal periods, the last sampling -4 uA, then a 2 us sampling phase
* from 6 us, 4 us after the ramp and past the power-up time of a 2 us ramp
* at ss_cold.
vpa     pa 0 pwl(0 0  1n 1  500n 1  501n 0  1u 0  1.001u 1  1.5u 1  1.501u 0  2u 0
+ 2.001u 1  2.5u 1  2.501u 0  3u 0  3.001u 1  3.5u 1  3.501u 0  4u 0  4.001u 1
+ 4.5u 1  4.501u 0  5u 0  5.001u 1  5.5u 1  5.501u 0  6u 0  6.001u 1  8u 1  8.001u 0)

* Each level is set while A holds, so the +4 uA reaches A through the input
* switch as it starts to sample, as in operation.
vsig    sig 0 pwl(0 0  4.75u 0  4.755u -4  5.75u -4  5.755u 4)

* A step cap above 5 ns shortens t_acq, by 28 ns at 20 ns.
.options method=gear
.save v(xa.xcore.sp) v(xa.xcore.sn) v(clka) v(xa.phs_b) v(vdd)

.control
tran 0.5n 8.05u 0 5n

* The sampling phase starts at the clock edge, and S1 closes when its gate
* falls through half the supply.
meas tran supply find v(vdd) at=5.9u > /dev/null
let half = 0.5 * supply
meas tran edge when v(clka)=$&half rise=1 td=5.9u > /dev/null
meas tran closes when v(xa.phs_b)=$&half fall=1 td=5.9u > /dev/null
let edge_ns = edge * 1e9
let closes_ns = closes * 1e9

* The source resistors carry the memory currents, so their differential
* voltage tracks the memory current.
let source = v(xa.xcore.sp) - v(xa.xcore.sn)
wrdata acq_wave.dat source
echo "# kernelhold table acq" > acq.dat
echo "# columns edge_ns s1_close_ns phase_end_ns step_na" >> acq.dat
echo "$&edge_ns $&closes_ns 7999 8000" >> acq.dat
echo "# end 1" >> acq.dat
.endc
.end

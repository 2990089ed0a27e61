kernelhold acq: acquisition of an 8 uA differential step
* ------------------------------------------------------------------------------
* acq.sp  memory current after a -4 to +4 uA step
* ------------------------------------------------------------------------------

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice
.include spice/kh_cell.spice
.include benches/rig.spice

vsupply vdd 0 pwl(0 0 2u {vdd})

* six normal periods, then a 2 us sampling phase from 6 us, 4 us after the
* ramp and past the power-up time of a 2 us ramp at ss_cold
vpa     pa 0 pwl(0 0  1n 1  500n 1  501n 0  1u 0  1.001u 1  1.5u 1  1.501u 0  2u 0
+ 2.001u 1  2.5u 1  2.501u 0  3u 0  3.001u 1  3.5u 1  3.501u 0  4u 0  4.001u 1
+ 4.5u 1  4.501u 0  5u 0  5.001u 1  5.5u 1  5.501u 0  6u 0  6.001u 1  8u 1  8.001u 0)

* step midpoint at 6.3025 us
vsig    sig 0 pwl(0 0  5.75u 0  5.755u -4  6.3u -4  6.305u 4)

* A step cap above 5 ns shortens t_acq, by 28 ns at 20 ns.
.options method=gear
.save v(xa.xcore.sp) v(xa.xcore.sn)

.control
tran 0.5n 8.05u 0 5n

* The source resistors carry the memory currents, so their differential
* voltage tracks the memory current.
let source = v(xa.xcore.sp) - v(xa.xcore.sn)
wrdata acq_wave.dat source
echo "# kernelhold table acq" > acq.dat
echo "# columns step_mid_ns phase_end_ns step_na" >> acq.dat
echo "6302.5 7999 8000" >> acq.dat
echo "# end 1" >> acq.dat
.endc
.end

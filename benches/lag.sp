kernelhold lag: tracking lag while sampling at the sine's frequency
* ------------------------------------------------------------------------------
* lag.sp  tracking lag at 484.375 kHz against the input level
* ------------------------------------------------------------------------------

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice
.include benches/model_rig.spice

* In hold the loop returns X to its frozen value, and the gate follows by
* (1 + Co1/C1) of X's move, so V_G - 1.149 V_X is the value that is held.
* Co1/C1 is 96.3 fF over 646.1 fF, the noise testbench's reading at tt.

.control
set num_threads=1
set xshare = 1.149
alter vlevel ac = 1
op
let supply = v(vdd)
alter vphs dc = 0
alter vphe dc = $&supply
alter vpheb dc = 0
alter vphh dc = $&supply

* S3 ties X to Y while sampling, so the DC inductors are cut short. A
* linear sweep of two points gives one, hence three.
alter lxp = 1n
alter lxn = 1n

* ------------------------------------------------------------------------------
* Lag of a side and of the difference at three levels
* ------------------------------------------------------------------------------

* Results are kept in shell variables, because vectors stay behind in the
* plot of the run that made them.
foreach x -4 0 4
  alter vlevel dc = $x
  ac lin 3 1k 484.375k
  let w = 2 * pi * frequency
  let heldp = v(xcore.gp) - $xshare * v(xpc)
  let heldd = v(xcore.gp) - v(xcore.gn) - $xshare * (v(xpc) - v(xnc))
  let lagp = -ph(heldp / heldp[0]) / w * 1e9
  let lagd = -ph(heldd / heldd[0]) / w * 1e9
  let lagg = -ph(v(xcore.gp) / v(xcore.gp)[0]) / w * 1e9
  let side = real(lagp[2])
  let diff = real(lagd[2])
  let gate = real(lagg[2])
  if $x = -4
    set side_m4 = "$&side"
    set gate_m4 = "$&gate"
  end
  if $x = 0
    set side_0 = "$&side"
    set diff_0 = "$&diff"
    set gate_0 = "$&gate"
  end
  if $x = 4
    set side_p4 = "$&side"
    set diff_p4 = "$&diff"
    set gate_p4 = "$&gate"
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Odd and even parts of side p's held lag over +-4 uA, and the even part of
* the differential lag, which sets the third harmonic of a sine.
let side_odd = ($side_p4 - $side_m4) / 2
let side_even = ($side_p4 + $side_m4) / 2 - $side_0
let diff_even = $diff_p4 - $diff_0
let gate_odd = ($gate_p4 - $gate_m4) / 2
let gate_even = ($gate_p4 + $gate_m4) / 2 - $gate_0
echo "held_lag_ns = $diff_0"
echo "held_lag_even_ns = $&diff_even"
echo "side_lag_ns = $side_0"
echo "side_lag_odd_ns = $&side_odd"
echo "side_lag_even_ns = $&side_even"
echo "gate_lag_ns = $gate_0"
echo "gate_lag_odd_ns = $&gate_odd"
echo "gate_lag_even_ns = $&gate_even"
.endc
.end

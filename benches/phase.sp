kernelhold phase: switch timing of cell A and its margins against cell B
* ------------------------------------------------------------------------------
* phase.sp  phase generator timing in the two-cell rig
* ------------------------------------------------------------------------------

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice
.include spice/kh_cell.spice
.include benches/rig.spice

* supply, clock and input
vsupply vdd 0 pwl(0 0 0.5u {vdd})
vpa     pa 0 pulse(0 1 0 1n 1n 499n 1u)
vsig    sig 0 dc 0

* At the default reltol the slow delay-chain edges moved the margins by up to
* 0.7 ns and the skew by 0.1 ns. At 1e-4 every margin is within 0.03 ns, and
* the skew within 1 ps, of a run at 1e-5. Gear agreed within 0.03 ns and took
* a third longer, and a 5 ns step cap runs faster than 1 ns or 20 ns.
.options method=trap reltol=1e-4
.save v(vdd) v(vdda) v(clka) v(clkb) v(men)
+     v(xa.phs_b) v(xa.phe) v(xa.phe_b) v(xa.phh_b)
+     v(xb.phs_b) v(xb.phe) v(xb.phe_b) v(xb.phh_b)

.control

* Every inner net of kh_phase in cells A and B, for tcl/phase.tcl
set inner = ( ckb ck ckd1 ckd2 ckd3 ckd hold_en hold_en_stack samp_b samp_stack samp1 samp2 samp3 samp4 samp5 early early_stack early_b early_tg hold_b hold_stack hold1 hold2 hold3 )
foreach net $inner
  save v(xa.xphase.$net) v(xb.xphase.$net)
end

* ------------------------------------------------------------------------------
* Miller on
* ------------------------------------------------------------------------------

* Period 2 is read, because the switch loads still settle from the ramp. Its
* figures are within 0.02 ns, and its skew within 0.5 ps, of period 3.
tran 0.1n 2.6u 0 5n
meas tran supply find v(vdd) at=2.5u > /dev/null
let lo  = 0.1 * supply
let mid = 0.5 * supply
let hi  = 0.9 * supply

* A's clock rises at 2 us while B's falls, and falls at 2.5 us.
let rise_from = 1.95u
let fall_from = 2.45u

* Every figure is a difference taken with trig and targ, because a time from
* "when" keeps seven digits.

* sampling end and hold start
meas tran t_d     trig v(clka)     val=$&mid fall=1 td=$&fall_from targ v(xa.phe)   val=$&mid fall=1 td=$&fall_from > /dev/null
meas tran t_e     trig v(xa.phe)   val=$&mid fall=1 td=$&fall_from targ v(xa.phs_b) val=$&mid rise=1 td=$&fall_from > /dev/null
meas tran t_no    trig v(xa.phs_b) val=$&mid rise=1 td=$&fall_from targ v(xa.phh_b) val=$&mid fall=1 td=$&fall_from > /dev/null
meas tran guard_e trig v(xa.phe)   val=$&lo  fall=1 td=$&fall_from targ v(xa.phs_b) val=$&lo  rise=1 td=$&fall_from > /dev/null
meas tran guard_end trig v(xa.phs_b) val=$&hi rise=1 td=$&fall_from targ v(xa.phh_b) val=$&hi fall=1 td=$&fall_from > /dev/null

* hold end and sampling start
meas tran t_ho    trig v(clka)     val=$&mid rise=1 td=$&rise_from targ v(xa.phh_b) val=$&mid rise=1 td=$&rise_from > /dev/null
meas tran t_no_start trig v(xa.phh_b) val=$&mid rise=1 td=$&rise_from targ v(xa.phs_b) val=$&mid fall=1 td=$&rise_from > /dev/null
meas tran guard_start trig v(xa.phh_b) val=$&hi rise=1 td=$&rise_from targ v(xa.phs_b) val=$&hi fall=1 td=$&rise_from > /dev/null
meas tran window  trig v(xa.phs_b) val=$&mid fall=1 td=$&rise_from targ v(xa.phs_b) val=$&mid rise=1 td=$&fall_from > /dev/null

* A delivers into B from 2 us, and B delivers into its load from 2.5 us.
meas tran ho_margin trig v(xb.phs_b) val=$&mid rise=1 td=$&rise_from targ v(xa.phh_b) val=$&mid rise=1 td=$&rise_from > /dev/null
meas tran pass      trig v(xb.phh_b) val=$&mid rise=1 td=$&fall_from targ v(xa.phh_b) val=$&mid fall=1 td=$&fall_from > /dev/null

* phe_b against phe, on the rising and the falling edge of phe_b
meas tran skew_r trig v(xa.phe) val=$&mid fall=1 td=$&fall_from targ v(xa.phe_b) val=$&mid rise=1 td=$&fall_from > /dev/null
meas tran skew_f trig v(xa.phe) val=$&mid rise=1 td=$&rise_from targ v(xa.phe_b) val=$&mid fall=1 td=$&rise_from > /dev/null

* output edges, 10 to 90 %
meas tran phs_b_tr trig v(xa.phs_b) val=$&lo rise=1 td=$&fall_from targ v(xa.phs_b) val=$&hi rise=1 td=$&fall_from > /dev/null
meas tran phs_b_tf trig v(xa.phs_b) val=$&hi fall=1 td=$&rise_from targ v(xa.phs_b) val=$&lo fall=1 td=$&rise_from > /dev/null
meas tran phe_tr   trig v(xa.phe)   val=$&lo rise=1 td=$&rise_from targ v(xa.phe)   val=$&hi rise=1 td=$&rise_from > /dev/null
meas tran phe_tf   trig v(xa.phe)   val=$&hi fall=1 td=$&fall_from targ v(xa.phe)   val=$&lo fall=1 td=$&fall_from > /dev/null
meas tran phh_b_tr trig v(xa.phh_b) val=$&lo rise=1 td=$&rise_from targ v(xa.phh_b) val=$&hi rise=1 td=$&rise_from > /dev/null
meas tran phh_b_tf trig v(xa.phh_b) val=$&hi fall=1 td=$&fall_from targ v(xa.phh_b) val=$&lo fall=1 td=$&fall_from > /dev/null

let t_d_ns         = t_d * 1e9
let t_e_ns         = t_e * 1e9
let t_no_ns        = t_no * 1e9
let t_ho_ns        = t_ho * 1e9
let t_ho_margin_ns = ho_margin * 1e9
let t_no_start_ns  = t_no_start * 1e9
let pass_margin_ns = pass * 1e9
let guard_e_ns     = guard_e * 1e9
let guard_end_ns   = guard_end * 1e9
let guard_start_ns = guard_start * 1e9
let window_ns      = window * 1e9
let edge_phs_b_ns  = phs_b_tr * 1e9
let edge_phe_ns    = phe_tr * 1e9
let edge_phh_b_ns  = phh_b_tr * 1e9
let skew_rise_ns   = skew_r * 1e9
let skew_fall_ns   = skew_f * 1e9
let skew_ns        = abs(skew_rise_ns)

* slower edge and larger skew
if phs_b_tf > phs_b_tr
  let edge_phs_b_ns = phs_b_tf * 1e9
end
if phe_tf > phe_tr
  let edge_phe_ns = phe_tf * 1e9
end
if phh_b_tf > phh_b_tr
  let edge_phh_b_ns = phh_b_tf * 1e9
end
if abs(skew_fall_ns) > skew_ns
  let skew_ns = abs(skew_fall_ns)
end

echo "t_d_ns = $&t_d_ns"
echo "t_e_ns = $&t_e_ns"
echo "t_no_ns = $&t_no_ns"
echo "t_ho_ns = $&t_ho_ns"
echo "t_ho_margin_ns = $&t_ho_margin_ns"
echo "t_no_start_ns = $&t_no_start_ns"
echo "pass_margin_ns = $&pass_margin_ns"
echo "guard_e_ns = $&guard_e_ns"
echo "guard_end_ns = $&guard_end_ns"
echo "guard_start_ns = $&guard_start_ns"
echo "window_ns = $&window_ns"
echo "edge_phs_b_ns = $&edge_phs_b_ns"
echo "edge_phe_ns = $&edge_phe_ns"
echo "edge_phh_b_ns = $&edge_phh_b_ns"
echo "skew_rise_ns = $&skew_rise_ns"
echo "skew_fall_ns = $&skew_fall_ns"
echo "skew_ns = $&skew_ns"

* ------------------------------------------------------------------------------
* Node voltages of both generators
* ------------------------------------------------------------------------------

* Every net of kh_phase in cells A and B, named a_NET and b_NET, for the rail
* excursions and gate-source voltages that tcl/phase.tcl reads against the
* generator's netlist.
set names = ( )
foreach net $inner
  let a_$net = v(xa.xphase.$net)
  let b_$net = v(xb.xphase.$net)
  set names = ( $names a_$net b_$net )
end
foreach net phs_b phe phe_b phh_b
  let a_$net = v(xa.$net)
  let b_$net = v(xb.$net)
  set names = ( $names a_$net b_$net )
end
let a_vdd = v(vdda)
let b_vdd = v(vdd)
let a_vss = 0 * v(vdd)
let b_vss = 0 * v(vdd)
let a_clk = v(clka)
let b_clk = v(clkb)
let a_men = v(men)
let b_men = v(men)
set names = ( $names a_vdd b_vdd a_vss b_vss a_clk b_clk a_men b_men )
set wr_vecnames
set wr_singlescale
wrdata phase_nodes.dat $names

* ------------------------------------------------------------------------------
* Miller off
* ------------------------------------------------------------------------------

* The generator holds its outputs from the first period on, so the run ends
* after both clock edges of period 1.
alter vmen dc=0
tran 0.1n 1.6u 0 5n
meas tran phe_low   min v(xa.phe)   from=0.95u to=1.6u > /dev/null
meas tran phe_b_top max v(xa.phe_b) from=0.95u to=1.6u > /dev/null
echo "phe_off_min_v = $&phe_low"
echo "phe_b_off_max_v = $&phe_b_top"
.endc
.end

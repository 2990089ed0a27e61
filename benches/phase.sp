kernelhold phase generator: timing, guards and supply current
* ------------------------------------------------------------------------------
* phase.sp  timing bench of the phase generator
* ------------------------------------------------------------------------------

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

Vsup   vdd   0  pwl(0 0 10u {vdd})
Vidd   vdd   vdd_on   0
Vss    vss   0  0

* The clock keeps its full level while the supply ramps, as it would from a
* chip clock tree that is already up.
Vclk   clk_src  0  pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk   clk_src  clk      1k
Rclk2  clk_src  clk_off  1k

* The cell's switch channels and wells sit on the core's nodes, so ideal
* sources stand in for them here.
Vdp    ndp   0  0.95
Vx     nx    0  0.55

* ------------------------------------------------------------------------------
* Miller on
* ------------------------------------------------------------------------------

xdut   vdd_on vss clk vdd phs_b phe phh_b phe_b  kh_phase

* S1, S2
XS1    ndp phs_b ndp ndp  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=4
+      ad=0.2436 as=0.3654 pd=2.84 ps=4.26 nrd=0.1726 nrs=0.1726
XS2    ndp phs_b ndp ndp  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=4
+      ad=0.2436 as=0.3654 pd=2.84 ps=4.26 nrd=0.1726 nrs=0.1726

* S3, S4
XS3    nx  phe   nx  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=2
+      ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0.3452 nrs=0.3452
XS4    nx  phe   nx  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=2
+      ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0.3452 nrs=0.3452

* S3, S4 dummies
XD3    nx  phe_b nx  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XD4    nx  phe_b nx  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* Sout
XSo1   ndp phh_b ndp ndp  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XSo2   ndp phh_b ndp ndp  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* wire estimates
Cw_phs_b  phs_b  0  10f
Cw_phe    phe    0  10f
Cw_phe_b  phe_b  0  10f
Cw_phh_b  phh_b  0  10f

* ------------------------------------------------------------------------------
* Miller off
* ------------------------------------------------------------------------------

xoff   vdd vss clk_off 0 phs_b_off phe_off phh_b_off phe_b_off  kh_phase

* S1, S2
XT1    ndp phs_b_off ndp ndp  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=4
+      ad=0.2436 as=0.3654 pd=2.84 ps=4.26 nrd=0.1726 nrs=0.1726
XT2    ndp phs_b_off ndp ndp  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=4
+      ad=0.2436 as=0.3654 pd=2.84 ps=4.26 nrd=0.1726 nrs=0.1726

* S3, S4
XT3    nx  phe_off   nx  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=2
+      ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0.3452 nrs=0.3452
XT4    nx  phe_off   nx  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=2
+      ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0.3452 nrs=0.3452

* S3, S4 dummies
XE3    nx  phe_b_off nx  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
XE4    nx  phe_b_off nx  vss  sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* Sout
XTo1   ndp phh_b_off ndp ndp  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XTo2   ndp phh_b_off ndp ndp  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* wire estimates
Cw_phs_b_off  phs_b_off  0  10f
Cw_phe_off    phe_off    0  10f
Cw_phe_b_off  phe_b_off  0  10f
Cw_phh_b_off  phh_b_off  0  10f

* ------------------------------------------------------------------------------
* Measurements on the second period after the ramp
* ------------------------------------------------------------------------------

* The default reltol misplaced the slow delay-chain edges by up to 0.9 ns and
* the skew by 0.2 ns. At 1e-4 the skew is within 2 ps, and every margin within
* 0.1 ns, of a run at 1e-5 with a 50 ps step.
.options reltol=1e-4
.tran 0.1n 12.6u 0 1n
.save v(vdd) v(clk) v(phs_b) v(phe) v(phe_b) v(phh_b) v(phe_off) v(phe_b_off) i(Vidd)

.control
run

* Raw crossings go to /dev/null so that the log carries the figures alone.
meas tran supply find v(vdd) at=12.4u > /dev/null
let lo  = 0.1*supply
let mid = 0.5*supply
let hi  = 0.9*supply
let rise_from = 11.4u
let fall_from = 11.9u
let period_end = 12.5u

* clock edges
meas tran clk_r     when v(clk)=$&mid   rise=1 from=$&rise_from > /dev/null
meas tran clk_f     when v(clk)=$&mid   fall=1 from=$&fall_from > /dev/null

* sampling end and hold start
meas tran phe_f     when v(phe)=$&mid   fall=1 from=$&fall_from > /dev/null
meas tran phs_b_r   when v(phs_b)=$&mid rise=1 from=$&fall_from > /dev/null
meas tran phh_b_f   when v(phh_b)=$&mid fall=1 from=$&fall_from > /dev/null
meas tran phe_f10   when v(phe)=$&lo    fall=1 from=$&fall_from > /dev/null
meas tran phs_b_r10 when v(phs_b)=$&lo  rise=1 from=$&fall_from > /dev/null
meas tran phs_b_r90 when v(phs_b)=$&hi  rise=1 from=$&fall_from > /dev/null
meas tran phh_b_f90 when v(phh_b)=$&hi  fall=1 from=$&fall_from > /dev/null

* hold end and sampling start
meas tran phh_b_r   when v(phh_b)=$&mid rise=1 from=$&rise_from > /dev/null
meas tran phs_b_f   when v(phs_b)=$&mid fall=1 from=$&rise_from > /dev/null
meas tran phh_b_r90 when v(phh_b)=$&hi  rise=1 from=$&rise_from > /dev/null
meas tran phs_b_f90 when v(phs_b)=$&hi  fall=1 from=$&rise_from > /dev/null

* phe_b against phe, on the rising and the falling edge of phe_b
* Taken as trig and targ, because a time from "when" keeps only seven digits,
* which is 10 ps this late in the run.
meas tran skew_r trig v(phe) val=$&mid fall=1 from=$&fall_from targ v(phe_b) val=$&mid rise=1 from=$&fall_from > /dev/null
meas tran skew_f trig v(phe) val=$&mid rise=1 from=$&rise_from targ v(phe_b) val=$&mid fall=1 from=$&rise_from > /dev/null

* output edges, 10 to 90 %
meas tran phs_b_tr trig v(phs_b) val=$&lo rise=1 from=$&fall_from targ v(phs_b) val=$&hi rise=1 from=$&fall_from > /dev/null
meas tran phs_b_tf trig v(phs_b) val=$&hi fall=1 from=$&rise_from targ v(phs_b) val=$&lo fall=1 from=$&rise_from > /dev/null
meas tran phe_tr   trig v(phe)   val=$&lo rise=1 from=$&rise_from targ v(phe)   val=$&hi rise=1 from=$&rise_from > /dev/null
meas tran phe_tf   trig v(phe)   val=$&hi fall=1 from=$&fall_from targ v(phe)   val=$&lo fall=1 from=$&fall_from > /dev/null
meas tran phh_b_tr trig v(phh_b) val=$&lo rise=1 from=$&rise_from targ v(phh_b) val=$&hi rise=1 from=$&rise_from > /dev/null
meas tran phh_b_tf trig v(phh_b) val=$&hi fall=1 from=$&fall_from targ v(phh_b) val=$&lo fall=1 from=$&fall_from > /dev/null

* supply current and the Miller-off levels
meas tran idd       avg i(Vidd)      from=$&clk_r to=$&period_end > /dev/null
meas tran phe_low   min v(phe_off)   from=$&clk_r to=$&period_end > /dev/null
meas tran phe_b_top max v(phe_b_off) from=$&clk_r to=$&period_end > /dev/null

* figures
let t_d_ns          = (phe_f - clk_f)*1e9
let t_e_ns          = (phs_b_r - phe_f)*1e9
let t_no_ns         = (phh_b_f - phs_b_r)*1e9
let t_ho_ns         = (phh_b_r - clk_r)*1e9
let t_ho_margin_ns  = t_ho_ns - (phs_b_r - clk_f)*1e9
let t_no_start_ns   = (phs_b_f - phh_b_r)*1e9
let pass_margin_ns  = (phh_b_f - clk_f)*1e9 - t_ho_ns
let guard_e_ns      = (phs_b_r10 - phe_f10)*1e9
let guard_end_ns    = (phh_b_f90 - phs_b_r90)*1e9
let guard_start_ns  = (phs_b_f90 - phh_b_r90)*1e9
let window_ns       = (phs_b_r - phs_b_f)*1e9
let edge_phs_b_ns   = phs_b_tr*1e9
let edge_phe_ns     = phe_tr*1e9
let edge_phh_b_ns   = phh_b_tr*1e9
if phs_b_tf > phs_b_tr
  let edge_phs_b_ns = phs_b_tf*1e9
end
if phe_tf > phe_tr
  let edge_phe_ns = phe_tf*1e9
end
if phh_b_tf > phh_b_tr
  let edge_phh_b_ns = phh_b_tf*1e9
end
let skew_rise_ns    = skew_r*1e9
let skew_fall_ns    = skew_f*1e9
let skew_ns         = abs(skew_rise_ns)
if abs(skew_fall_ns) > skew_ns
  let skew_ns = abs(skew_fall_ns)
end
let idd_ua          = idd*1e6
let phe_off_min_v   = phe_low
let phe_b_off_max_v = phe_b_top

echo "t_d_ns = $&t_d_ns"
echo "t_e_ns = $&t_e_ns"
echo "pass_margin_ns = $&pass_margin_ns"
echo "t_no_ns = $&t_no_ns"
echo "t_ho_ns = $&t_ho_ns"
echo "t_ho_margin_ns = $&t_ho_margin_ns"
echo "t_no_start_ns = $&t_no_start_ns"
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
echo "idd_ua = $&idd_ua"
echo "phe_off_min_v = $&phe_off_min_v"
echo "phe_b_off_max_v = $&phe_b_off_max_v"
.endc

.end

* ------------------------------------------------------------------------------
* rig.spice  two-cell testbench: steered input, cell A, cell B, loads
* ------------------------------------------------------------------------------
*
* The including deck supplies vdd, the normalised clock pa (1 while A
* samples), the Miller enable level pm and the input sig in volts per uA of
* differential current.

.include benches/replica.spice

* ------------------------------------------------------------------------------
* References, clocks and enable
* ------------------------------------------------------------------------------

irefa  vdd  irefa  1u
irefb  vdd  irefb  1u
irefs  vdd  irefs  1u
irefl  vdd  irefl  1u

bclka  clka_d 0 v = v(vdd) * v(pa)
bclkb  clkb_d 0 v = v(vdd) * (1 - v(pa))
rclka  clka_d clka 1k
rclkb  clkb_d clkb 1k
rclks  clkb_d clks 1k
rclkd  clka_d clkd 1k

vmen   pm 0 dc 1
bmen   men_d 0 v = v(vdd) * v(pm)
rmen   men_d men 1k

* ------------------------------------------------------------------------------
* Input: +-sig/2 uA a side, 50 MOhm each, steered between A and a replica
* ------------------------------------------------------------------------------

gsp    0  sp  sig 0 0.5u
gsn    sn 0   sig 0 0.5u
rsp    sp 0   50meg
rsn    sn 0   50meg

* The switch into A is a previous cell's output switch, on B's clock. The
* dump switch closes on A's own hold phase, which makes before the switch
* into A breaks and breaks after it makes, so the 50 MOhm node never floats.
xsteer vdd 0 clks men steer_s_b steer_e steer_h_b steer_e_b  kh_phase
xdump  vdd 0 clkd men dump_s_b dump_e dump_h_b dump_e_b     kh_phase
xswap  ap steer_h_b sp ap sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xswan  an steer_h_b sn an sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xswrp  rp dump_h_b  sp rp sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xswrn  rn dump_h_b  sn rn sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepin vdd 0 irefs rp rn                             kh_replica

* ------------------------------------------------------------------------------
* Cell A into cell B, crossed, and B into its load
* ------------------------------------------------------------------------------

vma    vdd vdda 0
xa     vdda 0 irefa clka men ap an aop aon           kh_cell
vmp    aop bn 0
vmn    aon bp 0
xb     vdd 0 irefb clkb men bp bn bop bon            kh_cell
vlp    bop ln 0
vln    bon lp 0
xload  vdd 0 irefl lp ln                             kh_replica

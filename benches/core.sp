kh_core bench: memory cell A with Miller off, loaded by cell B
* ------------------------------------------------------------------------------
* core.sp  memory pair, sources and bias with Miller off
* ------------------------------------------------------------------------------
*
* Output sign: A's outp drives B's dn and A's outn drives B's dp, as between two
* cells. io is the current into B's dp minus that into B's dn, the input is the
* current into A's dp minus that into A's dn, and the gain is then +1.

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice

.options reltol=1e-5 abstol=1e-13 method=gear

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

* Cell A has its own supply so that its current can be read alone.
VDDA   vdda 0 PWL(0 0 10u {vdd})
VDDL   vddl 0 PWL(0 0 10u {vdd})

* Ideal 1 uA references, as the chip will supply
IREFA  vdda irefa 1u
IREFL  vddl irefl 1u

* ------------------------------------------------------------------------------
* Cell A
* ------------------------------------------------------------------------------

XBA  vdda 0 irefa vbpa vbpca vnca vcma ibna kh_bias
XSA  vdda dpa dna vbpa vbpca kh_src
XA   vdda 0 dpa dna outpa outna xpa xna ypa yna vnca phs_a vdda phh_a 0 kh_core

* OTA stand-ins: its output holds Y at vcm, its bias input is a diode to vss
EYAP ypa 0 vcma 0 1
EYAN yna 0 vcma 0 1
VIBA ibna ibda 0
XDA  ibda ibda 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+    nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Load side: bias, cell B (load) and cell D (input dump)
* ------------------------------------------------------------------------------

XBL  vddl 0 irefl vbpl vbpcl vncl vcml ibnl kh_bias
EYLP ypl 0 vcml 0 1
EYLN ynl 0 vcml 0 1
XDL  ibnl ibnl 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+    nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* B always samples, crossed to A
XSB  vddl dpb dnb vbpl vbpcl kh_src
XB   vddl 0 dpb dnb dpb dnb xpb xnb ypl ynl vncl 0 vddl vddl 0 kh_core
VOP  outpa dnb 0
VON  outna dpb 0

* D takes the input while A holds
XSD  vddl dpd dnd vbpl vbpcl kh_src
XD   vddl 0 dpd dnd dpd dnd xpd xnd ypl ynl vncl 0 vddl vddl 0 kh_core

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

* Pulse sources stand in for kh_phase. A samples until 16 us and then for
* half of each period from 16.5 us on (clock falls at 16 us + k us). S1 opens
* 5 ns after the fall, Sout closes 5 ns later, Sout opens 8 ns after the rise
* and S1 closes 5 ns later. All edges 1 ns.
VPHS phs_a 0 PULSE(0 {vdd} 16.005u 1n 1n 0.507u 1u)
VPHH phh_a 0 PULSE({vdd} 0 16.010u 1n 1n 0.497u 1u)

* Input steering on the load cell's clock: into A while A samples, into D
* while A holds. The D switch closes 2 ns before the A switch opens and opens
* 2 ns after it closes, because a break of even a few ns lets the 50 MOhm
* source forward-bias the switch junctions.
VINA phin_a 0 PULSE(0 {vdd} 16.008u 1n 1n 0.501u 1u)
VIND phin_d 0 PULSE({vdd} 0 16.006u 1n 1n 0.505u 1u)

* ------------------------------------------------------------------------------
* Input current
* ------------------------------------------------------------------------------

* -4 uA until the step at 14 us, +4 uA for the acquisition and the first hold,
* then one level a period, changed in the middle of A's hold (5 ns edges).
IINP 0 inp PWL(0 -2u 14u -2u 14.005u 2u
+  16.250u 2u 16.255u -2u   17.250u -2u 17.255u 0
+  18.250u 0 18.255u 1u     19.250u 1u 19.255u -1u
+  20.250u -1u 20.255u 1.5u 21.250u 1.5u 21.255u -0.5u
+  22.250u -0.5u 22.255u 0.5u  23.250u 0.5u 23.255u -1.5u)
IINN 0 inn PWL(0 2u 14u 2u 14.005u -2u
+  16.250u -2u 16.255u 2u   17.250u 2u 17.255u 0
+  18.250u 0 18.255u -1u    19.250u -1u 19.255u 1u
+  20.250u 1u 20.255u -1.5u 21.250u -1.5u 21.255u 0.5u
+  22.250u 0.5u 22.255u -0.5u  23.250u -0.5u 23.255u 1.5u)
RINP inp 0 50MEG
RINN inn 0 50MEG
CWIP inp 0 10f
CWIN inn 0 10f

* Steering switches, pfet_01v8_lvt like Sout with the well on the cell's drain
XIAP dpa phin_a inp dpa sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58
+    pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XIAN dna phin_a inn dna sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58
+    pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XIDP dpd phin_d inp dpd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58
+    pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XIDN dnd phin_d inn dnd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58
+    pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Cells E, F and G: drain resistance and gate capacitance in hold
* ------------------------------------------------------------------------------

* G is a quiet 10 uA diode reference for F's gates and drains
XSG  vddl dpg dng vbpl vbpcl kh_src
XG   vddl 0 dpg dng dpg dng xpg xng ypl ynl vncl 0 vddl vddl 0 kh_core

* F holds with its gates forced to G's, so only the two devices set its drain
* current. The drain step is differential so that it does not move vnc and vcm.
VSTP step 0 PWL(0 -50m 15.5u -50m 15.51u 50m)
XSF  vddl dpf dnf vbpl vbpcl kh_src
XF   vddl 0 dpf dnf tpf tnf xpf xnf ypl ynl vncl vddl vddl 0 0 kh_core
EGFP xf.gp 0 xg.gp 0 1
EGFN xf.gn 0 xg.gn 0 1
BFP  tpfs 0 V = v(xg.gp) + v(step)
BFN  tnfs 0 V = v(xg.gn) - v(step)
VFP  tpfs tpf 0
VFN  tnfs tnf 0

* F's two halves alone on the same drain step: a source, and a memory branch
* with its output switch shorted.
XSFS vddl dpfs dnfs vbpl vbpcl kh_src
VFSP tpfs dpfs 0
VFSN tnfs dnfs 0
XFM  vddl 0 tpfm tnfm tpfm tnfm xpfm xnfm ypl ynl vncl vddl vddl 0 0 kh_core
EGMP xfm.gp 0 xg.gp 0 1
EGMN xfm.gn 0 xg.gn 0 1
VFMP tpfs tpfm 0
VFMN tnfs tnfm 0

* E samples its own 10 uA until 15 us and then holds its gates on C1 and C3,
* with the same drain step, so that the S1 well on dp also couples the step
* into the gate as it does in a Miller-off hold.
XSE  vddl dpe dne vbpl vbpcl kh_src
XE   vddl 0 dpe dne tpe tne xpe xne ype ynl vncl phs_e vddl phh_e 0 kh_core
VPSE phs_e 0 PULSE(0 {vdd} 15.000u 1n 1n 10u 20u)
VPHE phh_e 0 PULSE({vdd} 0 15.005u 1n 1n 10u 20u)
BEP  tpes 0 V = v(xg.gp) + v(step)
BEN  tnes 0 V = v(xg.gn) - v(step)
VEP  tpes tpe 0
VEN  tnes tne 0

* Gate capacitance: 12 fC into E's held gate at 16.2 us. The source names E's
* inner net xe.gp, which ngspice joins to that node.
ICAL 0 xe.gp PULSE(0 10u 16.2u 0.2n 0.2n 1n 1)
EYEP ype 0 vcml 0 1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(dpa) v(dna) v(xa.gp) v(xa.gn) v(xa.mp) v(xa.sp) v(xsa.ap) v(xsa.bp)
.save v(vdda) v(vbpa) v(vbpca) v(vnca) v(vcma) v(ibna) v(dpb) v(dnb) v(xe.gp)
.save i(vdda) i(vop) i(von) i(vfp) i(vfn) i(vep) i(ven) i(viba) v(xba.ns)
.save i(vfsp) i(vfsn) i(vfmp) i(vfmn)
.save @m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xa.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xsa.xm1.msky130_fd_pr__pfet_01v8[vdsat] @m.xsa.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xsa.xm2.msky130_fd_pr__pfet_01v8[id]
.save @m.xba.xm3.msky130_fd_pr__nfet_01v8[vdsat]

.control
tran 1n 24.6u

* --- held output, read 2 ns before Sout opens ----------------------------------
let io = (i(von) - i(vop)) * 1e6
meas tran io0 find io at=16.506u > /dev/null
meas tran io1 find io at=17.506u > /dev/null
meas tran io2 find io at=18.506u > /dev/null
meas tran io3 find io at=19.506u > /dev/null
meas tran io4 find io at=20.506u > /dev/null
meas tran io5 find io at=21.506u > /dev/null
meas tran io6 find io at=22.506u > /dev/null
meas tran io7 find io at=23.506u > /dev/null
meas tran io8 find io at=24.506u > /dev/null
echo "io_p4_ua = $&io0"
echo "io_m4_ua = $&io1"
echo "io_0_ua = $&io2"
echo "io_p2_ua = $&io3"
echo "io_m2_ua = $&io4"
echo "io_p3_ua = $&io5"
echo "io_m1_ua = $&io6"
echo "io_p1_ua = $&io7"
echo "io_m3_ua = $&io8"

* --- best line over the inputs 4 -4 0 2 -2 3 -1 1 -3 uA (their sum is zero) -----
let sxy = 4*io0 - 4*io1 + 2*io3 - 2*io4 + 3*io5 - io6 + io7 - 3*io8
let sy = io0 + io1 + io2 + io3 + io4 + io5 + io6 + io7 + io8
let gain = sxy / 60
let offset = sy / 9
let d0 = abs(io0 - 4*gain - offset)
let d1 = abs(io1 + 4*gain - offset)
let d2 = abs(io2 - offset)
let d3 = abs(io3 - 2*gain - offset)
let d4 = abs(io4 + 2*gain - offset)
let d5 = abs(io5 - 3*gain - offset)
let d6 = abs(io6 + gain - offset)
let d7 = abs(io7 - gain - offset)
let d8 = abs(io8 + 3*gain - offset)
compose devs values $&d0 $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d7 $&d8
let dev_na = vecmax(devs) * 1e3
let offset_na = offset * 1e3
echo "gain = $&gain"
echo "offset_na = $&offset_na"
echo "dev_max_na = $&dev_na"

* --- gate steps when S1 opens, and the charge they imply -----------------------
meas tran cal0 find v(xe.gp) at=16.19u > /dev/null
meas tran cal1 find v(xe.gp) at=16.25u > /dev/null
let cg_ff = 12 / (cal1 - cal0)
echo "cg_ff = $&cg_ff"
let vgsum = v(xa.gp) + v(xa.gn)
let vgdif = v(xa.gp) - v(xa.gn)
meas tran gp_p4 find v(xa.gp) at=16.004u > /dev/null
meas tran gn_p4 find v(xa.gn) at=16.004u > /dev/null
meas tran gp_m4 find v(xa.gp) at=17.004u > /dev/null
meas tran gn_m4 find v(xa.gn) at=17.004u > /dev/null
meas tran s0_p4 find vgsum at=16.004u > /dev/null
meas tran s1_p4 find vgsum at=16.0075u > /dev/null
meas tran f0_p4 find vgdif at=16.004u > /dev/null
meas tran f1_p4 find vgdif at=16.0075u > /dev/null
meas tran s0_m4 find vgsum at=17.004u > /dev/null
meas tran s1_m4 find vgsum at=17.0075u > /dev/null
meas tran f0_m4 find vgdif at=17.004u > /dev/null
meas tran f1_m4 find vgdif at=17.0075u > /dev/null
let cm_p4 = (s1_p4 - s0_p4) / 2 * 1e3
let dm_p4 = (f1_p4 - f0_p4) * 1e3
let cm_m4 = (s1_m4 - s0_m4) / 2 * 1e3
let dm_m4 = (f1_m4 - f0_m4) * 1e3
let qcm_p4 = cm_p4 * cg_ff * 1e-3
let qdm_p4 = dm_p4 / 2 * cg_ff * 1e-3
let qcm_m4 = cm_m4 * cg_ff * 1e-3
let qdm_m4 = dm_m4 / 2 * cg_ff * 1e-3
echo "vg_p_at_p4 = $&gp_p4"
echo "vg_n_at_p4 = $&gn_p4"
echo "vg_p_at_m4 = $&gp_m4"
echo "vg_n_at_m4 = $&gn_m4"
echo "step_cm_p4_mv = $&cm_p4"
echo "step_dm_p4_mv = $&dm_p4"
echo "step_cm_m4_mv = $&cm_m4"
echo "step_dm_m4_mv = $&dm_m4"
echo "q_cm_p4_fc = $&qcm_p4"
echo "q_dm_p4_fc = $&qdm_p4"
echo "q_cm_m4_fc = $&qcm_m4"
echo "q_dm_m4_fc = $&qdm_m4"

* --- acquisition of the -4 to +4 uA step (midpoint 14.0025 us) ----------------
let imem = (@m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xa.xm2.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
meas tran ifinal find imem at=16.004u > /dev/null
let err = abs(imem - ifinal)
meas tran tlast when err=0.008 cross=last from=14.0025u to=16.004u > /dev/null
meas tran t400 when err=0.4 cross=last from=14.0025u to=16.004u > /dev/null
meas tran t40 when err=0.04 cross=last from=14.0025u to=16.004u > /dev/null
let tacq = (tlast - 14.0025u) * 1e9
let tau = (t40 - t400) / ln(10) * 1e9
echo "imem_final_ua = $&ifinal"
echo "t_acq_ns = $&tacq"
echo "tau_ns = $&tau"

* --- stack at +4 uA, 12 uA side, sampling (16.004 us) and hold (16.506 us) -----
let mpm = v(xsa.ap) - v(xsa.bp) - abs(@m.xsa.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let mpc = v(xsa.bp) - v(dpa) - abs(@m.xsa.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mnc = v(dpa) - v(xa.mp) - @m.xa.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mnt = v(xa.mp) - v(xa.sp) - @m.xa.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran v_ap find v(xsa.ap) at=16.004u > /dev/null
meas tran v_bp find v(xsa.bp) at=16.004u > /dev/null
meas tran v_dp find v(dpa) at=16.004u > /dev/null
meas tran v_mp find v(xa.mp) at=16.004u > /dev/null
meas tran v_sp find v(xa.sp) at=16.004u > /dev/null
meas tran v_dph find v(dpa) at=16.506u > /dev/null
meas tran v_mph find v(xa.mp) at=16.506u > /dev/null
echo "v_src_s = $&v_ap"
echo "v_casc_s = $&v_bp"
echo "v_dp_s = $&v_dp"
echo "v_mid_s = $&v_mp"
echo "v_res_s = $&v_sp"
meas tran v_sup find v(vdda) at=16.004u > /dev/null
let v_res = (v_sp + v_sup - v_ap) * 1e3
echo "v_resistors_mv = $&v_res"
echo "v_dp_h = $&v_dph"
echo "v_mid_h = $&v_mph"
meas tran a1 find mpm at=16.004u > /dev/null
meas tran a2 find mpc at=16.004u > /dev/null
meas tran a3 find mnc at=16.004u > /dev/null
meas tran a4 find mnt at=16.004u > /dev/null
meas tran b1 find mpm at=16.506u > /dev/null
meas tran b2 find mpc at=16.506u > /dev/null
meas tran b3 find mnc at=16.506u > /dev/null
meas tran b4 find mnt at=16.506u > /dev/null
let a1 = a1 * 1e3
let a2 = a2 * 1e3
let a3 = a3 * 1e3
let a4 = a4 * 1e3
let b1 = b1 * 1e3
let b2 = b2 * 1e3
let b3 = b3 * 1e3
let b4 = b4 * 1e3
echo "margin_psrc_s_mv = $&a1"
echo "margin_pcasc_s_mv = $&a2"
echo "margin_ncasc_s_mv = $&a3"
echo "margin_mem_s_mv = $&a4"
echo "margin_psrc_h_mv = $&b1"
echo "margin_pcasc_h_mv = $&b2"
echo "margin_ncasc_h_mv = $&b3"
echo "margin_mem_h_mv = $&b4"

* --- drain resistance in hold, 0.1 V apart ----------------------------------------
* Each side's step is 0.1 V, in opposite directions, so the difference of the
* two sides' currents moves by 0.2 V / R. Taking the difference also removes the
* slow drift of the load-side bias, which six sources load.
let fdif = i(vfp) - i(vfn)
let edif = i(vep) - i(ven)
let sdif = i(vfsp) - i(vfsn)
let mdif = i(vfmp) - i(vfmn)
meas tran f1 find fdif at=15.45u > /dev/null
meas tran f2 find fdif at=15.95u > /dev/null
meas tran e1 find edif at=15.45u > /dev/null
meas tran e2 find edif at=15.95u > /dev/null
meas tran s1 find sdif at=15.45u > /dev/null
meas tran s2 find sdif at=15.95u > /dev/null
meas tran m1 find mdif at=15.45u > /dev/null
meas tran m2 find mdif at=15.95u > /dev/null
let rout = 0.2 / abs(f2 - f1) * 1e-6
let rout_eff = 0.2 / abs(e2 - e1) * 1e-6
let rout_src = 0.2 / abs(s2 - s1) * 1e-6
let rout_mem = 0.2 / abs(m2 - m1) * 1e-6
echo "rout_mohm = $&rout"
echo "rout_src_mohm = $&rout_src"
echo "rout_mem_mohm = $&rout_mem"
echo "rout_eff_mohm = $&rout_eff"

* --- bias and supply ---------------------------------------------------------------
meas tran idd avg i(vdda) from=19u to=24u > /dev/null
meas tran isrc find @m.xsa.xm2.msky130_fd_pr__pfet_01v8[id] at=18.506u > /dev/null
meas tran iibn find i(viba) at=18.506u > /dev/null
meas tran vbp find v(vbpa) at=18.506u > /dev/null
meas tran vbpc find v(vbpca) at=18.506u > /dev/null
meas tran vnc find v(vnca) at=18.506u > /dev/null
meas tran vcm find v(vcma) at=18.506u > /dev/null
meas tran vibn find v(ibna) at=18.506u > /dev/null
let msink = v(vbpa) - v(xba.ns) - @m.xba.xm3.msky130_fd_pr__nfet_01v8[vdsat]
meas tran msink find msink at=18.506u > /dev/null
let msink_mv = msink * 1e3
let idd_ua = -idd * 1e6
let isrc_ua = abs(isrc) * 1e6
let ibn_ua = iibn * 1e6
echo "idd_ua = $&idd_ua"
echo "isrc_ua = $&isrc_ua"
echo "ibn_ua = $&ibn_ua"
echo "v_bp = $&vbp"
echo "v_bpc = $&vbpc"
echo "v_nc = $&vnc"
echo "v_cm = $&vcm"
echo "v_ibn = $&vibn"
echo "margin_sink_mv = $&msink_mv"
.endc
.end

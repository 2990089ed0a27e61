kernelhold ota: Miller amplifier gain, loop margins, noise and supply current
* ------------------------------------------------------------------------------
* ota.sp  kh_ota open loop, hold and sampling loops
* ------------------------------------------------------------------------------
*
* Each configuration is its own copy of kh_ota, so that one operating point and
* one AC sweep serve all of them.

.include build/sub/kh_core.spice
.include build/sub/kh_src.spice
.include build/sub/kh_ota.spice
.include build/sub/kh_bias.spice
.include build/sub/kh_phase.spice

.options sparse

* ------------------------------------------------------------------------------
* References
* ------------------------------------------------------------------------------

* Ideal vcm and ibn stand in for kh_bias.
VCM    vcm 0 0.55
VDD    vdd 0 {vdd}

* AC ground level of the memory gate while it samples
VGATE  vgate 0 0.65

* ------------------------------------------------------------------------------
* Core load model, one side
* ------------------------------------------------------------------------------

* Hold: S3 open, gate floating on its capacitors. RG only gives G a DC level.
.subckt hold_side g x y
C1     g x  0.8p
C3     g y  0.15p
CG     g 0  0.1p
RS3    x y  1G
RG     g 0  1T
.ends

* Sampling: S3 closed, gate held by the memory's diode connection
.subckt sample_side g x y vgate
C1     g x  0.8p
C3     g y  0.15p
CG     g 0  0.1p
RS3    x y  4k
RM     g vgate 33k
.ends

* ------------------------------------------------------------------------------
* Open loop, hold load, inputs driven from vcm
* ------------------------------------------------------------------------------

* No DC loop is needed because the copy is symmetric and its differential output
* rests at zero. A mismatch sample would rail it.
.subckt open_side g x y
C1     g x  0.8p
C3     g y  0.15p
CG     g 0  0.1p
RG     g 0  1T noisy=0
.ends

IBO    0 ibo 2u
XO     vdd 0 xop vcm yop yon yop yon vcm ibo kh_ota
VOP    xop vcm dc 0 ac 1
XOLP   gop xop yop open_side
XOLN   gon vcm yon open_side

* ------------------------------------------------------------------------------
* Noise in place, hold, one side driven in series with the amplifier input
* ------------------------------------------------------------------------------

* The load resistors are noiseless, so only the amplifier's own noise is referred.
.subckt quiet_side g x y
C1     g x  0.8p
C3     g y  0.15p
CG     g 0  0.1p
RS3    x y  1G noisy=0
RG     g 0  1T noisy=0
.ends

IBN    0 ibno 2u
XN     vdd 0 xnpa xnna ynp ynn ynp ynn vcm ibno kh_ota
VNP    xnpa xnp dc 0 ac 1
VNN    xnna xnn 0
XNLP   gnp xnp ynp quiet_side
XNLN   gnn xnn ynn quiet_side

* ------------------------------------------------------------------------------
* Hold, differential loop broken at the amplifier inputs
* ------------------------------------------------------------------------------

IBHV   0 ibhv 2u
XHV    vdd 0 xhvpa xhvna yhvp yhvn yhvp yhvn vcm ibhv kh_ota
VHVP   xhvpa xhvp dc 0 ac 1
VHVN   xhvna xhvn dc 0 ac 1 180
XHVLP  ghvp xhvp yhvp hold_side
XHVLN  ghvn xhvn yhvn hold_side

IBHI   0 ibhi 2u
XHI    vdd 0 xhipa xhina yhip yhin yhip yhin vcm ibhi kh_ota
VHIP   xhipa xhip 0
VHIN   xhina xhin 0
IHIP   0 xhip dc 0 ac 1
IHIN   0 xhin dc 0 ac 1 180
XHILP  ghip xhip yhip hold_side
XHILN  ghin xhin yhin hold_side

* ------------------------------------------------------------------------------
* Hold, CMFB loop broken at senp and senn
* ------------------------------------------------------------------------------

IBCV   0 ibcv 2u
XCV    vdd 0 xcvp xcvn ycvp ycvn scvp scvn vcm ibcv kh_ota
VCVP   scvp ycvp dc 0 ac 1
VCVN   scvn ycvn dc 0 ac 1
XCVLP  gcvp xcvp ycvp hold_side
XCVLN  gcvn xcvn ycvn hold_side

IBCI   0 ibci 2u
XCI    vdd 0 xcip xcin ycip ycin scip scin vcm ibci kh_ota
VCIP   scip ycip 0
VCIN   scin ycin 0
ICIP   0 ycip dc 0 ac 1
ICIN   0 ycin dc 0 ac 1
XCILP  gcip xcip ycip hold_side
XCILN  gcin xcin ycin hold_side

* ------------------------------------------------------------------------------
* Sampling, differential loop broken at the amplifier inputs
* ------------------------------------------------------------------------------

IBSV   0 ibsv 2u
XSV    vdd 0 xsvpa xsvna ysvp ysvn ysvp ysvn vcm ibsv kh_ota
VSVP   xsvpa xsvp dc 0 ac 1
VSVN   xsvna xsvn dc 0 ac 1 180
XSVLP  gsvp xsvp ysvp vgate sample_side
XSVLN  gsvn xsvn ysvn vgate sample_side

IBSI   0 ibsi 2u
XSI    vdd 0 xsipa xsina ysip ysin ysip ysin vcm ibsi kh_ota
VSIP   xsipa xsip 0
VSIN   xsina xsin 0
ISIP   0 xsip dc 0 ac 1
ISIN   0 xsin dc 0 ac 1 180
XSILP  gsip xsip ysip vgate sample_side
XSILN  gsin xsin ysin vgate sample_side

* ------------------------------------------------------------------------------
* Sampling, CMFB loop broken at senp and senn
* ------------------------------------------------------------------------------

IBMV   0 ibmv 2u
XMV    vdd 0 xmvp xmvn ymvp ymvn smvp smvn vcm ibmv kh_ota
VMVP   smvp ymvp dc 0 ac 1
VMVN   smvn ymvn dc 0 ac 1
XMVLP  gmvp xmvp ymvp vgate sample_side
XMVLN  gmvn xmvn ymvn vgate sample_side

IBMI   0 ibmi 2u
XMI    vdd 0 xmip xmin ymip ymin smip smin vcm ibmi kh_ota
VMIP   smip ymip 0
VMIN   smin ymin 0
IMIP   0 ymip dc 0 ac 1
IMIN   0 ymin dc 0 ac 1
XMILP  gmip xmip ymip vgate sample_side
XMILN  gmin xmin ymin vgate sample_side

* ------------------------------------------------------------------------------
* Start-up and supply current, sampling
* ------------------------------------------------------------------------------

VDDT   vddt 0 PWL(0 0 1u {vdd})
IBT    0 ibt 2u
XT     vddt 0 xtp xtn ytp ytn ytp ytn vcm ibt kh_ota
XTLP   gtp xtp ytp vgate sample_side
XTLN   gtn xtn ytn vgate sample_side

.control
set units = degrees

* ------------------------------------------------------------------------------
* Loop gains
* ------------------------------------------------------------------------------

* Each loop has a voltage-injection copy and a current-injection copy, combined
* as T = (Tv Ti - 1) / (Tv + Ti + 2), which stays exact at a MOS gate.
ac dec 40 1 1g

* open loop
let gain = -(v(yop) - v(yon))
let gain_mag = mag(gain)
meas ac gain_db find vdb(gain) at=10
meas ac ugf when gain_mag=1 fall=1

* hold, differential
let tv = -(v(xhvp) - v(xhvn)) / (v(xhvpa) - v(xhvna))
let ti = (2 + i(vhip) - i(vhin)) / (i(vhin) - i(vhip))
let t_hold = (tv*ti - 1) / (tv + ti + 2)
let t_hold_mag = mag(t_hold)
let t_hold_ph = cph(t_hold)
meas ac hold_ugf when t_hold_mag=1 fall=last
meas ac hold_ph find t_hold_ph at=hold_ugf

* hold, CMFB
let tv = -(v(ycvp) + v(ycvn)) / (v(scvp) + v(scvn))
let ti = (2 + i(vcip) + i(vcin)) / (-i(vcip) - i(vcin))
let t_cmfb = (tv*ti - 1) / (tv + ti + 2)
let t_cmfb_mag = mag(t_cmfb)
let t_cmfb_ph = cph(t_cmfb)
meas ac cmfb_ugf when t_cmfb_mag=1 fall=last
meas ac cmfb_ph find t_cmfb_ph at=cmfb_ugf

* sampling, differential, and the closed-loop response from the input source
let tv = -(v(xsvp) - v(xsvn)) / (v(xsvpa) - v(xsvna))
let ti = (2 + i(vsip) - i(vsin)) / (i(vsin) - i(vsip))
let t_sample = (tv*ti - 1) / (tv + ti + 2)
let t_sample_mag = mag(t_sample)
let t_sample_ph = cph(t_sample)
meas ac sample_ugf when t_sample_mag=1 fall=last
meas ac sample_ph find t_sample_ph at=sample_ugf
let closed = mag((v(ysvp) - v(ysvn)) / 2)
let closed_rel = closed / closed[0]
meas ac sample_bw when closed_rel=0.70711 fall=1

* sampling, CMFB
let tv = -(v(ymvp) + v(ymvn)) / (v(smvp) + v(smvn))
let ti = (2 + i(vmip) + i(vmin)) / (-i(vmip) - i(vmin))
let t_smcm = (tv*ti - 1) / (tv + ti + 2)
let t_smcm_mag = mag(t_smcm)
let t_smcm_ph = cph(t_smcm)
meas ac smcm_ugf when t_smcm_mag=1 fall=last
meas ac smcm_ph find t_smcm_ph at=smcm_ugf

let ugf_mhz = ugf / 1e6
let hold_ugf_mhz = hold_ugf / 1e6
let hold_pm_deg = 180 + hold_ph
let cmfb_ugf_mhz = cmfb_ugf / 1e6
let cmfb_pm_deg = 180 + cmfb_ph
let sample_ugf_mhz = sample_ugf / 1e6
let sample_pm_deg = 180 + sample_ph
let sample_bw_mhz = sample_bw / 1e6
let sample_cm_pm_deg = 180 + smcm_ph
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "hold_ugf_mhz = $&hold_ugf_mhz"
echo "hold_pm_deg = $&hold_pm_deg"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "sample_ugf_mhz = $&sample_ugf_mhz"
echo "sample_pm_deg = $&sample_pm_deg"
echo "sample_bw_mhz = $&sample_bw_mhz"
echo "sample_cm_pm_deg = $&sample_cm_pm_deg"

* ------------------------------------------------------------------------------
* Input-referred differential noise
* ------------------------------------------------------------------------------

noise v(yop, yon) vop lin 5 1meg 5meg
setplot noise1
let noise_1mhz_nv = inoise_spectrum[0] * 1e9
let noise_5mhz_nv = inoise_spectrum[4] * 1e9
echo "noise_1mhz_nv = $&noise_1mhz_nv"
echo "noise_5mhz_nv = $&noise_5mhz_nv"

* in place, which adds the divider of the input capacitance against the core
noise v(ynp, ynn) vnp lin 5 1meg 5meg
setplot noise3
let noise_hold_1mhz_nv = inoise_spectrum[0] * 1e9
let noise_hold_5mhz_nv = inoise_spectrum[4] * 1e9
echo "noise_hold_1mhz_nv = $&noise_hold_1mhz_nv"
echo "noise_hold_5mhz_nv = $&noise_hold_5mhz_nv"

* ------------------------------------------------------------------------------
* Supply current and output common mode after start-up
* ------------------------------------------------------------------------------

tran 10n 20u
meas tran idd avg i(vddt) from=15u to=20u
meas tran ycm find v(ytp) at=20u
meas tran ycn find v(ytn) at=20u
meas tran vref find v(vcm) at=20u
let idd_ua = -idd * 1e6
let vcm_err_mv = ((ycm + ycn) / 2 - vref) * 1e3
echo "idd_ua = $&idd_ua"
echo "vcm_err_mv = $&vcm_err_mv"
.endc

* ------------------------------------------------------------------------------
* static.spice  cell A from its blocks, switch gates held by sources
* ------------------------------------------------------------------------------
*
* The switch gates (vphs, vphe, vpheb, vphh) are altered by the deck between
* the sampling and the hold configuration. The zero sources at the amplifier
* inputs, the CMFB sense inputs and the outputs are loop breaks and
* ammeters for the pm and noise testbenches.

.include benches/replica.spice

vsupply vdd 0 {vdd}
irefa   vdd irefa 1u
irefl   vdd irefl 1u

xbias  vdd 0 irefa vbp vbpc vnc vcm ibn              kh_bias
xsrc   vdd dp dn vbp vbpc                            kh_src
xcore  vdd 0 dp dn op on xpc xnc yp yn vnc
+      phs_b phe phh_b phe_b                         kh_core
xota   vdd 0 xpo xno yp yn senp senn vcm ibn         kh_ota

vphs   phs_b 0 dc 0
vphe   phe   0 dc 0
vphh   phh_b 0 dc 0
vpheb  phe_b 0 dc 0

* The early switches leak at 125 C, so in hold the floating inputs would
* settle far from vcm and the operating point would not be the one that a
* hold phase starts from. These inductors close X to Y at DC only, as S3
* did while sampling, and are open from 1 Hz up.
lxp    yp xpo 1t
lxn    yn xno 1t

* amplifier inputs: + on the amplifier side, - on the core side
vbxp   xpo xpc  dc 0 ac 0
vbxn   xno xnc  dc 0 ac 0 180
ibxp   0   xpo  dc 0 ac 0
ibxn   0   xno  dc 0 ac 0 180

* CMFB sense inputs: + on the sense side, - on X
vbsp   senp xpc dc 0 ac 0
vbsn   senn xnc dc 0 ac 0
ibsp   0   senp dc 0 ac 0
ibsn   0   senn dc 0 ac 0

* outputs into a replica of the next cell, crossed
vop    op lon dc 0
von    on lop dc 0
xload  vdd 0 irefl lop lon                           kh_replica

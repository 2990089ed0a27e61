* ------------------------------------------------------------------------------
* replica.spice  diode-connected replica load with its own source
* ------------------------------------------------------------------------------

.subckt kh_replica vdd vss iref inp inn
xbias vdd vss iref vbp vbpc vnc vcm ibn              kh_bias
xsrc  vdd inp inn vbp vbpc                           kh_src
xcore vdd vss inp inn inp inn vcm vcm vcm vcm vnc
+     vss vdd vdd vss                                kh_core
.ends kh_replica

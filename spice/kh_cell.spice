* ------------------------------------------------------------------------------
* kh_cell.spice  one whole track-and-hold cell
* ------------------------------------------------------------------------------

.subckt kh_cell vdd vss iref clk men inp inn outp outn

* bias and clocks
xbias  vdd vss iref vbp vbpc vnc vcm ibn             kh_bias
xphase vdd vss clk men phs_b phe phh_b phe_b         kh_phase

* memory pair, its sources and the Miller amplifier
xsrc   vdd inp inn vbp vbpc                          kh_src
xcore  vdd vss inp inn outp outn xp xn yp yn vnc
+      phs_b phe phh_b phe_b                         kh_core
* The CMFB senses X, so in hold it keeps the gates' common mode through C1.
xota   vdd vss xp xn yp yn xp xn vcm ibn             kh_ota

.ends kh_cell

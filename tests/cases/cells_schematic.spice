* The cells of bench lin
* kh_core
.subckt kh_core vdd vss dp dn outp outn xp xn yp yn vnc phs_b phe phh_b phe_b
.ends
* kh_ota
.subckt kh_ota vdd vss xp xn yp yn senp senn vcm ibn
.ends

* The cells of bench lin
* kh_core, extracted by Magic
.subckt kh_core vdd vss dp dn outp outn xp xn yp yn vnc phs_b phe phh_b phe_b
X0 dp phs_b gp dp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends
* kh_phase
.subckt kh_phase vdd vss clk men phs_b phe phh_b phe_b
.ends
* kh_ota
.subckt kh_ota vdd vss xp xn yp yn senp senn vcm ibn
.ends

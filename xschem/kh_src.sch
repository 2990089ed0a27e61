v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
kh_src.sch  cascoded PMOS bias sources, 10 uA
------------------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=dp}
C {iopin.sym} -300 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vbp}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vbpc}
C {sky130_fd_pr/res_high_po.sym} 220 0 0 0 {name=R1 W=0.35 L=23.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=ap}
C {lab_pin.sym} 200 0 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=M1 L=0.5 W=120 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l4 sig_type=std_logic lab=ap}
C {lab_pin.sym} 180 250 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 280 0 1 {name=l6 sig_type=std_logic lab=bp}
C {lab_pin.sym} 220 250 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=M3 L=1 W=64 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l8 sig_type=std_logic lab=bp}
C {lab_pin.sym} 180 500 0 0 {name=l9 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 220 530 0 1 {name=l10 sig_type=std_logic lab=dp}
C {lab_pin.sym} 220 500 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 920 0 0 0 {name=R2 W=0.35 L=23.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=an}
C {lab_pin.sym} 900 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M2 L=0.5 W=120 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l15 sig_type=std_logic lab=an}
C {lab_pin.sym} 880 250 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 280 0 1 {name=l17 sig_type=std_logic lab=bn}
C {lab_pin.sym} 920 250 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=M4 L=1 W=64 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l19 sig_type=std_logic lab=bn}
C {lab_pin.sym} 880 500 0 0 {name=l20 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 920 530 0 1 {name=l21 sig_type=std_logic lab=dn}
C {lab_pin.sym} 920 500 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {----------------------------------------
p side
----------------------------------------} 140 -130 0 0 0.3 0.3 {}
T {24 kOhm, the most the ss_cold stack allows} 260 -20 0 0 0.25 0.25 {}
T {60 fingers at L 0.5 keep vbp above 0.2 V at ss_cold} 270 230 0 0 0.25 0.25 {}
T {wide for margin at ss_cold, L 1 for noise and drain resistance} 270 480 0 0 0.25 0.25 {}
T {----------------------------------------
n side
----------------------------------------} 840 -130 0 0 0.3 0.3 {}
T {24 kOhm, the most the ss_cold stack allows} 960 -20 0 0 0.25 0.25 {}
T {60 fingers at L 0.5 keep vbp above 0.2 V at ss_cold} 970 230 0 0 0.25 0.25 {}
T {wide for margin at ss_cold, L 1 for noise and drain resistance} 970 480 0 0 0.25 0.25 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
kh_bias.sch  replica bias, cascode and common-mode references
------------------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=iref}
C {opin.sym} -300 120 0 0 {name=p4 lab=vbp}
C {opin.sym} -300 160 0 0 {name=p5 lab=vbpc}
C {opin.sym} -300 200 0 0 {name=p6 lab=vnc}
C {opin.sym} -300 240 0 0 {name=p7 lab=vcm}
C {opin.sym} -300 280 0 0 {name=p8 lab=ibn}
C {sky130_fd_pr/res_high_po.sym} 220 0 0 0 {name=R1 W=0.35 L=149.59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 30 0 0 {name=l2 sig_type=std_logic lab=ng}
C {lab_pin.sym} 200 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l4 sig_type=std_logic lab=ng}
C {lab_pin.sym} 180 250 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 220 280 0 1 {name=l6 sig_type=std_logic lab=nr}
C {lab_pin.sym} 220 250 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l8 sig_type=std_logic lab=nr}
C {lab_pin.sym} 180 500 0 0 {name=l9 sig_type=std_logic lab=ng}
C {lab_pin.sym} 220 530 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 500 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M3 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 250 0 0 {name=l13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 520 280 0 1 {name=l14 sig_type=std_logic lab=ns}
C {lab_pin.sym} 520 250 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=M4 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l16 sig_type=std_logic lab=ns}
C {lab_pin.sym} 480 500 0 0 {name=l17 sig_type=std_logic lab=ng}
C {lab_pin.sym} 520 530 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 500 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 0 0 0 {name=R2 W=0.35 L=119.63 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l21 sig_type=std_logic lab=ra}
C {lab_pin.sym} 900 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=M5 L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l23 sig_type=std_logic lab=ra}
C {lab_pin.sym} 880 250 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 280 0 1 {name=l25 sig_type=std_logic lab=rb}
C {lab_pin.sym} 920 250 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 500 0 0 {name=M6 L=1 W=12.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l27 sig_type=std_logic lab=rb}
C {lab_pin.sym} 880 500 0 0 {name=l28 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 920 530 0 1 {name=l29 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 920 500 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 920 750 0 0 {name=R3 W=0.35 L=41.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 720 0 0 {name=l31 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 920 780 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 750 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 0 0 0 {name=R4 W=0.35 L=119.63 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -30 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l35 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1400 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 250 0 0 {name=M7 L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l37 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1380 250 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 280 0 1 {name=l39 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1420 250 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 500 0 0 {name=M8 L=1 W=12.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l41 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1380 500 0 0 {name=l42 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1420 530 0 1 {name=l43 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1420 500 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1920 0 0 0 {name=R5 W=0.35 L=240.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 30 0 0 {name=l46 sig_type=std_logic lab=va}
C {lab_pin.sym} 1900 0 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 250 0 0 {name=M9 L=0.5 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 220 0 1 {name=l48 sig_type=std_logic lab=va}
C {lab_pin.sym} 1880 250 0 0 {name=l49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1920 280 0 1 {name=l50 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1920 250 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 500 0 0 {name=M10 L=1 W=6.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l52 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1880 500 0 0 {name=l53 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1920 530 0 1 {name=l54 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1920 500 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 750 0 0 {name=M11 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 720 0 1 {name=l56 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1880 750 0 0 {name=l57 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1920 780 0 1 {name=l58 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1920 750 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 1000 0 0 {name=R6 W=0.35 L=401.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 970 0 0 {name=l60 sig_type=std_logic lab=vnr}
C {lab_pin.sym} 1920 1030 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1000 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 250 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=10 spiceprefix=X}
C {lab_pin.sym} 2400 220 0 1 {name=l63 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 2400 280 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 500 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=10 spiceprefix=X}
C {lab_pin.sym} 2400 470 0 1 {name=l65 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2400 530 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2920 0 0 0 {name=R7 W=0.35 L=240.22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2920 -30 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 30 0 0 {name=l68 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2900 0 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 250 0 0 {name=M12 L=0.5 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 220 0 1 {name=l70 sig_type=std_logic lab=ma}
C {lab_pin.sym} 2880 250 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2920 280 0 1 {name=l72 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2920 250 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 500 0 0 {name=M13 L=1 W=6.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 470 0 1 {name=l74 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2880 500 0 0 {name=l75 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 2920 530 0 1 {name=l76 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2920 500 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2920 1000 0 0 {name=R8 W=0.35 L=551 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2920 970 0 0 {name=l78 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2920 1030 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 1000 0 0 {name=l80 sig_type=std_logic lab=vss}
T {----------------------------------------
reference mirror
----------------------------------------} 140 -130 0 0 0.3 0.3 {}
T {cascode gate above the mirror gate} 260 -20 0 0 0.25 0.25 {}
T {input cascode} 270 230 0 0 0.25 0.25 {}
T {input, weak inversion} 270 480 0 0 0.25 0.25 {}
T {sink cascode, two copies of M1} 570 230 0 0 0.25 0.25 {}
T {replica sink, two copies of M2 for 2 uA} 570 480 0 0 0.25 0.25 {}
T {----------------------------------------
source replica, 1/5, 2 uA
----------------------------------------} 840 -130 0 0 0.3 0.3 {}
T {5 x source resistor, 2 uA halves the start-up time} 960 -20 0 0 0.25 0.25 {}
T {twelve source fingers, a fifth of the source} 970 230 0 0 0.25 0.25 {}
T {four cascode fingers, a fifth of the cascode} 970 480 0 0 0.25 0.25 {}
T {vbpc 85 mV above vbp splits the stack margin} 960 730 0 0 0.25 0.25 {}
T {----------------------------------------
ibn source, 1/5
----------------------------------------} 1340 -130 0 0 0.3 0.3 {}
T {5 x source resistor} 1460 -20 0 0 0.25 0.25 {}
T {twelve source fingers} 1470 230 0 0 0.25 0.25 {}
T {four cascode fingers} 1470 480 0 0 0.25 0.25 {}
T {----------------------------------------
vnc, 1 uA
----------------------------------------} 1840 -130 0 0 0.3 0.3 {}
T {10 x source resistor} 1960 -20 0 0 0.25 0.25 {}
T {six source fingers} 1970 230 0 0 0.25 0.25 {}
T {two cascode fingers} 1970 480 0 0 0.25 0.25 {}
T {long standard-Vt diode, T1 drain mid-window at 125 C} 1970 730 0 0 0.25 0.25 {}
T {400 kOhm, so vnc follows R_n over the corners} 1960 980 0 0 0.25 0.25 {}
T {----------------------------------------
vcm, 1 uA
----------------------------------------} 2840 -130 0 0 0.3 0.3 {}
T {own branch, so cascode edges on vnc stay off vcm} 2960 -60 0 0 0.25 0.25 {}
T {10 x source resistor} 2960 -20 0 0 0.25 0.25 {}
T {six source fingers} 2970 230 0 0 0.25 0.25 {}
T {two cascode fingers} 2970 480 0 0 0.25 0.25 {}
T {550 kOhm, vcm 0.55 V} 2960 980 0 0 0.25 0.25 {}
T {----------------------------------------
decoupling
----------------------------------------} 2340 -130 0 0 0.3 0.3 {}
T {holds vnc against the cascode drains} 2440 230 0 0 0.25 0.25 {}
T {holds vcm against clock edges} 2440 480 0 0 0.25 0.25 {}

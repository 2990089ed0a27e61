v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
kh_core.sch  memory pair, hold capacitors and switches
------------------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=dp}
C {iopin.sym} -300 120 0 0 {name=p4 lab=dn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=outp}
C {iopin.sym} -300 200 0 0 {name=p6 lab=outn}
C {opin.sym} -300 240 0 0 {name=p7 lab=xp}
C {opin.sym} -300 280 0 0 {name=p8 lab=xn}
C {ipin.sym} -300 320 0 0 {name=p9 lab=yp}
C {ipin.sym} -300 360 0 0 {name=p10 lab=yn}
C {ipin.sym} -300 400 0 0 {name=p11 lab=vnc}
C {ipin.sym} -300 440 0 0 {name=p12 lab=phs_b}
C {ipin.sym} -300 480 0 0 {name=p13 lab=phe}
C {ipin.sym} -300 520 0 0 {name=p14 lab=phh_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M7 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=dp}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=phh_b}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=dp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 250 0 0 {name=M5 L=0.35 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l5 sig_type=std_logic lab=dp}
C {lab_pin.sym} 180 250 0 0 {name=l6 sig_type=std_logic lab=phs_b}
C {lab_pin.sym} 220 280 0 1 {name=l7 sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 250 0 1 {name=l8 sig_type=std_logic lab=dp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l9 sig_type=std_logic lab=dp}
C {lab_pin.sym} 180 500 0 0 {name=l10 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 220 530 0 1 {name=l11 sig_type=std_logic lab=mp}
C {lab_pin.sym} 220 500 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 750 0 0 {name=M1 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=l13 sig_type=std_logic lab=mp}
C {lab_pin.sym} 180 750 0 0 {name=l14 sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 780 0 1 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 750 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 220 1000 0 0 {name=R1 W=0.35 L=10.09 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 970 0 0 {name=l17 sig_type=std_logic lab=sp}
C {lab_pin.sym} 220 1030 0 0 {name=l18 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 200 1000 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 250 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=12 spiceprefix=X}
C {lab_pin.sym} 700 220 0 1 {name=l20 sig_type=std_logic lab=gp}
C {lab_pin.sym} 700 280 0 1 {name=l21 sig_type=std_logic lab=xp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 500 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=3 spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l22 sig_type=std_logic lab=gp}
C {lab_pin.sym} 700 530 0 1 {name=l23 sig_type=std_logic lab=yp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 750 0 0 {name=M9 L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 720 0 1 {name=l24 sig_type=std_logic lab=yp}
C {lab_pin.sym} 660 750 0 0 {name=l25 sig_type=std_logic lab=phe}
C {lab_pin.sym} 700 780 0 1 {name=l26 sig_type=std_logic lab=xp}
C {lab_pin.sym} 700 750 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M8 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l38 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1480 0 0 0 {name=l39 sig_type=std_logic lab=phh_b}
C {lab_pin.sym} 1520 30 0 1 {name=l40 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 0 0 1 {name=l41 sig_type=std_logic lab=dn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 250 0 0 {name=M6 L=0.35 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l42 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1480 250 0 0 {name=l43 sig_type=std_logic lab=phs_b}
C {lab_pin.sym} 1520 280 0 1 {name=l44 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 250 0 1 {name=l45 sig_type=std_logic lab=dn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 500 0 0 {name=M4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l46 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1480 500 0 0 {name=l47 sig_type=std_logic lab=vnc}
C {lab_pin.sym} 1520 530 0 1 {name=l48 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1520 500 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 750 0 0 {name=M2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l50 sig_type=std_logic lab=mn}
C {lab_pin.sym} 1480 750 0 0 {name=l51 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1520 780 0 1 {name=l52 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1520 750 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1520 1000 0 0 {name=R2 W=0.35 L=10.09 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1520 970 0 0 {name=l54 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1520 1030 0 0 {name=l55 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1500 1000 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 250 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=12 spiceprefix=X}
C {lab_pin.sym} 2000 220 0 1 {name=l57 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2000 280 0 1 {name=l58 sig_type=std_logic lab=xn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 500 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=3 spiceprefix=X}
C {lab_pin.sym} 2000 470 0 1 {name=l59 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2000 530 0 1 {name=l60 sig_type=std_logic lab=yn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 750 0 0 {name=M10 L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 720 0 1 {name=l61 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1960 750 0 0 {name=l62 sig_type=std_logic lab=phe}
C {lab_pin.sym} 2000 780 0 1 {name=l63 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2000 750 0 1 {name=l64 sig_type=std_logic lab=vss}
T {----------------------------------------
p side
----------------------------------------} 140 -130 0 0 0.3 0.3 {}
T {Sout, 20 mV drop at 2 uA, ss_cold} 270 -20 0 0 0.25 0.25 {}
T {S1, four fingers for the Miller ratio} 270 230 0 0 0.25 0.25 {}
T {cascode, wide for low Vdsat} 270 480 0 0 0.25 0.25 {}
T {T1, 0.07 V overdrive, gm 160 uS} 270 730 0 0 0.25 0.25 {}
T {half of 22 kOhm, split to interleave} 260 980 0 0 0.25 0.25 {}
T {C1, 12 units of 53 fF, tau for acq at ss_hot} 740 230 0 0 0.25 0.25 {}
T {C3, 3 units of 53 fF} 740 480 0 0 0.25 0.25 {}
T {S3, two fingers, 0.2 V drive at ss_cold} 750 730 0 0 0.25 0.25 {}
T {----------------------------------------
n side
----------------------------------------} 1440 -130 0 0 0.3 0.3 {}
T {Sout, 20 mV drop at 2 uA, ss_cold} 1570 -20 0 0 0.25 0.25 {}
T {S2, four fingers for the Miller ratio} 1570 230 0 0 0.25 0.25 {}
T {cascode, wide for low Vdsat} 1570 480 0 0 0.25 0.25 {}
T {T2, 0.07 V overdrive, gm 160 uS} 1570 730 0 0 0.25 0.25 {}
T {half of 22 kOhm, split to interleave} 1560 980 0 0 0.25 0.25 {}
T {C2, 12 units of 53 fF, tau for acq at ss_hot} 2040 230 0 0 0.25 0.25 {}
T {C4, 3 units of 53 fF} 2040 480 0 0 0.25 0.25 {}
T {S4, two fingers, 0.2 V drive at ss_cold} 2050 730 0 0 0.25 0.25 {}
C {ipin.sym} -300 560 0 0 {name=p15 lab=phe_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1000 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 970 0 1 {name=l65 sig_type=std_logic lab=xp}
C {lab_pin.sym} 700 1030 0 1 {name=l66 sig_type=std_logic lab=xp}
C {lab_pin.sym} 660 1000 0 0 {name=l67 sig_type=std_logic lab=phe_b}
C {lab_pin.sym} 700 1000 0 1 {name=l68 sig_type=std_logic lab=vss}
T {S3 dummy, one finger, takes back its charge} 750 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 1000 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 970 0 1 {name=l69 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2000 1030 0 1 {name=l70 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1960 1000 0 0 {name=l71 sig_type=std_logic lab=phe_b}
C {lab_pin.sym} 2000 1000 0 1 {name=l72 sig_type=std_logic lab=vss}
T {S4 dummy, one finger, takes back its charge} 2050 990 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 220 1250 0 0 {name=R3 W=0.35 L=10.09 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 1220 0 0 {name=l73 sig_type=std_logic lab=sp1}
C {lab_pin.sym} 220 1280 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 1250 0 0 {name=l75 sig_type=std_logic lab=vss}
T {second half, 22 kOhm in all for the headroom at ss_cold} 260 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1520 1250 0 0 {name=R4 W=0.35 L=10.09 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1220 0 0 {name=l76 sig_type=std_logic lab=sn1}
C {lab_pin.sym} 1520 1280 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1250 0 0 {name=l78 sig_type=std_logic lab=vss}
T {second half, 22 kOhm in all for the headroom at ss_cold} 1560 1230 0 0 0.25 0.25 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
kh_phase.sch  non-overlapping switch phases for kernelhold
----------------------------------------------------------------} 0 -900 0 0 0.4 0.4 {}
C {iopin.sym} 40 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -620 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 -580 0 0 {name=p4 lab=men}
C {opin.sym} 40 -540 0 0 {name=p5 lab=phs_b}
C {opin.sym} 40 -500 0 0 {name=p6 lab=phe}
C {opin.sym} 40 -460 0 0 {name=p7 lab=phh_b}
T {Clock input} 300 -650 0 0 0.4 0.4 {}
L 4 240 -610 1360 -610 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -460 0 0 {name=MP1 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -490 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -430 0 1 {name=l2 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 280 -460 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 -460 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {L 0.25 against hot leakage} 470 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -350 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 -290 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -320 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 -320 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum logic} 470 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -460 0 0 {name=MP2 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -490 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -430 0 1 {name=l10 sig_type=std_logic lab=ck}
C {lab_pin.sym} 840 -460 0 0 {name=l11 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 880 -460 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {L 0.25 against hot leakage} 1030 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 -320 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -350 0 1 {name=l13 sig_type=std_logic lab=ck}
C {lab_pin.sym} 880 -290 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 -320 0 0 {name=l15 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 880 -320 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum logic} 1030 -330 0 0 0.2 0.2 {}
T {Hold end delay} 300 -190 0 0 0.4 0.4 {}
L 4 240 -150 4800 -150 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP3 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l18 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {quick reset of ckd1} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 140 0 0 {name=MN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 110 0 1 {name=l21 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 320 170 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 140 0 0 {name=l23 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 140 0 1 {name=l24 sig_type=std_logic lab=vss}
T {L 1 into C3 sets the Sout opening delay} 470 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 0 0 0 {name=MP4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 30 0 1 {name=l26 sig_type=std_logic lab=ckd2}
C {lab_pin.sym} 840 0 0 0 {name=l27 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 880 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {L 1 into C4, second part of that delay} 1030 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 140 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 110 0 1 {name=l29 sig_type=std_logic lab=ckd2}
C {lab_pin.sym} 880 170 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 140 0 0 {name=l31 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 880 140 0 1 {name=l32 sig_type=std_logic lab=vss}
T {quick reset} 1030 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 0 0 0 {name=MP5 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 30 0 1 {name=l34 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} 1400 0 0 0 {name=l35 sig_type=std_logic lab=ckd2}
C {lab_pin.sym} 1440 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {L 0.25 against hot leakage} 1590 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 140 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 110 0 1 {name=l37 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} 1440 170 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 140 0 0 {name=l39 sig_type=std_logic lab=ckd2}
C {lab_pin.sym} 1440 140 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum logic} 1590 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 0 0 0 {name=MP6 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 30 0 1 {name=l42 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1960 0 0 0 {name=l43 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} 2000 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {L 0.25 against hot leakage} 2150 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 140 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 110 0 1 {name=l45 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 2000 170 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 140 0 0 {name=l47 sig_type=std_logic lab=ckd3}
C {lab_pin.sym} 2000 140 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum logic} 2150 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 0 0 0 {name=MP7a L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 -30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 30 0 1 {name=l50 sig_type=std_logic lab=hold_en}
C {lab_pin.sym} 2520 0 0 0 {name=l51 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2560 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {weak, so the rise of hold_en stays off ckd} 2710 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=MP7b L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 30 0 1 {name=l54 sig_type=std_logic lab=hold_en}
C {lab_pin.sym} 3080 0 0 0 {name=l55 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 3120 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {L 0.25 against hot leakage} 3270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 140 0 0 {name=MN7a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 110 0 1 {name=l57 sig_type=std_logic lab=hold_en}
C {lab_pin.sym} 2560 170 0 1 {name=l58 sig_type=std_logic lab=hold_en_stack}
C {lab_pin.sym} 2520 140 0 0 {name=l59 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 2560 140 0 1 {name=l60 sig_type=std_logic lab=vss}
T {ckd, the later input, at the output} 2710 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 140 0 0 {name=MN7b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 110 0 1 {name=l61 sig_type=std_logic lab=hold_en_stack}
C {lab_pin.sym} 3120 170 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 140 0 0 {name=l63 sig_type=std_logic lab=ck}
C {lab_pin.sym} 3120 140 0 1 {name=l64 sig_type=std_logic lab=vss}
T {ck, the earlier input, at vss} 3270 130 0 0 0.2 0.2 {}
T {hold_en falls only once ckd has risen, so Sout
opens well after clk rises. The other cell's S1,
opened by the same edge, must be open by then.} 2500 260 0 0 0.25 0.25 {}
T {Sampling phase} 300 370 0 0 0.4 0.4 {}
L 4 240 410 4800 410 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 560 0 0 {name=MP8a L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 590 0 1 {name=l66 sig_type=std_logic lab=samp_b}
C {lab_pin.sym} 280 560 0 0 {name=l67 sig_type=std_logic lab=ck}
C {lab_pin.sym} 320 560 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {L 0.25 against hot leakage} 470 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 560 0 0 {name=MP8b L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 530 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 590 0 1 {name=l70 sig_type=std_logic lab=samp_b}
C {lab_pin.sym} 840 560 0 0 {name=l71 sig_type=std_logic lab=phh_b}
C {lab_pin.sym} 880 560 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {L 0.25 against hot leakage} 1030 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MN8a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l73 sig_type=std_logic lab=samp_b}
C {lab_pin.sym} 320 730 0 1 {name=l74 sig_type=std_logic lab=samp_stack}
C {lab_pin.sym} 280 700 0 0 {name=l75 sig_type=std_logic lab=phh_b}
C {lab_pin.sym} 320 700 0 1 {name=l76 sig_type=std_logic lab=vss}
T {phh_b, the later input, at the output} 470 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 700 0 0 {name=MN8b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 670 0 1 {name=l77 sig_type=std_logic lab=samp_stack}
C {lab_pin.sym} 880 730 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 700 0 0 {name=l79 sig_type=std_logic lab=ck}
C {lab_pin.sym} 880 700 0 1 {name=l80 sig_type=std_logic lab=vss}
T {ck, the earlier input, at vss} 1030 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 560 0 0 {name=MP9 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 530 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 590 0 1 {name=l82 sig_type=std_logic lab=samp1}
C {lab_pin.sym} 1400 560 0 0 {name=l83 sig_type=std_logic lab=samp_b}
C {lab_pin.sym} 1440 560 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {L 0.25 against hot leakage} 1590 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 700 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 670 0 1 {name=l85 sig_type=std_logic lab=samp1}
C {lab_pin.sym} 1440 730 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 700 0 0 {name=l87 sig_type=std_logic lab=samp_b}
C {lab_pin.sym} 1440 700 0 1 {name=l88 sig_type=std_logic lab=vss}
T {minimum logic} 1590 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 560 0 0 {name=MP10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 530 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 590 0 1 {name=l90 sig_type=std_logic lab=samp2}
C {lab_pin.sym} 1960 560 0 0 {name=l91 sig_type=std_logic lab=samp1}
C {lab_pin.sym} 2000 560 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {L 1 into C10 sets t_d} 2150 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 700 0 0 {name=MN10 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 670 0 1 {name=l93 sig_type=std_logic lab=samp2}
C {lab_pin.sym} 2000 730 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 700 0 0 {name=l95 sig_type=std_logic lab=samp1}
C {lab_pin.sym} 2000 700 0 1 {name=l96 sig_type=std_logic lab=vss}
T {L 1 into C10, sampling start} 2150 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 560 0 0 {name=MP11a L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 530 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 590 0 1 {name=l98 sig_type=std_logic lab=early}
C {lab_pin.sym} 2520 560 0 0 {name=l99 sig_type=std_logic lab=samp2}
C {lab_pin.sym} 2560 560 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {W 0.84 for a sharp early edge} 2710 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 560 0 0 {name=MP11b L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 530 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 590 0 1 {name=l102 sig_type=std_logic lab=early}
C {lab_pin.sym} 3080 560 0 0 {name=l103 sig_type=std_logic lab=men}
C {lab_pin.sym} 3120 560 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {W 0.84 for a sharp early edge} 3270 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 700 0 0 {name=MN11a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 670 0 1 {name=l105 sig_type=std_logic lab=early}
C {lab_pin.sym} 2560 730 0 1 {name=l106 sig_type=std_logic lab=early_stack}
C {lab_pin.sym} 2520 700 0 0 {name=l107 sig_type=std_logic lab=samp2}
C {lab_pin.sym} 2560 700 0 1 {name=l108 sig_type=std_logic lab=vss}
T {W 0.84 for the series pair} 2710 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 700 0 0 {name=MN11b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 670 0 1 {name=l109 sig_type=std_logic lab=early_stack}
C {lab_pin.sym} 3120 730 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 700 0 0 {name=l111 sig_type=std_logic lab=men}
C {lab_pin.sym} 3120 700 0 1 {name=l112 sig_type=std_logic lab=vss}
T {W 0.84 for the series pair} 3270 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 960 0 0 {name=MP12 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 990 0 1 {name=l114 sig_type=std_logic lab=samp3}
C {lab_pin.sym} 280 960 0 0 {name=l115 sig_type=std_logic lab=samp2}
C {lab_pin.sym} 320 960 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {L 1 into C12, sampling start} 470 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1100 0 0 {name=MN12 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l117 sig_type=std_logic lab=samp3}
C {lab_pin.sym} 320 1130 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1100 0 0 {name=l119 sig_type=std_logic lab=samp2}
C {lab_pin.sym} 320 1100 0 1 {name=l120 sig_type=std_logic lab=vss}
T {L 1 into C12 sets t_e} 470 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 960 0 0 {name=MP13 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 930 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 990 0 1 {name=l122 sig_type=std_logic lab=samp4}
C {lab_pin.sym} 840 960 0 0 {name=l123 sig_type=std_logic lab=samp3}
C {lab_pin.sym} 880 960 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {L 1, slow enough for samp3} 1030 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 1100 0 0 {name=MN13 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 1070 0 1 {name=l125 sig_type=std_logic lab=samp4}
C {lab_pin.sym} 880 1130 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1100 0 0 {name=l127 sig_type=std_logic lab=samp3}
C {lab_pin.sym} 880 1100 0 1 {name=l128 sig_type=std_logic lab=vss}
T {L 1, slow enough for samp3} 1030 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 960 0 0 {name=MP14 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 930 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 990 0 1 {name=l130 sig_type=std_logic lab=samp5}
C {lab_pin.sym} 1400 960 0 0 {name=l131 sig_type=std_logic lab=samp4}
C {lab_pin.sym} 1440 960 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {L 0.25 against hot leakage} 1590 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1100 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 1070 0 1 {name=l133 sig_type=std_logic lab=samp5}
C {lab_pin.sym} 1440 1130 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1100 0 0 {name=l135 sig_type=std_logic lab=samp4}
C {lab_pin.sym} 1440 1100 0 1 {name=l136 sig_type=std_logic lab=vss}
T {minimum logic} 1590 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 960 0 0 {name=MP15 L=0.25 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 930 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 990 0 1 {name=l138 sig_type=std_logic lab=phs_b}
C {lab_pin.sym} 1960 960 0 0 {name=l139 sig_type=std_logic lab=samp5}
C {lab_pin.sym} 2000 960 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {edge under 2 ns into the switches} 2150 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 1100 0 0 {name=MN15 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 1070 0 1 {name=l141 sig_type=std_logic lab=phs_b}
C {lab_pin.sym} 2000 1130 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1100 0 0 {name=l143 sig_type=std_logic lab=samp5}
C {lab_pin.sym} 2000 1100 0 1 {name=l144 sig_type=std_logic lab=vss}
T {edge under 2 ns into the switches} 2150 1090 0 0 0.2 0.2 {}
T {Hold phase} 300 1330 0 0 0.4 0.4 {}
L 4 240 1370 4800 1370 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1520 0 0 {name=MP16a L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1490 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1550 0 1 {name=l146 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 280 1520 0 0 {name=l147 sig_type=std_logic lab=hold_en}
C {lab_pin.sym} 320 1520 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {L 0.25 against hot leakage} 470 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 1520 0 0 {name=MP16b L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1490 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1550 0 1 {name=l150 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 840 1520 0 0 {name=l151 sig_type=std_logic lab=phs_b}
C {lab_pin.sym} 880 1520 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {W 0.42 keeps phs_b off hold_b} 1030 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1660 0 0 {name=MN16a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1630 0 1 {name=l153 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 320 1690 0 1 {name=l154 sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 280 1660 0 0 {name=l155 sig_type=std_logic lab=phs_b}
C {lab_pin.sym} 320 1660 0 1 {name=l156 sig_type=std_logic lab=vss}
T {phs_b, the later input, at the output} 470 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 1660 0 0 {name=MN16b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1630 0 1 {name=l157 sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 880 1690 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 1660 0 0 {name=l159 sig_type=std_logic lab=hold_en}
C {lab_pin.sym} 880 1660 0 1 {name=l160 sig_type=std_logic lab=vss}
T {hold_en, the earlier input, at vss} 1030 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 1520 0 0 {name=MP17 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 1490 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 1550 0 1 {name=l162 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1400 1520 0 0 {name=l163 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1440 1520 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {L 1 into C17 sets t_no} 1590 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1660 0 0 {name=MN17 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1440 1630 0 1 {name=l165 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1440 1690 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1660 0 0 {name=l167 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1440 1660 0 1 {name=l168 sig_type=std_logic lab=vss}
T {W 0.84 L 1 into C17, part of t_ho} 1590 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 1520 0 0 {name=MP18 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 1490 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 1550 0 1 {name=l170 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1960 1520 0 0 {name=l171 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 2000 1520 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {W 0.84 L 1 into C18, part of t_ho} 2150 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 1660 0 0 {name=MN18 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2000 1630 0 1 {name=l173 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 2000 1690 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 1660 0 0 {name=l175 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 2000 1660 0 1 {name=l176 sig_type=std_logic lab=vss}
T {L 1 into C18, part of t_no} 2150 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 1520 0 0 {name=MP19 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 1490 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 1550 0 1 {name=l178 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 2520 1520 0 0 {name=l179 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 2560 1520 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {L 0.25 against hot leakage} 2710 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1660 0 0 {name=MN19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 1630 0 1 {name=l181 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 2560 1690 0 1 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 1660 0 0 {name=l183 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 2560 1660 0 1 {name=l184 sig_type=std_logic lab=vss}
T {minimum logic} 2710 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1920 0 0 {name=MP20 L=0.25 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1890 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1950 0 1 {name=l186 sig_type=std_logic lab=phh_b}
C {lab_pin.sym} 280 1920 0 0 {name=l187 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 320 1920 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {edge under 2 ns into the switches} 470 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2060 0 0 {name=MN20 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2030 0 1 {name=l189 sig_type=std_logic lab=phh_b}
C {lab_pin.sym} 320 2090 0 1 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2060 0 0 {name=l191 sig_type=std_logic lab=hold3}
C {lab_pin.sym} 320 2060 0 1 {name=l192 sig_type=std_logic lab=vss}
T {edge under 2 ns into the switches} 470 2050 0 0 0.2 0.2 {}
C {opin.sym} 40 -420 0 0 {name=p8 lab=phe_b}
T {Early switch drivers} 300 2250 0 0 0.4 0.4 {}
L 4 240 2290 4800 2290 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2440 0 0 {name=MP21 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2410 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2470 0 1 {name=l202 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 280 2440 0 0 {name=l203 sig_type=std_logic lab=early}
C {lab_pin.sym} 320 2440 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {W 1, its delay copied by the TG} 470 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2580 0 0 {name=MN21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2550 0 1 {name=l205 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 320 2610 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2580 0 0 {name=l207 sig_type=std_logic lab=early}
C {lab_pin.sym} 320 2580 0 1 {name=l208 sig_type=std_logic lab=vss}
T {minimum logic} 470 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 2440 0 0 {name=MP22 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2410 0 1 {name=l209 sig_type=std_logic lab=early}
C {lab_pin.sym} 880 2470 0 1 {name=l210 sig_type=std_logic lab=early_tg}
C {lab_pin.sym} 840 2440 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2440 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {W 0.84 matches the MP21 delay} 1030 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 2580 0 0 {name=MN22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2550 0 1 {name=l213 sig_type=std_logic lab=early}
C {lab_pin.sym} 880 2610 0 1 {name=l214 sig_type=std_logic lab=early_tg}
C {lab_pin.sym} 840 2580 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 2580 0 1 {name=l216 sig_type=std_logic lab=vss}
T {minimum, TG with MP22} 1030 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 2440 0 0 {name=MP23 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 2410 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 2470 0 1 {name=l218 sig_type=std_logic lab=phe}
C {lab_pin.sym} 1400 2440 0 0 {name=l219 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 1440 2440 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {W 2.5 balances rise and fall} 1590 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 2580 0 0 {name=MN23 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 2550 0 1 {name=l221 sig_type=std_logic lab=phe}
C {lab_pin.sym} 1440 2610 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 2580 0 0 {name=l223 sig_type=std_logic lab=early_b}
C {lab_pin.sym} 1440 2580 0 1 {name=l224 sig_type=std_logic lab=vss}
T {edge under 0.3 ns into S3/S4} 1590 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 2440 0 0 {name=MP24 L=0.25 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 2410 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 2470 0 1 {name=l226 sig_type=std_logic lab=phe_b}
C {lab_pin.sym} 1960 2440 0 0 {name=l227 sig_type=std_logic lab=early_tg}
C {lab_pin.sym} 2000 2440 0 1 {name=l228 sig_type=std_logic lab=vdd}
T {equal to MP23} 2150 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2580 0 0 {name=MN24 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 2550 0 1 {name=l229 sig_type=std_logic lab=phe_b}
C {lab_pin.sym} 2000 2610 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 2580 0 0 {name=l231 sig_type=std_logic lab=early_tg}
C {lab_pin.sym} 2000 2580 0 1 {name=l232 sig_type=std_logic lab=vss}
T {equal to MN23} 2150 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2540 2440 0 0 {name=MP25 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 2410 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2560 2470 0 1 {name=l234 sig_type=std_logic lab=phe_b}
C {lab_pin.sym} 2520 2440 0 0 {name=l235 sig_type=std_logic lab=phe}
C {lab_pin.sym} 2560 2440 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {weak, pulls the edges together} 2710 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 2580 0 0 {name=MN25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 2550 0 1 {name=l237 sig_type=std_logic lab=phe_b}
C {lab_pin.sym} 2560 2610 0 1 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 2580 0 0 {name=l239 sig_type=std_logic lab=phe}
C {lab_pin.sym} 2560 2580 0 1 {name=l240 sig_type=std_logic lab=vss}
T {weak, pulls the edges together} 2710 2570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 2440 0 0 {name=MP26 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 2410 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3120 2470 0 1 {name=l242 sig_type=std_logic lab=phe}
C {lab_pin.sym} 3080 2440 0 0 {name=l243 sig_type=std_logic lab=phe_b}
C {lab_pin.sym} 3120 2440 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {weak, pulls the edges together} 3270 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 2580 0 0 {name=MN26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 2550 0 1 {name=l245 sig_type=std_logic lab=phe}
C {lab_pin.sym} 3120 2610 0 1 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3080 2580 0 0 {name=l247 sig_type=std_logic lab=phe_b}
C {lab_pin.sym} 3120 2580 0 1 {name=l248 sig_type=std_logic lab=vss}
T {weak, pulls the edges together} 3270 2570 0 0 0.2 0.2 {}
T {phe and phe_b are split from early through an inverter and a TG of equal delay
into equal drivers. The weak cross-coupled pair holds back the leading output
until the other one moves.} 300 2700 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 0 0 0 {name=C3 model=cap_mim_m3_1 W=8.66 L=8.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 1 {name=l1000 sig_type=std_logic lab=ckd1}
C {lab_pin.sym} 3660 30 0 1 {name=l1001 sig_type=std_logic lab=vss}
T {150 fF, the first hold-end delay} 3700 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 300 0 0 {name=C4 model=cap_mim_m3_1 W=6.71 L=6.71 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 270 0 1 {name=l1002 sig_type=std_logic lab=ckd2}
C {lab_pin.sym} 3660 330 0 1 {name=l1003 sig_type=std_logic lab=vss}
T {90 fF, the second hold-end delay} 3700 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 0 0 0 {name=C6 model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 4260 -30 0 1 {name=l1004 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 4260 30 0 1 {name=l1005 sig_type=std_logic lab=vss}
T {10 fF holds ckd against hold_en} 4300 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 300 0 0 {name=C7 model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 4260 270 0 1 {name=l1006 sig_type=std_logic lab=hold_en}
C {lab_pin.sym} 4260 330 0 1 {name=l1007 sig_type=std_logic lab=vss}
T {10 fF holds hold_en against ckd} 4300 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 560 0 0 {name=C8 model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 530 0 1 {name=l1008 sig_type=std_logic lab=samp_b}
C {lab_pin.sym} 3660 590 0 1 {name=l1009 sig_type=std_logic lab=vss}
T {10 fF holds samp_b against ck} 3700 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 560 0 0 {name=C9 model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 4260 530 0 1 {name=l1010 sig_type=std_logic lab=samp1}
C {lab_pin.sym} 4260 590 0 1 {name=l1011 sig_type=std_logic lab=vss}
T {10 fF holds samp1 against samp_b} 4300 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 960 0 0 {name=C10 model=cap_mim_m3_1 W=5.24 L=5.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 930 0 1 {name=l1012 sig_type=std_logic lab=samp2}
C {lab_pin.sym} 3660 990 0 1 {name=l1013 sig_type=std_logic lab=vss}
T {55 fF, t_d and the sampling start} 3700 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 960 0 0 {name=C12 model=cap_mim_m3_1 W=7.42 L=7.42 MF=1 spiceprefix=X}
C {lab_pin.sym} 4260 930 0 1 {name=l1014 sig_type=std_logic lab=samp3}
C {lab_pin.sym} 4260 990 0 1 {name=l1015 sig_type=std_logic lab=vss}
T {110 fF, t_e and the sampling start} 4300 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 1520 0 0 {name=C16 model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 1490 0 1 {name=l1016 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 3660 1550 0 1 {name=l1017 sig_type=std_logic lab=vss}
T {10 fF holds hold_b against phs_b} 3700 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 1820 0 0 {name=C17 model=cap_mim_m3_1 W=8.94 L=8.94 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 1790 0 1 {name=l1018 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 3660 1850 0 1 {name=l1019 sig_type=std_logic lab=vss}
T {160 fF, t_no and part of t_ho} 3700 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 1820 0 0 {name=C18 model=cap_mim_m3_1 W=7.42 L=7.42 MF=1 spiceprefix=X}
C {lab_pin.sym} 4260 1790 0 1 {name=l1020 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 4260 1850 0 1 {name=l1021 sig_type=std_logic lab=vss}
T {110 fF, t_no and part of t_ho} 4300 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3660 2440 0 0 {name=C23 model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 3660 2410 0 1 {name=l1022 sig_type=std_logic lab=phe}
C {lab_pin.sym} 3660 2470 0 1 {name=l1023 sig_type=std_logic lab=vss}
T {10 fF against the driver's own kick} 3700 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4260 2440 0 0 {name=C24 model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {lab_pin.sym} 4260 2410 0 1 {name=l1024 sig_type=std_logic lab=phe_b}
C {lab_pin.sym} 4260 2470 0 1 {name=l1025 sig_type=std_logic lab=vss}
T {equal to C23, so the edges stay matched} 4300 2430 0 0 0.2 0.2 {}
T {Each delay is an L 1 device charging a MIM capacitor. A longer device
pushes enough channel charge into its lightly loaded output, as it
switches, to drive that node and the next gate well beyond the rails.} 3660 -120 0 0 0.25 0.25 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
kh_ota.sch  folded-cascode Miller amplifier with CMFB
------------------------------------------------------------------------------} -40 -1260 0 0 0.4 0.4 {}
C {iopin.sym} -40 -1120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -40 -1090 0 0 {name=p2 lab=vss}
C {ipin.sym} -40 -1060 0 0 {name=p3 lab=xp}
C {ipin.sym} -40 -1030 0 0 {name=p4 lab=xn}
C {opin.sym} -40 -1000 0 0 {name=p5 lab=yp}
C {opin.sym} -40 -970 0 0 {name=p6 lab=yn}
C {ipin.sym} -40 -940 0 0 {name=p7 lab=senp}
C {ipin.sym} -40 -910 0 0 {name=p8 lab=senn}
C {ipin.sym} -40 -880 0 0 {name=p9 lab=vcm}
C {ipin.sym} -40 -850 0 0 {name=p10 lab=ibn}
T {------------------------------
Bias from ibn} 0 -790 0 0 0.35 0.35 {}
T {The sinks take vbn from vbp through MB8 and MB9, not from ibn, so that they track
the tail through the same pfet mirror and the CMFB only trims a small difference.
The ibn mirror runs at low overdrive to keep MCT saturated at the hot corners.} 640 -790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -660 0 0 {name=MB1 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -690 0 1 {name=l1 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 60 -630 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -660 0 0 {name=l3 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 60 -660 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ibn diode, 2 uA, low overdrive} 130 -680 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -660 0 0 {name=MB2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -690 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -630 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -660 0 0 {name=l7 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 480 -660 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.5 uA into the vbp diode} 550 -680 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -660 0 0 {name=MB3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -690 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -630 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 -660 0 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 900 -660 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {vbp diode, one finger of MT} 970 -680 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -660 0 0 {name=MB4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -690 0 1 {name=l13 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1320 -630 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -660 0 0 {name=l15 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 1320 -660 0 1 {name=l16 sig_type=std_logic lab=vss}
T {0.5 uA into the vbpc diode} 1390 -680 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 -440 0 0 {name=MB5 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -470 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -410 0 1 {name=l18 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 -440 0 0 {name=l19 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 60 -440 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {narrow: load VSD plus cascode VSG} 130 -460 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -440 0 0 {name=MB6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -470 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -410 0 1 {name=l22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 440 -440 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -440 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {0.5 uA into the vbnc diode} 550 -460 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -440 0 0 {name=MB7 L=9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -470 0 1 {name=l25 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 900 -410 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 -440 0 0 {name=l27 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 900 -440 0 1 {name=l28 sig_type=std_logic lab=vss}
T {narrow: sink and RS drop plus cascode VGS} 970 -460 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -440 0 0 {name=MB8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -410 0 1 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 -440 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 -440 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {sink reference on vbp, tracks the tail} 1390 -460 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 -220 0 0 {name=MB9 L=4 W=1.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 -250 0 1 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 60 -190 0 1 {name=l34 sig_type=std_logic lab=sinkr}
C {lab_pin.sym} 20 -220 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 60 -220 0 1 {name=l36 sig_type=std_logic lab=vss}
T {vbn diode, two sink fingers} 130 -240 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 460 -220 0 0 {name=R9 W=0.35 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 -250 0 1 {name=l37 sig_type=std_logic lab=sinkr}
C {lab_pin.sym} 460 -190 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 -220 0 0 {name=l39 sig_type=std_logic lab=vss}
T {16.5 times RS1, about 200 kOhm} 550 -240 0 0 0.20 0.20 {}
T {------------------------------
Folded cascode} 0 70 0 0 0.35 0.35 {}
T {M1 and M2 sit in a well tied to tail. RS1 and RS2 give less sink noise per volt of
headroom than overdrive would. Their drop plus the sink VDS sets the fold nodes,
which must stay below vcm by the cascode VDSAT at the hot corners.} 640 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 200 0 0 {name=MT L=4 W=112 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 230 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 60 200 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {tail 15.5 uA, 28 fingers of MB3} 130 180 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 200 0 0 {name=M1 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l44 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 230 0 1 {name=l45 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 440 200 0 0 {name=l46 sig_type=std_logic lab=xp}
C {lab_pin.sym} 480 200 0 1 {name=l47 sig_type=std_logic lab=tail}
T {gm 120 uS, input capacitance kept low} 550 180 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 200 0 0 {name=M2 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l48 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 230 0 1 {name=l49 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 860 200 0 0 {name=l50 sig_type=std_logic lab=xn}
C {lab_pin.sym} 900 200 0 1 {name=l51 sig_type=std_logic lab=tail}
T {gm 120 uS, input capacitance kept low} 970 180 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 200 0 0 {name=MS1 L=4 W=16.5 nf=33 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l52 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1320 230 0 1 {name=l53 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1280 200 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 200 0 1 {name=l55 sig_type=std_logic lab=vss}
T {sink 9 uA, 33 fingers of MB9} 1390 180 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 420 0 0 {name=MS2 L=4 W=16.5 nf=33 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 390 0 1 {name=l56 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 60 450 0 1 {name=l57 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 20 420 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 60 420 0 1 {name=l59 sig_type=std_logic lab=vss}
T {sink 9 uA, 33 fingers of MB9} 130 400 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 460 420 0 0 {name=RS1 W=0.35 L=12.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 390 0 1 {name=l60 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 460 450 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 420 0 0 {name=l62 sig_type=std_logic lab=vss}
T {12 kOhm, 0.11 V, lowers sink noise} 550 400 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 880 420 0 0 {name=RS2 W=0.35 L=12.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 390 0 1 {name=l63 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 880 450 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 420 0 0 {name=l65 sig_type=std_logic lab=vss}
T {12 kOhm, 0.11 V, lowers sink noise} 970 400 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 420 0 0 {name=MC1 L=1.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 390 0 1 {name=l66 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1320 450 0 1 {name=l67 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1280 420 0 0 {name=l68 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1320 420 0 1 {name=l69 sig_type=std_logic lab=vss}
T {cascode, weak inversion for low VDSAT} 1390 400 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 640 0 0 {name=MC2 L=1.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 610 0 1 {name=l70 sig_type=std_logic lab=yn}
C {lab_pin.sym} 60 670 0 1 {name=l71 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 20 640 0 0 {name=l72 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 60 640 0 1 {name=l73 sig_type=std_logic lab=vss}
T {cascode, weak inversion for low VDSAT} 130 620 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 640 0 0 {name=MP1 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 610 0 1 {name=l74 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 480 670 0 1 {name=l75 sig_type=std_logic lab=yp}
C {lab_pin.sym} 440 640 0 0 {name=l76 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 480 640 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {load cascode 1.3 uA} 550 620 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 640 0 0 {name=MP2 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 610 0 1 {name=l78 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 900 670 0 1 {name=l79 sig_type=std_logic lab=yn}
C {lab_pin.sym} 860 640 0 0 {name=l80 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 900 640 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {load cascode 1.3 uA} 970 620 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 640 0 0 {name=MK1 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 670 0 1 {name=l83 sig_type=std_logic lab=loadp}
C {lab_pin.sym} 1280 640 0 0 {name=l84 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1320 640 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {CMFB load, two fingers of MD} 1390 620 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 860 0 0 {name=MK2 L=1 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 830 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 890 0 1 {name=l87 sig_type=std_logic lab=loadn}
C {lab_pin.sym} 20 860 0 0 {name=l88 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 60 860 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {CMFB load, two fingers of MD} 130 840 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 860 0 0 {name=CC1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 830 0 1 {name=l90 sig_type=std_logic lab=yp}
C {lab_pin.sym} 460 890 0 1 {name=l91 sig_type=std_logic lab=vss}
T {1 pF, hold margin and a lower noise shelf} 550 840 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 860 0 0 {name=CC2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 830 0 1 {name=l92 sig_type=std_logic lab=yn}
C {lab_pin.sym} 880 890 0 1 {name=l93 sig_type=std_logic lab=vss}
T {1 pF, hold margin and a lower noise shelf} 970 840 0 0 0.20 0.20 {}
T {------------------------------
Common-mode feedback} 0 1150 0 0 0.35 0.35 {}
T {MK1 and MK2 are the only loads, so the CMFB sets the branch current. senp and senn
drive MOS gates only, so that a testbench can break the loop there.} 640 1150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 1280 0 0 {name=MF1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 1250 0 1 {name=l94 sig_type=std_logic lab=shiftp}
C {lab_pin.sym} 60 1310 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l96 sig_type=std_logic lab=senp}
C {lab_pin.sym} 60 1280 0 1 {name=l97 sig_type=std_logic lab=shiftp}
T {sense follower, weak inversion} 130 1260 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1280 0 0 {name=MF2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1250 0 1 {name=l98 sig_type=std_logic lab=shiftn}
C {lab_pin.sym} 480 1310 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1280 0 0 {name=l100 sig_type=std_logic lab=senn}
C {lab_pin.sym} 480 1280 0 1 {name=l101 sig_type=std_logic lab=shiftn}
T {sense follower, weak inversion} 550 1260 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 1280 0 0 {name=MF3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1250 0 1 {name=l102 sig_type=std_logic lab=shiftr}
C {lab_pin.sym} 900 1310 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1280 0 0 {name=l104 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 900 1280 0 1 {name=l105 sig_type=std_logic lab=shiftr}
T {reference follower, copy of MF1} 970 1260 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1280 0 0 {name=MG1 L=4 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1250 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1310 0 1 {name=l107 sig_type=std_logic lab=shiftp}
C {lab_pin.sym} 1280 1280 0 0 {name=l108 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 1280 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {follower source 0.45 uA} 1390 1260 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 1500 0 0 {name=MG2 L=4 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 1470 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1530 0 1 {name=l111 sig_type=std_logic lab=shiftn}
C {lab_pin.sym} 20 1500 0 0 {name=l112 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 60 1500 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {follower source 0.45 uA} 130 1480 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1500 0 0 {name=MG3 L=4 W=3.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1470 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1530 0 1 {name=l115 sig_type=std_logic lab=shiftr}
C {lab_pin.sym} 440 1500 0 0 {name=l116 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 1500 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {follower source 0.45 uA} 550 1480 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 880 1500 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 1470 0 1 {name=l118 sig_type=std_logic lab=shiftp}
C {lab_pin.sym} 880 1530 0 1 {name=l119 sig_type=std_logic lab=average}
C {lab_pin.sym} 860 1500 0 0 {name=l120 sig_type=std_logic lab=vss}
T {averaging, 180 kOhm} 970 1480 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1300 1500 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1470 0 1 {name=l121 sig_type=std_logic lab=shiftn}
C {lab_pin.sym} 1300 1530 0 1 {name=l122 sig_type=std_logic lab=average}
C {lab_pin.sym} 1280 1500 0 0 {name=l123 sig_type=std_logic lab=vss}
T {averaging, 180 kOhm} 1390 1480 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 1720 0 0 {name=MA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 1690 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1750 0 1 {name=l125 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 20 1720 0 0 {name=l126 sig_type=std_logic lab=average}
C {lab_pin.sym} 60 1720 0 1 {name=l127 sig_type=std_logic lab=vss}
T {error pair, weak inversion} 130 1700 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1720 0 0 {name=MR L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1690 0 1 {name=l128 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 480 1750 0 1 {name=l129 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 440 1720 0 0 {name=l130 sig_type=std_logic lab=shiftr}
C {lab_pin.sym} 480 1720 0 1 {name=l131 sig_type=std_logic lab=vss}
T {error pair, weak inversion} 550 1700 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1720 0 0 {name=MCT L=4 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 1690 0 1 {name=l132 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 900 1750 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1720 0 0 {name=l134 sig_type=std_logic lab=ibn}
C {lab_pin.sym} 900 1720 0 1 {name=l135 sig_type=std_logic lab=vss}
T {error pair tail 1.5 uA, low VDSAT} 970 1700 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1720 0 0 {name=MD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 1690 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1750 0 1 {name=l137 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1280 1720 0 0 {name=l138 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1320 1720 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {CMFB diode, 0.65 uA} 1390 1700 0 0 0.20 0.20 {}

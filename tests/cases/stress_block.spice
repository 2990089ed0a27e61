* two inverters and a transmission-gate half, in the netlister's format
.subckt blk vdd vss in out
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 mult=1 m=1
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=0.42 nf=1 mult=1 m=1
XMN3 mid vdd pass vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
C1 out vss 5f
.ends
.subckt other a b
R1 a b 1k
.ends

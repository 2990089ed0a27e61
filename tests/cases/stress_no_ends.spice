.subckt blk vdd vss in out
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42

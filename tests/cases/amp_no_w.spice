* M2 has lost its width
.subckt ctia_amp vdd vss in out vbp vbpc vbnc
XM4 n2 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=4 W=1 nf=1 m=1
XM3 out vbpc n2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 m=1
XM2 out vbnc n1 vss sky130_fd_pr__nfet_g5v0d10v5 L=2 nf=1 m=1
XM1 n1 in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=1
.ends

.subckt pixel in vdd vss rst out
x1 vdd vss in out ctia_amp
XCF1 in out sky130_fd_pr__cap_mim_m3_1 W=2.085 L=2.085 m=1
XMR out rst in vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
.ends

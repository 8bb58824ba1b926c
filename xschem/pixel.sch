v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTIA pixel: ctia_amp with switched 10 fF / 110 fF feedback, reset, sample and hold, follower} -120 -1020 0 0 0.3 0.3 {}
T {amplifier sized by akin-sizer; switches, capacitors and follower sized here} -120 -990 0 0 0.2 0.2 {}
N 400 -380 400 -400 {lab=vdd}
N 400 -220 400 -200 {lab=vss}
N 370 -380 370 -420 {lab=vbp}
N 320 -340 280 -340 {lab=vbpc}
N 320 -260 280 -260 {lab=vbnc}
N 200 -300 240 -300 {lab=in}
N 240 -300 320 -300 {lab=in}
N 240 -300 240 -460 {lab=in}
N 240 -460 240 -520 {lab=in}
N 240 -520 240 -640 {lab=in}
N 480 -300 560 -300 {lab=out}
N 560 -300 560 -460 {lab=out}
N 560 -460 560 -520 {lab=out}
N 560 -520 560 -640 {lab=out}
N 560 -640 560 -760 {lab=out}
N 560 -760 560 -880 {lab=out}
N 240 -460 370 -460 {lab=in}
N 430 -460 560 -460 {lab=out}
N 240 -520 370 -520 {lab=in}
N 430 -520 560 -520 {lab=out}
N 400 -560 400 -580 {lab=rst}
N 400 -520 400 -500 {lab=vss}
N 240 -640 290 -640 {lab=in}
N 350 -640 400 -640 {lab=gain_node}
N 400 -640 420 -640 {lab=gain_node}
N 480 -640 560 -640 {lab=out}
N 320 -680 320 -700 {lab=gsel}
N 320 -640 320 -620 {lab=vss}
N 400 -640 400 -760 {lab=gain_node}
N 400 -760 400 -880 {lab=gain_node}
N 400 -760 450 -760 {lab=gain_node}
N 510 -760 560 -760 {lab=out}
N 480 -800 480 -820 {lab=gselb}
N 480 -760 480 -740 {lab=vss}
N 400 -880 450 -880 {lab=gain_node}
N 510 -880 560 -880 {lab=out}
N 480 -920 480 -940 {lab=gsel}
N 480 -880 480 -860 {lab=vdd}
N 560 -300 600 -300 {lab=out}
N 600 -300 650 -300 {lab=out}
N 600 -300 600 -180 {lab=out}
N 600 -180 650 -180 {lab=out}
N 710 -300 760 -300 {lab=hold}
N 710 -180 760 -180 {lab=hold}
N 760 -180 760 -300 {lab=hold}
N 760 -300 800 -300 {lab=hold}
N 680 -340 680 -360 {lab=sh}
N 680 -300 680 -280 {lab=vss}
N 680 -220 680 -240 {lab=shb}
N 680 -180 680 -160 {lab=vdd}
N 800 -300 800 -270 {lab=hold}
N 800 -210 800 -190 {lab=vhb}
N 800 -300 880 -300 {lab=hold}
N 920 -270 920 -240 {lab=col}
N 920 -300 940 -300 {lab=vss}
N 920 -380 920 -330 {lab=follower_drain}
N 920 -440 920 -460 {lab=vdd}
N 880 -410 860 -410 {lab=rselb}
N 920 -410 940 -410 {lab=vdd}
C {devices/ipin.sym} -80 -900 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -80 -860 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -80 -820 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -80 -780 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -80 -740 0 0 {name=p5 lab=vbpc}
C {devices/ipin.sym} -80 -700 0 0 {name=p6 lab=vbnc}
C {devices/ipin.sym} -80 -660 0 0 {name=p7 lab=rst}
C {devices/ipin.sym} -80 -620 0 0 {name=p8 lab=gsel}
C {devices/ipin.sym} -80 -580 0 0 {name=p9 lab=gselb}
C {devices/ipin.sym} -80 -540 0 0 {name=p10 lab=sh}
C {devices/ipin.sym} -80 -500 0 0 {name=p11 lab=shb}
C {devices/ipin.sym} -80 -460 0 0 {name=p12 lab=vhb}
C {devices/ipin.sym} -80 -420 0 0 {name=p13 lab=rselb}
C {devices/opin.sym} -80 -380 0 0 {name=p14 lab=col}
C {ctia_amp.sym} 400 -300 0 0 {name=x1}
C {devices/lab_pin.sym} 400 -400 3 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 400 -200 1 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 370 -420 3 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l4 lab=vbpc}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l5 lab=vbnc}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l6 lab=in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -460 3 0 {name=CF1 model=cap_mim_m3_1 W=2.085 L=2.085 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -540 1 0 {name=MR
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -580 3 0 {name=l7 lab=rst}
C {devices/lab_pin.sym} 400 -500 1 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -660 1 0 {name=MG
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -700 3 0 {name=l9 lab=gsel}
C {devices/lab_pin.sym} 320 -620 1 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -640 3 0 {name=CF2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 400 -700 0 0 {name=l11 lab=gain_node}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 -780 1 0 {name=MGN
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -820 3 0 {name=l12 lab=gselb}
C {devices/lab_pin.sym} 480 -740 1 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -900 1 0 {name=MGP
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -940 3 0 {name=l14 lab=gsel}
C {devices/lab_pin.sym} 480 -860 1 0 {name=l15 lab=vdd}
C {devices/lab_wire.sym} 560 -400 0 0 {name=l16 lab=out}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 -320 1 0 {name=MSN
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -360 3 0 {name=l17 lab=sh}
C {devices/lab_pin.sym} 680 -280 1 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -200 1 0 {name=MSP
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -240 3 0 {name=l19 lab=shb}
C {devices/lab_pin.sym} 680 -160 1 0 {name=l20 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -240 0 0 {name=CH model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -190 1 0 {name=l21 lab=vhb}
C {devices/lab_wire.sym} 840 -300 0 0 {name=l22 lab=hold}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -300 0 0 {name=MF
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -240 1 0 {name=l23 lab=col}
C {devices/lab_pin.sym} 940 -300 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -410 0 0 {name=MRS
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_wire.sym} 920 -350 0 0 {name=l25 lab=follower_drain}
C {devices/lab_pin.sym} 920 -460 3 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 860 -410 0 0 {name=l27 lab=rselb}
C {devices/lab_pin.sym} 940 -410 2 0 {name=l28 lab=vdd}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -370 420 -330 {lab=n2}
N 420 -270 420 -230 {lab=out}
N 420 -170 420 -130 {lab=n1}
N 420 -250 480 -250 {lab=out}
N 420 -430 420 -460 {lab=vdd}
N 420 -70 420 -40 {lab=vss}
N 420 -400 460 -400 {lab=vdd}
N 420 -300 460 -300 {lab=vdd}
N 420 -200 460 -200 {lab=vss}
N 420 -100 460 -100 {lab=vss}
N 340 -400 380 -400 {lab=vbp}
N 340 -300 380 -300 {lab=vbpc}
N 340 -200 380 -200 {lab=vbnc}
N 340 -100 380 -100 {lab=in}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=M4
L=4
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=M3
L=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -200 0 0 {name=M2
L=2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=M1
L=2
W=2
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
C {devices/iopin.sym} 420 -460 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 420 -40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 340 -100 0 0 {name=p3 lab=in}
C {devices/opin.sym} 480 -250 0 0 {name=p4 lab=out}
C {devices/ipin.sym} 340 -400 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} 340 -300 0 0 {name=p6 lab=vbpc}
C {devices/ipin.sym} 340 -200 0 0 {name=p7 lab=vbnc}
C {devices/lab_pin.sym} 460 -400 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 460 -300 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 460 -200 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 460 -100 2 0 {name=l4 lab=vss}
C {devices/lab_wire.sym} 420 -350 0 0 {name=l5 lab=n2}
C {devices/lab_wire.sym} 420 -150 0 0 {name=l6 lab=n1}

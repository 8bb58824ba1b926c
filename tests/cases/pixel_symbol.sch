v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pixel.sym} 400 -400 0 0 {name=x1}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l1 lab=P_IN}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l2 lab=P_VDD}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l3 lab=P_VSS}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l4 lab=P_VBP}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l5 lab=P_VBPC}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l6 lab=P_VBNC}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l7 lab=P_RST}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l8 lab=P_GSEL}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l9 lab=P_GSELB}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l10 lab=P_SH}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l11 lab=P_SHB}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l12 lab=P_VHB}
C {devices/lab_pin.sym} 280 -280 0 0 {name=l13 lab=P_RSELB}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l14 lab=P_COL}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ctia_amp.sym} 200 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 200 -280 0 0 {name=l1 lab=P_VDD}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l2 lab=P_VSS}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l3 lab=P_IN}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l4 lab=P_OUT}
C {devices/lab_pin.sym} 170 -280 0 0 {name=l5 lab=P_VBP}
C {devices/lab_pin.sym} 120 -240 0 0 {name=l6 lab=P_VBPC}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l7 lab=P_VBNC}

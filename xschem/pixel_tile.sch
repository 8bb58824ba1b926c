v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pixel_tile: 4 x 4 CTIA pixels, each row x_R a vector of four, column 0 at the left, row 0 at the bottom} -400 -1300 0 0 0.3 0.3 {}
T {row lines per row, column lines per column; vdd, vss and the bias lines shared by all} -400 -1270 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p1 lab=in_0_0,in_0_1,in_0_2,in_0_3}
C {devices/ipin.sym} -400 -1170 0 0 {name=p2 lab=in_1_0,in_1_1,in_1_2,in_1_3}
C {devices/ipin.sym} -400 -1140 0 0 {name=p3 lab=in_2_0,in_2_1,in_2_2,in_2_3}
C {devices/ipin.sym} -400 -1110 0 0 {name=p4 lab=in_3_0,in_3_1,in_3_2,in_3_3}
C {devices/iopin.sym} -400 -1080 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -1050 0 0 {name=p6 lab=vss}
C {devices/ipin.sym} -400 -1020 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -400 -990 0 0 {name=p8 lab=vbpc}
C {devices/ipin.sym} -400 -960 0 0 {name=p9 lab=vbnc}
C {devices/ipin.sym} -400 -930 0 0 {name=p10 lab=rst_0}
C {devices/ipin.sym} -400 -900 0 0 {name=p11 lab=gsel_0}
C {devices/ipin.sym} -400 -870 0 0 {name=p12 lab=gselb_0}
C {devices/ipin.sym} -400 -840 0 0 {name=p13 lab=sh_0}
C {devices/ipin.sym} -400 -810 0 0 {name=p14 lab=shb_0}
C {devices/ipin.sym} -400 -780 0 0 {name=p15 lab=vhb_0}
C {devices/ipin.sym} -400 -750 0 0 {name=p16 lab=rselb_0}
C {devices/ipin.sym} -400 -720 0 0 {name=p17 lab=rst_1}
C {devices/ipin.sym} -400 -690 0 0 {name=p18 lab=gsel_1}
C {devices/ipin.sym} -400 -660 0 0 {name=p19 lab=gselb_1}
C {devices/ipin.sym} -400 -630 0 0 {name=p20 lab=sh_1}
C {devices/ipin.sym} -400 -600 0 0 {name=p21 lab=shb_1}
C {devices/ipin.sym} -400 -570 0 0 {name=p22 lab=vhb_1}
C {devices/ipin.sym} -400 -540 0 0 {name=p23 lab=rselb_1}
C {devices/ipin.sym} -400 -510 0 0 {name=p24 lab=rst_2}
C {devices/ipin.sym} -400 -480 0 0 {name=p25 lab=gsel_2}
C {devices/ipin.sym} -400 -450 0 0 {name=p26 lab=gselb_2}
C {devices/ipin.sym} -400 -420 0 0 {name=p27 lab=sh_2}
C {devices/ipin.sym} -400 -390 0 0 {name=p28 lab=shb_2}
C {devices/ipin.sym} -400 -360 0 0 {name=p29 lab=vhb_2}
C {devices/ipin.sym} -400 -330 0 0 {name=p30 lab=rselb_2}
C {devices/ipin.sym} -400 -300 0 0 {name=p31 lab=rst_3}
C {devices/ipin.sym} -400 -270 0 0 {name=p32 lab=gsel_3}
C {devices/ipin.sym} -400 -240 0 0 {name=p33 lab=gselb_3}
C {devices/ipin.sym} -400 -210 0 0 {name=p34 lab=sh_3}
C {devices/ipin.sym} -400 -180 0 0 {name=p35 lab=shb_3}
C {devices/ipin.sym} -400 -150 0 0 {name=p36 lab=vhb_3}
C {devices/ipin.sym} -400 -120 0 0 {name=p37 lab=rselb_3}
C {devices/opin.sym} -400 -90 0 0 {name=p38 lab=col_0,col_1,col_2,col_3}
C {pixel.sym} 0 1500 0 0 {name=x_0[3:0]}
C {devices/lab_pin.sym} -120 1380 0 0 {name=l_0_in lab=in_0_3,in_0_2,in_0_1,in_0_0}
C {devices/lab_pin.sym} 0 1340 0 0 {name=l_0_vdd lab=vdd}
C {devices/lab_pin.sym} 0 1660 0 0 {name=l_0_vss lab=vss}
C {devices/lab_pin.sym} -120 1420 0 0 {name=l_0_vbp lab=vbp}
C {devices/lab_pin.sym} -120 1440 0 0 {name=l_0_vbpc lab=vbpc}
C {devices/lab_pin.sym} -120 1460 0 0 {name=l_0_vbnc lab=vbnc}
C {devices/lab_pin.sym} -120 1500 0 0 {name=l_0_rst lab=rst_0}
C {devices/lab_pin.sym} -120 1520 0 0 {name=l_0_gsel lab=gsel_0}
C {devices/lab_pin.sym} -120 1540 0 0 {name=l_0_gselb lab=gselb_0}
C {devices/lab_pin.sym} -120 1560 0 0 {name=l_0_sh lab=sh_0}
C {devices/lab_pin.sym} -120 1580 0 0 {name=l_0_shb lab=shb_0}
C {devices/lab_pin.sym} -120 1600 0 0 {name=l_0_vhb lab=vhb_0}
C {devices/lab_pin.sym} -120 1620 0 0 {name=l_0_rselb lab=rselb_0}
C {devices/lab_pin.sym} 120 1500 2 0 {name=l_0_col lab=col_3,col_2,col_1,col_0}
C {pixel.sym} 0 1000 0 0 {name=x_1[3:0]}
C {devices/lab_pin.sym} -120 880 0 0 {name=l_1_in lab=in_1_3,in_1_2,in_1_1,in_1_0}
C {devices/lab_pin.sym} 0 840 0 0 {name=l_1_vdd lab=vdd}
C {devices/lab_pin.sym} 0 1160 0 0 {name=l_1_vss lab=vss}
C {devices/lab_pin.sym} -120 920 0 0 {name=l_1_vbp lab=vbp}
C {devices/lab_pin.sym} -120 940 0 0 {name=l_1_vbpc lab=vbpc}
C {devices/lab_pin.sym} -120 960 0 0 {name=l_1_vbnc lab=vbnc}
C {devices/lab_pin.sym} -120 1000 0 0 {name=l_1_rst lab=rst_1}
C {devices/lab_pin.sym} -120 1020 0 0 {name=l_1_gsel lab=gsel_1}
C {devices/lab_pin.sym} -120 1040 0 0 {name=l_1_gselb lab=gselb_1}
C {devices/lab_pin.sym} -120 1060 0 0 {name=l_1_sh lab=sh_1}
C {devices/lab_pin.sym} -120 1080 0 0 {name=l_1_shb lab=shb_1}
C {devices/lab_pin.sym} -120 1100 0 0 {name=l_1_vhb lab=vhb_1}
C {devices/lab_pin.sym} -120 1120 0 0 {name=l_1_rselb lab=rselb_1}
C {devices/lab_pin.sym} 120 1000 2 0 {name=l_1_col lab=col_3,col_2,col_1,col_0}
C {pixel.sym} 0 500 0 0 {name=x_2[3:0]}
C {devices/lab_pin.sym} -120 380 0 0 {name=l_2_in lab=in_2_3,in_2_2,in_2_1,in_2_0}
C {devices/lab_pin.sym} 0 340 0 0 {name=l_2_vdd lab=vdd}
C {devices/lab_pin.sym} 0 660 0 0 {name=l_2_vss lab=vss}
C {devices/lab_pin.sym} -120 420 0 0 {name=l_2_vbp lab=vbp}
C {devices/lab_pin.sym} -120 440 0 0 {name=l_2_vbpc lab=vbpc}
C {devices/lab_pin.sym} -120 460 0 0 {name=l_2_vbnc lab=vbnc}
C {devices/lab_pin.sym} -120 500 0 0 {name=l_2_rst lab=rst_2}
C {devices/lab_pin.sym} -120 520 0 0 {name=l_2_gsel lab=gsel_2}
C {devices/lab_pin.sym} -120 540 0 0 {name=l_2_gselb lab=gselb_2}
C {devices/lab_pin.sym} -120 560 0 0 {name=l_2_sh lab=sh_2}
C {devices/lab_pin.sym} -120 580 0 0 {name=l_2_shb lab=shb_2}
C {devices/lab_pin.sym} -120 600 0 0 {name=l_2_vhb lab=vhb_2}
C {devices/lab_pin.sym} -120 620 0 0 {name=l_2_rselb lab=rselb_2}
C {devices/lab_pin.sym} 120 500 2 0 {name=l_2_col lab=col_3,col_2,col_1,col_0}
C {pixel.sym} 0 0 0 0 {name=x_3[3:0]}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l_3_in lab=in_3_3,in_3_2,in_3_1,in_3_0}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l_3_vdd lab=vdd}
C {devices/lab_pin.sym} 0 160 0 0 {name=l_3_vss lab=vss}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l_3_vbp lab=vbp}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l_3_vbpc lab=vbpc}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l_3_vbnc lab=vbnc}
C {devices/lab_pin.sym} -120 0 0 0 {name=l_3_rst lab=rst_3}
C {devices/lab_pin.sym} -120 20 0 0 {name=l_3_gsel lab=gsel_3}
C {devices/lab_pin.sym} -120 40 0 0 {name=l_3_gselb lab=gselb_3}
C {devices/lab_pin.sym} -120 60 0 0 {name=l_3_sh lab=sh_3}
C {devices/lab_pin.sym} -120 80 0 0 {name=l_3_shb lab=shb_3}
C {devices/lab_pin.sym} -120 100 0 0 {name=l_3_vhb lab=vhb_3}
C {devices/lab_pin.sym} -120 120 0 0 {name=l_3_rselb lab=rselb_3}
C {devices/lab_pin.sym} 120 0 2 0 {name=l_3_col lab=col_3,col_2,col_1,col_0}

* stand-in for the 4x4 tile until the drawn cell lands: 16 schematic pixels, in_ROW_COLUMN
.subckt pixel_tile in_0_0 in_0_1 in_0_2 in_0_3 in_1_0 in_1_1 in_1_2 in_1_3 in_2_0 in_2_1 in_2_2 in_2_3 in_3_0 in_3_1 in_3_2 in_3_3
+ vdd vss vbp vbpc vbnc
+ rst_0 gsel_0 gselb_0 sh_0 shb_0 vhb_0 rselb_0
+ rst_1 gsel_1 gselb_1 sh_1 shb_1 vhb_1 rselb_1
+ rst_2 gsel_2 gselb_2 sh_2 shb_2 vhb_2 rselb_2
+ rst_3 gsel_3 gselb_3 sh_3 shb_3 vhb_3 rselb_3
+ col_0 col_1 col_2 col_3
Xpixel_0_0 in_0_0 vdd vss vbp vbpc vbnc rst_0 gsel_0 gselb_0 sh_0 shb_0 vhb_0 rselb_0 col_0 pixel
Xpixel_0_1 in_0_1 vdd vss vbp vbpc vbnc rst_0 gsel_0 gselb_0 sh_0 shb_0 vhb_0 rselb_0 col_1 pixel
Xpixel_0_2 in_0_2 vdd vss vbp vbpc vbnc rst_0 gsel_0 gselb_0 sh_0 shb_0 vhb_0 rselb_0 col_2 pixel
Xpixel_0_3 in_0_3 vdd vss vbp vbpc vbnc rst_0 gsel_0 gselb_0 sh_0 shb_0 vhb_0 rselb_0 col_3 pixel
Xpixel_1_0 in_1_0 vdd vss vbp vbpc vbnc rst_1 gsel_1 gselb_1 sh_1 shb_1 vhb_1 rselb_1 col_0 pixel
Xpixel_1_1 in_1_1 vdd vss vbp vbpc vbnc rst_1 gsel_1 gselb_1 sh_1 shb_1 vhb_1 rselb_1 col_1 pixel
Xpixel_1_2 in_1_2 vdd vss vbp vbpc vbnc rst_1 gsel_1 gselb_1 sh_1 shb_1 vhb_1 rselb_1 col_2 pixel
Xpixel_1_3 in_1_3 vdd vss vbp vbpc vbnc rst_1 gsel_1 gselb_1 sh_1 shb_1 vhb_1 rselb_1 col_3 pixel
Xpixel_2_0 in_2_0 vdd vss vbp vbpc vbnc rst_2 gsel_2 gselb_2 sh_2 shb_2 vhb_2 rselb_2 col_0 pixel
Xpixel_2_1 in_2_1 vdd vss vbp vbpc vbnc rst_2 gsel_2 gselb_2 sh_2 shb_2 vhb_2 rselb_2 col_1 pixel
Xpixel_2_2 in_2_2 vdd vss vbp vbpc vbnc rst_2 gsel_2 gselb_2 sh_2 shb_2 vhb_2 rselb_2 col_2 pixel
Xpixel_2_3 in_2_3 vdd vss vbp vbpc vbnc rst_2 gsel_2 gselb_2 sh_2 shb_2 vhb_2 rselb_2 col_3 pixel
Xpixel_3_0 in_3_0 vdd vss vbp vbpc vbnc rst_3 gsel_3 gselb_3 sh_3 shb_3 vhb_3 rselb_3 col_0 pixel
Xpixel_3_1 in_3_1 vdd vss vbp vbpc vbnc rst_3 gsel_3 gselb_3 sh_3 shb_3 vhb_3 rselb_3 col_1 pixel
Xpixel_3_2 in_3_2 vdd vss vbp vbpc vbnc rst_3 gsel_3 gselb_3 sh_3 shb_3 vhb_3 rselb_3 col_2 pixel
Xpixel_3_3 in_3_3 vdd vss vbp vbpc vbnc rst_3 gsel_3 gselb_3 sh_3 shb_3 vhb_3 rselb_3 col_3 pixel
.ends

hold-node shift from the column voltage while sampling (second review of the plan, case 1)

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-15
.param col_sample=0

* sample switch and hold capacitor as bench elements, the follower and row select from the kit
Vout out 0 2.15
Ssample out hold sh 0 switch
.model switch sw vt=0.5 vh=0.01 ron=1k roff=1e15
Vsh sh 0 pwl(0 1 1u 1 1.01u 0)
Chold hold vhb 25f
Vvhb vhb 0 0
XMF drain hold col 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 m=1
XMRS drain rselb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 m=1
Vdd vdd 0 3.3
Vrselb rselb 0 3.3
* col sits at col_sample while sh is high, then every case reads with col forced to 1.0 V
Vcol col 0 pwl(0 {col_sample} 2u {col_sample} 3u 1.0)

.control
foreach level 0 1.8
  alterparam col_sample = $level
  reset
  tran 10n 4u
  meas tran hold_read find v(hold) at=3.9u
  echo "col_sample = $level V: hold = $&hold_read V"
end
.endc
.end

pixel readout through the follower onto a shared column, two pixels in 110 fF mode

.options {{ options }}
.param tramp={{ readout.stop_us }}u

Vdd vdd 0 {vdd}
Vss vss 0 0
Von on 0 {vdd}

{{ bias }}
Vbias vddb 0 {vdd}
Xbias vddb 0 vbp vbpc vbnc ctia_bias
Iref vbp 0 {{ reference_na }}n

* both pixels in 110 fF mode on one column; A stays dark, B ramps 1.5 V above its dark level
Xa ina vdd vss vbp vbpc vbnc rst on 0 sh shb vhb rselba col pixel
Xb inb vdd vss vbp vbpc vbnc rst on 0 sh shb vhb rselbb col pixel
{%- for pixel in "ab" %}
Vsense{{ pixel }} sense{{ pixel }} det 0
Cdet{{ pixel }} in{{ pixel }} det {{ detector_ff }}f
{%- endfor %}
Vdet det 0 0
Ia ina sensea 0
Ib inb senseb pwl(0 0 {{ readout.ramp_us }}u 0 {{ readout.ramp_us + readout.edge_us }}u {{ "%.6g" | format(readout.current_na) }}n {tramp} {{ "%.6g" | format(readout.current_na) }}n {tramp+{{ readout.edge_us }}u} 0)

* column line of {{ readout.rows }} rows: {{ readout.column_pf }} pF, held at ground until sh has opened
Ccol col 0 {{ readout.column_pf }}p
Scol col 0 hold 0 colswitch
.model colswitch sw vt={{ readout.logic_v }} vh=0.1 ron=1 roff=1e15
Vhold hold 0 pwl(0 {vdd} {{ readout.free_us }}u {vdd} {{ readout.free_us + readout.edge_us }}u 0)

* column sink, a 1 uA mirror fed by an ideal reference
Isink vdd sinkgate {{ readout.sink_ua }}u
Xsinkdiode sinkgate sinkgate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={{ readout.sink_w_um }} L={{ readout.sink_l_um }} nf=1
Xsink col sinkgate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={{ readout.sink_w_um }} L={{ readout.sink_l_um }} nf=1

* reset, released; sample both; raise vhb; read B, then A
Vrst rst 0 pwl(0 {vdd} {{ readout.release_us }}u {vdd} {{ readout.release_us + readout.edge_us }}u 0)
Vsh sh 0 pwl(0 0 {{ readout.sample_us }}u 0 {{ readout.sample_us + readout.edge_us }}u {vdd} {{ readout.open_us }}u {vdd} {{ readout.open_us + readout.edge_us }}u 0)
Vshb shb 0 pwl(0 {vdd} {{ readout.sample_us }}u {vdd} {{ readout.sample_us + readout.edge_us }}u 0 {{ readout.open_us }}u 0 {{ readout.open_us + readout.edge_us }}u {vdd})
Vvhb vhb 0 pwl(0 0 {{ readout.lift_us }}u 0 {{ readout.lift_us + 1 }}u {{ readout.lift_v }})
Vrselbb rselbb 0 pwl(0 {vdd} {{ readout.read_b_us }}u {vdd} {{ readout.read_b_us + readout.edge_us }}u 0 {{ readout.read_a_us }}u 0 {{ readout.read_a_us + readout.edge_us }}u {vdd})
Vrselba rselba 0 pwl(0 {vdd} {{ readout.read_a_us }}u {vdd} {{ readout.read_a_us + readout.edge_us }}u 0 {{ readout.end_us }}u 0 {{ readout.end_us + readout.edge_us }}u {vdd})

.control
* first pass: the time at which B's out is 1.5 V above its level when its ramp starts
tran {{ readout.step_us }}u {{ readout.find_us }}u 0 {{ readout.step_us }}u
meas tran dark find v(xb.out) at={{ readout.ramp_us }}u
let top = dark + {{ readout.swing_v }}
* stop here if out never gets there: ngspice would run on with alterparam left empty
let peak = vecmax(v(xb.out))
if peak < top
  echo "Error: first pass: pixel B's out, v(xb.out), never reaches $&top V ({{ readout.swing_v }} V above its level at {{ readout.ramp_us }} us) by {{ readout.find_us }} us; it peaks at $&peak V"
  quit 1
end
meas tran across when v(xb.out)=$&top rise=1
alterparam tramp = $&across
reset

tran {{ readout.step_us }}u {{ readout.stop_us }}u 0 {{ readout.step_us }}u
set wr_singlescale
set wr_vecnames
wrdata readout.txt v(col) v(xa.out) v(xb.out) v(xa.hold) v(xb.hold) v(rselba) v(rselbb) v(sh) v(vdd)
.endc
.end

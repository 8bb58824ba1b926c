pixel open-loop gain, amplifier current and detector bias at 1.65 V output

.options {{ options }}
.param servo_hz=1m
.param rservo=1e9 cservo={1/(6.283185*rservo*servo_hz)}

* the pixel alone on vdd, so that its source carries the amplifier current
Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut in vdd vss vbp vbpc vbnc rst gsel gselb sh shb vhb rselb col pixel

{{ bias }}
Vbias vddb 0 {vdd}
Xbias vddb 0 vbp vbpc vbnc ctia_bias
Iref vbp 0 {{ reference_na }}n

* 110 fF mode, reset open, hold switch open, row not selected, no column load
Vrst rst 0 0
Vgsel gsel 0 {vdd}
Vgselb gselb 0 0
Vsh sh 0 0
Vshb shb 0 {vdd}
Vvhb vhb 0 0
Vrselb rselb 0 {vdd}

* dark detector
Idet in det 0
Cdet in det {{ detector_ff }}f
Vdet det 0 0

* servo holds out at 1.65 V, with its corner far below the 1 Hz read point; its output is
* clamped to the supply, because an unbounded servo finds a second solution with in below ground
* and the reset and gain switches pulling out down
Bservo servo 0 v = min(max(1000*(v(xdut.out) - 1.65), 0), {vdd})
Vstim stim servo dc 0 ac 1
Rservo stim in {rservo}
Cservo in 0 {cservo}
.nodeset v(in)=0.5

.control
op
let amp_current_na = -i(vdd)*1e9
let vdet_mv = (v(in) - v(det))*1e3
let out_v = v(xdut.out)
echo "amp_current_na = $&amp_current_na"
echo "vdet_mv = $&vdet_mv"
echo "out_v = $&out_v"
ac lin 1 1 1
let gain = vdb(xdut.out) - vdb(in)
echo "gain_db = $&gain"
set fast = $&gain

* the same read with the servo corner a thousand times lower must not move
alterparam servo_hz = 1u
reset
ac lin 1 1 1
let shift = abs(vdb(xdut.out) - vdb(in) - $fast)
echo "servo_shift_db = $&shift"
.endc
.end

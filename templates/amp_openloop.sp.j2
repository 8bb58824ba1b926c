ctia_amp open-loop gain and supply current at 1.65 V output

.options {{ options }}
.param servo_hz=1m
.param rservo=1e9 cservo={1/(6.283185*rservo*servo_hz)}

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut vdd vss in out vbp vbpc vbnc ctia_amp

* bias network on its own supply, so the amplifier's source carries its current alone
{{ bias }}
Vbias vddb 0 {vdd}
Xbias vddb 0 vbp vbpc vbnc ctia_bias
Iref vbp 0 {{ reference_na }}n

* servo holds out at 1.65 V, with its corner far below the 1 Hz read point
Eservo servo 0 out target 1000
Vtarget target 0 1.65
Vstim stim servo dc 0.6 ac 1
Rservo stim in {rservo}
Cservo in 0 {cservo}
.nodeset v(in)=0.6

.control
op
let current_na = -i(vdd)*1e9
let vout_v = v(out)
echo "current_na = $&current_na"
echo "vout_v = $&vout_v"
ac lin 1 1 1
let gain = vdb(out) - vdb(in)
echo "gain_db = $&gain"
set fast = $&gain

* the same read with the servo corner a thousand times lower must not move
alterparam servo_hz = 1u
reset
ac lin 1 1 1
let shift = abs(vdb(out) - vdb(in) - $fast)
echo "servo_shift_db = $&shift"
.endc
.end

pixel integration ramps in 110 fF and 10 fF mode

.options {{ options }}

Vdd vdd 0 {vdd}
Vss vss 0 0
Von on 0 {vdd}

{{ bias }}
Vbias vddb 0 {vdd}
Xbias vddb 0 vbp vbpc vbnc ctia_bias
Iref vbp 0 {{ reference_na }}n

* both pixels held in reset, then released; sample switch open, row not selected, no column load
Vrst rst 0 pwl(0 {vdd} {{ ramp.release_us }}u {vdd} {{ ramp.release_us + 0.01 }}u 0)
Xhigh inhigh vdd vss vbp vbpc vbnc rst on 0 0 on 0 on colhigh pixel
Xlow inlow vdd vss vbp vbpc vbnc rst 0 on 0 on 0 on collow pixel

* detectors, 1.5 V in about 100 us at typical capacitance
Ihigh inhigh sensehigh {{ "%.6g" | format(ramp.current_high_na) }}n
Vsensehigh sensehigh det 0
Cdethigh inhigh det {{ detector_ff }}f
Ilow inlow senselow {{ "%.6g" | format(ramp.current_low_na) }}n
Vsenselow senselow det 0
Cdetlow inlow det {{ detector_ff }}f
Vdet det 0 0

.control
tran {{ ramp.step_us }}u {{ ramp.stop_us }}u 0 {{ ramp.step_us }}u
set wr_singlescale
set wr_vecnames
wrdata ramp_high.txt v(xhigh.out) v(inhigh) v(rst) i(vsensehigh)
wrdata ramp_low.txt v(xlow.out) v(inlow) v(rst) i(vsenselow)
.endc
.end

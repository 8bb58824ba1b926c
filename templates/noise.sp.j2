pixel output noise in 10 fF mode, held at its operating point through 1 Tohm

.options {{ options }}

Vdd vdd 0 {vdd}
Vss vss 0 0
Von on 0 {vdd}

{{ bias }}
Vbias vddb 0 {vdd}
Xbias vddb 0 vbp vbpc vbnc ctia_bias
Iref vbp 0 {{ reference_na }}n

* 10 fF mode (gsel low, gselb high), reset open, sample switch open so that CH is not on out,
* vhb at 0, row not selected, no column load
Xdut in vdd vss vbp vbpc vbnc 0 0 on 0 on 0 on col pixel

* dark detector; its source is the input of the noise analysis and the probe of the AC run
Idet in det dc 0 ac 1
Cdet in det {{ detector_ff }}f
Vdet det 0 0

* DC path from out to in, kept out of the noise; its corner with CF1 is about 16 Hz
Rloop xdut.out in 1e12 noisy=0

.control
op
let amp_current_na = -i(vdd)*1e9
echo "amp_current_na = $&amp_current_na"

* The band runs from 100 Hz, six times the DC path's corner, to 100 MHz, about 600 times the
* loop's bandwidth. At tt M1's 1/f noise passes the white floor below about 2.5 kHz, and a decade
* of it adds under 2 % of the band's power, so a decade more or less at the lower edge moves
* noise_e by about 1 %. MGN is fully on, so the kit gives it negative thermal noise, but it only
* shorts CF2, and its share of the output power stays under 1e-5 at the three corners.

* density in V^2/Hz, so that a negative sum reaches the post script instead of its square root
set sqrnoise
noise v(xdut.out) idet dec 50 100 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_out.txt onoise_spectrum

* feedback capacitance from the transimpedance at 1 kHz, far from both ends of the flat band
ac lin 1 1k 1k
let transimpedance = mag(v(xdut.out))
wrdata noise_feedback.txt transimpedance
.endc
.end

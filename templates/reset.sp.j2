pixel reset settling in 10 fF mode, four cases

.options {{ options }}
.param tassert={{ reset.stop_us }}u

Vdd vdd 0 {vdd}
Vss vss 0 0
Von on 0 {vdd}

{{ bias }}
Vbias vddb 0 {vdd}

* four pixels in 10 fF mode (gsel low, gselb high); sample switch open, row not selected, no
* column load; each has a bias network of its own, so that no case kicks another through the
* bias lines, and a detector with {{ detector_ff }} fF across it and a sense source for its current
{%- for case in "abcd" %}
X{{ case }} in{{ case }} vdd vss vbp{{ case }} vbpc{{ case }} vbnc{{ case }} rst{{ case }} 0 on 0 on 0 on col{{ case }} pixel
Xbias{{ case }} vddb 0 vbp{{ case }} vbpc{{ case }} vbnc{{ case }} ctia_bias
Iref{{ case }} vbp{{ case }} 0 {{ reference_na }}n
Vsense{{ case }} sense{{ case }} det 0
Cdet{{ case }} in{{ case }} det {{ detector_ff }}f
{%- endfor %}
Vdet det 0 0

* A: released, dark, then the ramp current until out is 1.5 V above its dark level (tassert,
* found by the first pass), then reset to the end with the current on
Vrsta rsta 0 pwl(0 {vdd} {{ reset.release_us }}u {vdd} {{ reset.release_us + reset.edge_us }}u 0 {tassert} 0 {tassert+{{ reset.edge_us }}u} {vdd})
Ia ina sensea pwl(0 0 {{ reset.ramp_us }}u 0 {{ reset.ramp_us + reset.edge_us }}u {{ "%.6g" | format(reset.current_na) }}n)

* B: reset from the start in the dark, released
Vrstb rstb 0 pwl(0 {vdd} {{ reset.release_us }}u {vdd} {{ reset.release_us + reset.edge_us }}u 0)
Ib inb senseb 0

* C: released, overexposed at ten times the ramp current, then reset to the end with the
* current on
Vrstc rstc 0 pwl(0 {vdd} {{ reset.release_us }}u {vdd} {{ reset.release_us + reset.edge_us }}u 0 {{ reset.bright_end_us }}u 0 {{ reset.bright_end_us + reset.edge_us }}u {vdd})
Ic inc sensec pwl(0 0 {{ reset.release_us }}u 0 {{ reset.release_us + reset.edge_us }}u {{ "%.6g" | format(reset.bright_na) }}n)

* D: as C, with the reset released and the detector back to zero after {{ reset.hold_us }} us
Vrstd rstd 0 pwl(0 {vdd} {{ reset.release_us }}u {vdd} {{ reset.release_us + reset.edge_us }}u 0 {{ reset.bright_end_us }}u 0 {{ reset.bright_end_us + reset.edge_us }}u {vdd} {{ reset.again_us }}u {vdd} {{ reset.again_us + reset.edge_us }}u 0)
Id ind sensed pwl(0 0 {{ reset.release_us }}u 0 {{ reset.release_us + reset.edge_us }}u {{ "%.6g" | format(reset.bright_na) }}n {{ reset.again_us }}u {{ "%.6g" | format(reset.bright_na) }}n {{ reset.again_us + reset.edge_us }}u 0)

.control
* first pass: the time at which case A's out is 1.5 V above its level when the ramp starts
tran {{ reset.step_us }}u {{ reset.find_us }}u 0 {{ reset.step_us }}u
meas tran dark find v(xa.out) at={{ reset.ramp_us }}u
let top = dark + {{ reset.swing_v }}
* stop here if out never gets there: ngspice would run on with alterparam left empty
let peak = vecmax(v(xa.out))
if peak < top
  echo "Error: first pass: case A's out, v(xa.out), never reaches $&top V ({{ reset.swing_v }} V above its level at {{ reset.ramp_us }} us) by {{ reset.find_us }} us; it peaks at $&peak V"
  quit 1
end
meas tran across when v(xa.out)=$&top rise=1
alterparam tassert = $&across
reset

tran {{ reset.step_us }}u {{ reset.stop_us }}u 0 {{ reset.step_us }}u
set wr_singlescale
set wr_vecnames
{%- for case in "abcd" %}
wrdata reset_{{ case }}.txt v(x{{ case }}.out) v(in{{ case }}) v(rst{{ case }}) i(vsense{{ case }})
{%- endfor %}
.endc
.end

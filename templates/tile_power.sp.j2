power of a {{ tile.columns }}x{{ tile.rows }} pixel tile, row 0 read into the column loads, every pixel in reset

.options {{ options }}
* The trapezoidal rule made the pixel array's supply current alternate by about 40 nA from one
* step to the next while row 0 was read (schematic, tt, 0.02 us steps), a quarter of the pixel
* term, so this bench uses gear.
.options method=gear

* pixel array, bias and column loads each on a source of their own
Vdd vdd 0 {vdd}
Vbias vddb 0 {vdd}
Vss vss 0 0
Von on 0 {vdd}

{{ bias }}
Xbias vddb 0 vbp vbpc vbnc ctia_bias
Iref vbp 0 {{ reference_na }}n

* every pixel in 110 fF mode and dark
Xtile
{%- for row in range(tile.rows) %}{% for column in range(tile.columns) %} in_{{ row }}_{{ column }}{% endfor %}{% endfor %}
+ vdd vss vbp vbpc vbnc
{%- for row in range(tile.rows) %}
+ rst on 0 sh shb vhb {{ "rselb_0" if row == 0 else "on" }}
{%- endfor %}
+{% for column in range(tile.columns) %} col_{{ column }}{% endfor %} pixel_tile
{%- for row in range(tile.rows) %}{% for column in range(tile.columns) %}
Cdet_{{ row }}_{{ column }} in_{{ row }}_{{ column }} det {{ detector_ff }}f
{%- endfor %}{% endfor %}
Vdet det 0 0

* column loads: one reference on the bias source, mirrored 1:1 into a sink for each column; each
* sink returns through a 0 V source of its own, and each column is held at ground until sh has opened
Iload vddb loadgate {{ tile.sink_ua }}u
Xloaddiode loadgate loadgate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W={{ tile.sink_w_um }} L={{ tile.sink_l_um }} nf=1
.model colswitch sw vt={{ tile.logic_v }} vh=0.1 ron=1 roff=1e15
{%- for column in range(tile.columns) %}
Xload_{{ column }} col_{{ column }} loadgate load_{{ column }} 0 sky130_fd_pr__nfet_g5v0d10v5 W={{ tile.sink_w_um }} L={{ tile.sink_l_um }} nf=1
Vload_{{ column }} load_{{ column }} 0 0
Scol_{{ column }} col_{{ column }} 0 hold 0 colswitch
{%- endfor %}
Vhold hold 0 pwl(0 {vdd} {{ tile.free_us }}u {vdd} {{ tile.free_us + tile.edge_us }}u 0)

* reset throughout; sample; raise vhb; read row 0
Vrst rst 0 {vdd}
Vsh sh 0 pwl(0 0 {{ tile.sample_us }}u 0 {{ tile.sample_us + tile.edge_us }}u {vdd} {{ tile.open_us }}u {vdd} {{ tile.open_us + tile.edge_us }}u 0)
Vshb shb 0 pwl(0 {vdd} {{ tile.sample_us }}u {vdd} {{ tile.sample_us + tile.edge_us }}u 0 {{ tile.open_us }}u 0 {{ tile.open_us + tile.edge_us }}u {vdd})
Vvhb vhb 0 pwl(0 0 {{ tile.lift_us }}u 0 {{ tile.lift_us + 1 }}u {{ tile.lift_v }})
Vrselb rselb_0 0 pwl(0 {vdd} {{ tile.read_us }}u {vdd} {{ tile.read_us + tile.edge_us }}u 0 {{ tile.end_us }}u 0 {{ tile.end_us + tile.edge_us }}u {vdd})

.control
tran {{ tile.step_us }}u {{ tile.stop_us }}u 0 {{ tile.step_us }}u
set wr_singlescale
set wr_vecnames
wrdata tile_power.txt v(vdd) i(vdd) v(vddb) i(vbias){% for column in range(tile.columns) %} i(vload_{{ column }}){% endfor %} v(rselb_0)
.endc
.end

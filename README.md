# akin-sizer

akin-sizer sizes nanoampere readout pixels on the SKY130 thick-oxide devices
(sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5) at 3.3 V and carries each block it
designs through schematic, layout and sign-off. The first design is a CTIA pixel after the paper
"Design of ultra-low-power readout circuit for 1024x1024 UV AlGaN focal plane arrays". The device tables
with the fitted slope factor, the sizer with its prediction check and the amplifier core `ctia_amp`,
whose schematic, testbench and layout are generated from the sizes, are built now, and so is the
pixel's schematic and layout with its open-loop, ramp, reset, readout and noise testbenches,
which the sign-off runs on the extracted pixel, the pixel's views (its abstract, a Verilog-A
integrator model and a datasheet), and a 4 x 4 tile of the pixel against which the sign-off holds
the power model term by term. Each is described in `doc/` ("Device tables and the slope
factor", "Sizer", "Amplifier core ctia_amp", "CTIA pixel", "CTIA pixel datasheet"). The column
buffer and the bias DAC follow, and `signoff/pending` lists every part and specification row that
is not built or not met yet.

## Prerequisites

These must be on PATH, as they are on the project's build machines:

| tool | used for |
|---|---|
| ngspice | every simulation |
| OpenVAF (`openvaf`) | the Verilog-A integrator model, compiled for ngspice |
| xschem | netlists from the schematics |
| Magic | device generators, DRC and extraction inside the sign-off |
| netgen | LVS inside the sign-off |
| KLayout | DRC inside the sign-off; its Python module `klayout.db` draws the layouts |
| `signoff` | the project's sign-off, a required tool |
| Python 3.11 | the `akin_sizer` package |
| tcllib | the JSON reader with which Magic reads the sizes (`.ci/run` installs the Debian package) |

The sky130A kit must be installed in `$PDK_ROOT` (default `/opt/pdk`). Python packages
(KLayout's module, Jinja2, matplotlib and pytest) are installed from PyPI into `build/venv` by the
Makefile.

`signoff run signoff/pixel.toml` judges what the build produced. Its last line is the verdict, and
only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

## Set-up and use

On a fresh machine, either command does all of the set-up:

    make signoff    # build the views and run the sign-off once
    make test       # unit tests and the project's own checks, then the sign-off once, the
                    # model against its ramps and the datasheet against the committed one

Narrower targets remake one step and never start the sign-off:

| target | makes |
|---|---|
| `make` | the device tables, the sizes and every view (schematic, netlist, testbenches and layout), then stops |
| `make tables` | device tables and `eta.csv` in `build/tables/`, the weak-inversion check, and a comparison with the committed `tables/` |
| `make sizes` | `build/sizes/pixel.json` from `design/pixel.toml` and the committed `tables/` |
| `make schematic` | `build/xschem/ctia_amp.sch` and its symbol from the sizes, and through xschem `build/netlist/ctia_amp.spice`, `build/netlist/pixel.spice` (the drawn `xschem/pixel.sch` around the generated amplifier) and `build/netlist/pixel_tile.spice` (the drawn 4 x 4 tile) |
| `make benches` | `build/benches/*.sp` from `templates/*.sp.j2`, the sizes and the pixel's capacitors |
| `make layout` | device cells in `build/devices/` (the amplifier's from the sizes, the pixel's from `build/netlist/pixel.spice`), `build/gds/ctia_amp.gds`, `build/gds/pixel.gds` around it from the floorplan `layout/pixel.toml`, the pixel's abstract `build/lef/pixel.lef` from that GDS, and the 4 x 4 tile `build/gds/pixel_tile.gds` by abutment |
| `make check` | the guard-ring continuity check on `ctia_amp` and on the pixel, the hvntm.3 and capm.10 checks on the built layouts, the prediction check of the built sizes against ngspice at every corner, and a table of the reset bench's cases at every corner beside the sizer's settling time |
| `make model` | the compiled integrator model `build/models/ctia_integrator.osdi` and its parameters per corner `build/models/ctia_integrator.lib.spice`, from the extracted pixel, the kit and the sizes |
| `make check-model` | the model on the ramp testbench at every corner against the last sign-off run's transistor-level ramps |
| `make datasheet` | `build/doc/datasheet.rst` and its plots from the last sign-off run, compared with the committed `doc/datasheet.rst` |
| `make refresh` | copies `build/tables/` over the committed `tables/`, the generated schematic and symbol over `xschem/`, the abstract over `lef/pixel.lef` and the model's parameters over `models/`, and writes `doc/datasheet.rst` from the last sign-off run; no other target writes them |

The sign-off compares the committed schematic, symbol, abstract and model parameters with the ones
just built, and `make test` compares the committed datasheet with one written from its own sign-off
run, so a change of the design intent or the layout must be followed by a sign-off run, `make
refresh` and a commit of `xschem/`, `lef/`, `models/` and `doc/datasheet*`.

The steps can also be run alone from the project's root, for example
`build/venv/bin/python -m akin_sizer.cli sweep --workers 2` (tables into `tables/`),
`... fit` (eta and the check), `... compare tables build/tables`, `... size design/pixel.toml`,
`... schematic build/sizes/pixel.json`, `... benches build/sizes/pixel.json` and
`... check-prediction build/sizes/pixel.json` (the sizer's gm, gm/ID, gain and current against
ngspice, described in "Sizer", section "Prediction check") and `... settling build/sizes/pixel.json`
(the reset bench beside the sizer's settling time, section "Reset settling") and `... power`
(the power model's terms, by default for the reference design's 1024 x 1024 array with 8 outputs,
described in "CTIA pixel", section "Power").
Always call the package this way from the project's root: the editable install maps `akin_sizer`
to the checkout it was made from, so the `akin-sizer` console script run in another copy of the
project loads that checkout's code.

CI runs `.ci/run`, which installs what it needs, calls `make test` and prints `signoff/pending`.

## Repository

| path | contents |
|---|---|
| `xschem/` | schematics and symbols; `ctia_amp` is generated and refreshed by `make refresh`, `pixel` and `pixel_tile` are drawn |
| `layout/` | Magic Tcl that draws the devices and writes the abstract, and the pixel's floorplan |
| `lef/` | the pixel's abstract, copied from the build by `make refresh` |
| `models/` | the Verilog-A integrator model and its parameters per corner, copied from the build by `make refresh` |
| `akin_sizer/` | the Python package, with placement, wiring, the ring check and the hvntm.3 and capm.10 checks in `layout/` |
| `tables/` | device tables and `eta.csv`, generated by the sweep and the fit |
| `design/` | design intent read by the sizer |
| `templates/` | Jinja2 templates of the ngspice testbenches that the sign-off runs |
| `studies/` | study decks, run by hand outside CI |
| `benchmarks/` | the sizer's benchmark against a brute-force ngspice grid, run by hand |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | block descriptions, the design review table, and the generated datasheet with its plots |
| `tests/` | unit tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |

# akin-sizer

akin-sizer sizes nanoampere readout pixels on the SKY130 thick-oxide devices
(sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5) at 3.3 V and carries each block it
designs through schematic, layout and sign-off. The first design is a CTIA pixel after the paper
"Design of ultra-low-power readout circuit for 1024x1024 UV AlGaN focal plane arrays". Its amplifier
core `ctia_amp` is built now (see `doc/ctia_amp.rst`). The device tables, the sizer, the rest of the
pixel, the column buffer and the bias DAC follow, and `signoff/pending` lists every part and
specification row that is not built or not met yet.

## Prerequisites

These must be on PATH, as they are on the project's build machines:

| tool | used for |
|---|---|
| ngspice | every simulation |
| xschem | netlists from the schematics |
| Magic | device generators, DRC and extraction inside the sign-off |
| netgen | LVS inside the sign-off |
| KLayout | DRC inside the sign-off; its Python module `klayout.db` draws the layouts |
| `signoff` | the project's sign-off, a required tool |
| Python 3.11 | the `akin_sizer` package |

The sky130A kit must be installed in `$PDK_ROOT` (default `/opt/pdk`). Python packages are
installed from PyPI into `build/venv` by the Makefile.

`signoff run signoff/pixel.toml` judges what the build produced. Its last line is the verdict, and
only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

## Set-up and use

On a fresh machine, either command does all of the set-up:

    make signoff    # build the views and run the sign-off once
    make test       # unit tests and the project's own checks, then the sign-off once

Narrower targets remake one step and never start the sign-off:

| target | makes |
|---|---|
| `make` | every view (netlist and layout), then stops |
| `make schematic` | `build/netlist/ctia_amp.spice` from `xschem/ctia_amp.sch` |
| `make layout` | device cells in `build/devices/` and `build/gds/ctia_amp.gds` |
| `make check` | the guard-ring continuity check on the built layout |

CI runs `.ci/run`, which installs what it needs, calls `make test` and prints `signoff/pending`.

## Repository

| path | contents |
|---|---|
| `xschem/` | schematics and symbols |
| `layout/` | Magic Tcl that draws the devices |
| `akin_sizer/` | the Python package, with placement, wiring and the ring check in `layout/` |
| `benches/` | ngspice testbenches run by the sign-off |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | block descriptions and the design review table |
| `tests/` | unit tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |

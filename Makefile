PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

PYTHON ?= python3
BUILD ?= build
VENV ?= build/venv
RUN := $(VENV)/bin/python
STAMP := $(VENV)/.installed

TABLES := $(BUILD)/tables
WORKERS ?= $(shell nproc)

CELL := ctia_amp
NETLIST := $(BUILD)/netlist/$(CELL).spice
PIXEL_NETLIST := $(BUILD)/netlist/pixel.spice
TILE_NETLIST := $(BUILD)/netlist/pixel_tile.spice
DEVICES := $(BUILD)/devices
GDS := $(BUILD)/gds/$(CELL).gds
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: all tables sizes views schematic benches layout model check check-model signoff \
        datasheet test refresh clean
.DELETE_ON_ERROR:

all: tables sizes views

views: schematic benches layout model

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(RUN) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# device tables, rebuilt from the kit and held equal to the committed ones
tables: $(TABLES)/eta.csv
	$(RUN) -m akin_sizer.cli compare tables $(TABLES)

SWEEP_CODE := $(addprefix akin_sizer/,sweep.py ngspice.py corners.py tables.py cli.py)
FIT_CODE := $(addprefix akin_sizer/,fit.py physics.py corners.py tables.py cli.py)

$(TABLES)/.swept: signoff/pixel.limits.toml signoff/pixel.toml $(SWEEP_CODE) | $(STAMP)
	$(RUN) -m akin_sizer.cli sweep --output $(TABLES) --workers $(WORKERS) --runs $(BUILD)/runs/sweep
	touch $@

$(TABLES)/eta.csv: $(TABLES)/.swept $(FIT_CODE)
	$(RUN) -m akin_sizer.cli fit --tables $(TABLES)

# sizes from the design intent and the committed tables
SIZES := $(BUILD)/sizes/pixel.json
SIZER_CODE := $(addprefix akin_sizer/,sizer.py sizes.py physics.py corners.py tables.py ngspice.py \
                cli.py)

sizes: $(SIZES)

$(SIZES): design/pixel.toml signoff/pixel.limits.toml $(wildcard tables/*.csv) $(SIZER_CODE) \
          | $(STAMP)
	$(RUN) -m akin_sizer.cli size design/pixel.toml --output $@

# schematic and netlist from the sizes; the committed xschem/ copy is refreshed only by hand
SCHEMATICS := $(BUILD)/xschem
SCHEMATIC := $(SCHEMATICS)/$(CELL).sch
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
          --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory'

schematic: $(NETLIST) $(PIXEL_NETLIST) $(TILE_NETLIST)

$(SCHEMATIC): $(SIZES) $(addprefix akin_sizer/,schematic.py sizes.py cli.py) | $(STAMP)
	$(RUN) -m akin_sizer.cli schematic $(SIZES) --output $(SCHEMATICS)

# xschem needs HOME/.xschem, and undo kept in memory, when several runs start together
$(NETLIST): $(SCHEMATIC)
	mkdir -p $(HOME)/.xschem $(dir $@)
	cd $(SCHEMATICS) && $(XSCHEM) -o $(abspath $(dir $@)) $(CELL).sch
	test -s $@

# the drawn pixel is netlisted beside the generated amplifier, whose symbol it places
$(PIXEL_NETLIST): xschem/pixel.sch xschem/pixel.sym $(SCHEMATIC)
	mkdir -p $(HOME)/.xschem $(dir $@)
	cp xschem/pixel.sch xschem/pixel.sym $(SCHEMATICS)/
	cd $(SCHEMATICS) && $(XSCHEM) -o $(abspath $(dir $@)) pixel.sch
	grep -q '^.subckt ctia_amp ' $@

# the 4 x 4 tile, drawn apart from its layout, places the pixel's symbol
$(TILE_NETLIST): xschem/pixel_tile.sch $(PIXEL_NETLIST)
	mkdir -p $(HOME)/.xschem $(dir $@)
	cp xschem/pixel_tile.sch $(SCHEMATICS)/
	cd $(SCHEMATICS) && $(XSCHEM) -o $(abspath $(dir $@)) pixel_tile.sch
	grep -q '^.subckt pixel ' $@

# testbenches from the templates, with the sizer's bias network
BENCHES := $(BUILD)/benches

benches: $(BENCHES)/.rendered

$(BENCHES)/.rendered: $(SIZES) $(PIXEL_NETLIST) $(wildcard templates/*.sp.j2) signoff/pixel.toml \
                      $(addprefix akin_sizer/,benches.py measure.py netlist.py sizes.py ngspice.py \
                        cli.py) \
                      | $(STAMP)
	$(RUN) -m akin_sizer.cli benches $(SIZES) --pixel $(PIXEL_NETLIST) --output $(BENCHES)
	touch $@

PIXEL_GDS := $(BUILD)/gds/pixel.gds
PIXEL_LEF := $(BUILD)/lef/pixel.lef

TILE_GDS := $(BUILD)/gds/pixel_tile.gds

layout: $(GDS) $(PIXEL_GDS) $(PIXEL_LEF) $(TILE_GDS)

$(DEVICES)/.drawn: $(SIZES) $(PIXEL_NETLIST) layout/devices.tcl
	rm -rf $(DEVICES)
	SIZES=$(SIZES) PIXEL=$(PIXEL_NETLIST) DEVICES=$(DEVICES) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl > $(BUILD)/devices.log 2>&1 \
	    || { tail -5 $(BUILD)/devices.log; exit 1; }
	touch $@

$(GDS): $(DEVICES)/.drawn $(wildcard akin_sizer/layout/*.py) akin_sizer/sizes.py | $(STAMP)
	$(RUN) -m akin_sizer.layout.amplifier --sizes $(SIZES) --devices $(DEVICES) --output $@

# the pixel places the core from its GDS and the rest from the floorplan
$(PIXEL_GDS): $(GDS) $(PIXEL_NETLIST) layout/pixel.toml akin_sizer/netlist.py | $(STAMP)
	$(RUN) -m akin_sizer.layout.pixel --netlist $(PIXEL_NETLIST) --core $(GDS) \
	    --devices $(DEVICES) --output $@

# the pixel arrayed by abutment
$(TILE_GDS): $(PIXEL_GDS) layout/pixel.toml | $(STAMP)
	$(RUN) -m akin_sizer.layout.tile --pixel $(PIXEL_GDS) --output $@

# the abstract, written by Magic from the built pixel
$(PIXEL_LEF): $(PIXEL_GDS) layout/lef.tcl
	mkdir -p $(dir $@)
	GDS=$(PIXEL_GDS) CELL=pixel LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl \
	    > $(BUILD)/lef.log 2>&1 || { tail -5 $(BUILD)/lef.log; rm -f $@; exit 1; }
	test -s $@

# the behavioural model: the compiled module and its parameters per corner, from the extracted
# pixel, the kit and the sizes
MODELS := $(BUILD)/models
MODEL_LIBRARY := $(MODELS)/ctia_integrator.lib.spice
MODEL_OSDI := $(MODELS)/ctia_integrator.osdi
MODEL_EXTRACTED := $(MODELS)/extracted/pixel.spice

model: $(MODEL_OSDI) $(MODEL_LIBRARY)

$(MODEL_OSDI): models/ctia_integrator.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the configuration takes the layout and netlist from the build folder that -D build names
$(MODEL_EXTRACTED): $(PIXEL_GDS) $(PIXEL_NETLIST) signoff/pixel.toml
	signoff extract signoff/pixel.toml pixel -D build=$(BUILD) --to $(dir $@) \
	    --out $(MODELS)/extract
	test -s $@

$(MODEL_LIBRARY): $(MODEL_EXTRACTED) $(SIZES) $(PIXEL_NETLIST) signoff/pixel.limits.toml \
                  $(wildcard tables/*.csv) \
                  $(addprefix akin_sizer/,model.py benches.py parasitics.py tables.py cli.py) \
                  | $(STAMP)
	$(RUN) -m akin_sizer.cli model $(SIZES) --pixel $(PIXEL_NETLIST) \
	    --extracted $(MODEL_EXTRACTED) --output $@

# the model on the ramp bench against the sign-off's transistor-level ramps
check-model: views | $(STAMP)
	$(RUN) -m akin_sizer.cli check-model --library $(MODEL_LIBRARY) --osdi $(MODEL_OSDI) \
	    --deck $(BENCHES)/ramp.sp --pixel $(PIXEL_NETLIST) --runs $(BUILD)/runs/model

# the project's own checks, on the clean build
check: views | $(STAMP)
	$(RUN) -m akin_sizer.layout.ring $(GDS)
	$(RUN) -m akin_sizer.layout.ring $(BUILD)/gds/pixel.gds --devices-from ctia_amp
	for layout in $(BUILD)/gds/*.gds; do $(RUN) -m akin_sizer.layout.rules $$layout || exit 1; done
	$(RUN) -m akin_sizer.cli check-prediction $(SIZES) --workers $(WORKERS) \
	    --runs $(BUILD)/runs/prediction
	$(RUN) -m akin_sizer.cli settling $(SIZES) --workers $(WORKERS) --runs $(BUILD)/runs/settling

signoff: views | $(STAMP)
	signoff run signoff/pixel.toml -v

# the datasheet of the last sign-off run, held equal to the committed one
REPORT := $(BUILD)/signoff/pixel/report.json
DATASHEET_INPUTS := --report $(REPORT) --sizes $(SIZES) --pixel $(PIXEL_NETLIST)

datasheet: | $(STAMP)
	$(RUN) -m akin_sizer.cli datasheet $(DATASHEET_INPUTS) --output $(BUILD)/doc/datasheet.rst
	$(RUN) -m akin_sizer.cli compare doc/datasheet.rst $(BUILD)/doc/datasheet.rst

test: tables sizes views | $(STAMP)
	$(RUN) -m pytest -q -rx tests
	$(MAKE) --no-print-directory check
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory check-model
	$(MAKE) --no-print-directory datasheet

# the only target that writes committed files
refresh: $(TABLES)/eta.csv $(SCHEMATIC) $(PIXEL_LEF) $(MODEL_LIBRARY)
	cp $(TABLES)/*.csv tables/
	cp $(SCHEMATICS)/$(CELL).sch $(SCHEMATICS)/$(CELL).sym xschem/
	mkdir -p lef && cp $(PIXEL_LEF) lef/
	cp $(MODEL_LIBRARY) models/
	$(RUN) -m akin_sizer.cli datasheet $(DATASHEET_INPUTS) --output doc/datasheet.rst

clean:
	rm -rf $(BUILD)

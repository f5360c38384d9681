# Moorbus column

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := pixel pullup receiver delay_line bias level_shifter
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := pullup receiver delay_line pixel pixel_array level_shifter bias column
GDS := $(LAYOUTS:%=build/gds/%.gds)
PYTHON_EXE ?= python3
CONFIG := signoff/moorbus.toml
# Drawn blocks and the macro, each extracted by signoff from its own configuration
DRAWN := pixel_array pullup receiver delay_line bias level_shifter column
MERGED := $(DRAWN:%=build/merged/%.spice)

.PHONY: all deps netlists logic layout merged lef plots datasheet-plots pattern test ci crossings clean

all: netlists logic layout merged lef

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

# KLayout builds the kit's PCells one at a time, so no parallel runs here
.NOTPARALLEL: layout
layout: $(GDS)

build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

# The array draws its tiles with the pixel script's own code
build/gds/pixel_array.gds: layout/pixel.py

# The macro reads every leaf's GDS, so a change in any leaf rebuilds it, and
# takes the array's track positions from the pixel script
build/gds/column.gds: $(filter-out build/gds/column.gds build/gds/pixel.gds,$(GDS)) layout/pixel.py

# The macro's abstract, written by Magic from its GDS
lef: build/lef/column.lef

build/lef/column.lef: build/gds/column.gds
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tools/write_lef.tcl
	@test -s $@

# The column simulates each drawn block as signoff extracts it from its own
# configuration, with the parallel fingers merged into one device each
merged: $(MERGED)

build/extracted/%.spice: build/gds/%.gds signoff/%.toml $(NETLISTS)
	signoff extract signoff/$*.toml $* --to build/extracted

build/extracted/pixel_array.spice: column/pixel_array.spice
build/extracted/column.spice: column/column.spice column/pixel_array.spice
.PRECIOUS: build/extracted/%.spice

build/merged/%.spice: build/extracted/%.spice tools/merge_fingers.py
	python3 tools/merge_fingers.py $< $@

# Pictures of the drawn blocks for the documentation, written into doc/
plots: layout
	$(PYTHON_EXE) tools/plot_layouts.py doc $(GDS)

# Datasheet plots from a finished sign-off run of the column (RUN=its folder)
RUN ?= build/signoff/moorbus
datasheet-plots: deps
	python3 tools/plot_datasheet.py $(RUN) doc

logic: build/column_fsm

# d_cosim wants one input and one output vector, which the wrapper gives
build/column_fsm: rtl/column_fsm_cosim.sv rtl/column_fsm.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s column_fsm_cosim -o $@ $^

# Python packages of the measurements and tests
deps:
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# main job: the 20-avalanche pattern at the typical corner
pattern: all deps
	signoff sim $(CONFIG) pattern --corner typ

test: all deps
	python3 -m pytest -q tests

ci: all test
	signoff run $(CONFIG)

# Once-off runs at the crossings of the specification's ranges, outside CI
CROSSINGS := slow_hot,fast_cold,rc_worst,rc_best
crossings: all deps
	signoff sim signoff/crossings/crossings.toml rise hysteresis delay recharge crosstalk shift ipu setup wake startup --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

clean:
	rm -rf build

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := bitcell bitcell_2x2 header predischarge sense wldriver coldriver
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := cells/bitcell.spice cells/header.spice cells/predischarge.spice cells/sense.spice cells/wldriver.spice cells/coldriver.spice
JOBS ?= 2

.PHONY: all venv cells compile views study retention size test unit signoff clean bitcell-trial

all: venv cells compile

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

cells: $(GDS) $(NETLISTS)

build/gds/%.gds: cells/%.tcl cells/draw.tcl design/cells.toml
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 2; }
	mkdir -p build/gds build/magic/$*
	rm -f $@
	cd build/magic/$* && $(MAGIC) ../../../cells/$*.tcl > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	test -s $@ || { tail -n 30 build/magic/$*/magic.log; exit 1; }

build/gds/bitcell_2x2.gds: build/gds/bitcell.gds
build/gds/header.gds: design/sizing.toml build/gds/bitcell.gds
build/gds/predischarge.gds build/gds/sense.gds build/gds/wldriver.gds build/gds/coldriver.gds: build/gds/bitcell.gds

# schematics at the sizes of design/cells.toml; the header follows the finger count of design/sizing.toml
$(NETLISTS): cells/%.spice: design/cells.toml src/orogate/netlist.py $(VENV)/.installed
	$(BIN)/orogate netlist $* > $@.new
	mv $@.new $@

cells/header.spice: design/sizing.toml

# the 32-row column, the 16 x 16 array and the views of their cells
COLUMN := build/sram_32x1
ARRAY := build/sram_16x16
LAYOUT_SOURCES := $(GDS) $(NETLISTS) $(wildcard src/orogate/layout/*.py) src/orogate/compile.py src/orogate/netlist.py
compile: $(COLUMN)/sram_32x1.gds $(ARRAY)/sram_16x16.gds

$(COLUMN)/sram_32x1.gds: $(LAYOUT_SOURCES)
	$(BIN)/orogate compile --rows 32 --cols 1 --out $(COLUMN)

$(ARRAY)/sram_16x16.gds: $(LAYOUT_SOURCES)
	$(BIN)/orogate compile --rows 16 --cols 16 --word 4 --out $(ARRAY)

# commit what this copies; signoff compares views/ with the rebuilt files
views: compile
	mkdir -p views/sram_32x1 views/sram_16x16
	cp $(COLUMN)/*.lef $(COLUMN)/*.v views/sram_32x1/
	cp $(ARRAY)/*.lef $(ARRAY)/*.v views/sram_16x16/

# DRC and LVS of the bitcell and its 2x2 tile at other sizes, for example
# make bitcell-trial SIZES="wp 3.0 lp1 0.5 lp2 0.5 wn4 0.84 ln4 0.2 wn5 0.84 ln5 0.2 wf 0.84"
TRIAL := build/trial
bitcell-trial: venv
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 2; }
	@test -n "$(SIZES)" || { echo "SIZES is not set"; exit 2; }
	rm -rf $(TRIAL)
	mkdir -p $(TRIAL)/magic/bitcell $(TRIAL)/magic/bitcell_2x2
	cp design/cells.toml $(TRIAL)/cells.toml
	cd $(TRIAL)/magic/bitcell && OROGATE_CELLS=../../cells.toml OROGATE_BITCELL_SIZES="$(SIZES)" $(MAGIC) ../../../../cells/bitcell.tcl > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	test -s $(TRIAL)/gds/bitcell.gds || { tail -n 30 $(TRIAL)/magic/bitcell/magic.log; exit 1; }
	$(BIN)/orogate netlist bitcell --cells $(TRIAL)/cells.toml --sizes "$(SIZES)" > $(TRIAL)/magic/bitcell/sized.spice
	cd $(TRIAL)/magic/bitcell_2x2 && $(MAGIC) ../../../../cells/bitcell_2x2.tcl > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	test -s $(TRIAL)/gds/bitcell_2x2.gds || { tail -n 30 $(TRIAL)/magic/bitcell_2x2/magic.log; exit 1; }
	printf '%s\n' 'include = "signoff/sram.limits.toml"' 'name = "trial"' '' '[library]' \
	  'cells = ["bitcell", "bitcell_2x2"]' 'layout = "$(TRIAL)/gds/{cell}.gds"' '' \
	  '[[cell]]' 'name = "bitcell"' 'schematic = "$(TRIAL)/magic/bitcell/sized.spice"' '' \
	  '[[cell]]' 'name = "bitcell_2x2"' 'schematic = "cells/bitcell_2x2.spice"' 'joined = ["VDDA"]' > $(TRIAL)/trial.toml
	signoff run $(TRIAL)/trial.toml --only drc,lvs -v

study: venv
	$(BIN)/orogate study --jobs $(JOBS)

# the keepers of the candidate table on the column periphery page
KEEPERS ?= nfet:0.42:16,pfethvt:0.42:1,pfet:0.42:8,nfet:0.42:8
retention: venv
	$(BIN)/orogate retention --jobs $(JOBS) --keepers $(KEEPERS)

ROWS ?= 32
size: venv
	$(BIN)/orogate size --rows $(ROWS) --corners tt,ss,ff,sf,fs --vdd 1.62,1.8,1.98 --jobs $(JOBS)

unit: venv
	$(BIN)/pytest -q

signoff: all
	signoff run signoff/sram.toml

test: unit all
	signoff run signoff/sram.toml -v; status=$$?; \
	echo "open rows (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

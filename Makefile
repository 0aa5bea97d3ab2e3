PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := bitcell bitcell_2x2 header predischarge
GDS := $(CELLS:%=build/gds/%.gds)
JOBS ?= 2

.PHONY: all venv cells study test unit signoff clean

all: venv cells

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

cells: $(GDS)

build/gds/%.gds: cells/%.tcl cells/draw.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 2; }
	mkdir -p build/gds build/magic/$*
	cd build/magic/$* && $(MAGIC) ../../../cells/$*.tcl > magic.log 2>&1 || { tail -n 30 magic.log; exit 1; }
	test -s $@

build/gds/bitcell_2x2.gds: build/gds/bitcell.gds

study: venv
	$(BIN)/python -m orogate.study --jobs $(JOBS)

unit: venv
	$(BIN)/pytest -q

signoff: all
	signoff run signoff/sram.toml

test: unit all
	signoff run signoff/sram.toml; status=$$?; \
	echo "open rows (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

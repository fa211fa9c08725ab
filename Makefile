# Dimrail library build

PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := di_iso_lo_x1 di_lsup_x1 di_lsdn_x1 di_iso_latch_x1

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow

.PHONY: all venv gds lef lib views dimrail block bench check test signoff clean

all: gds lef lib dimrail

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

gds: venv
	$(BIN)/python -m layout.build $(CELLS)

lef: gds
	$(BIN)/python -m char.lef $(CELLS)

# Characterise the netlists that signoff extracts, then write Liberty and Verilog
lib: lef
	signoff extract signoff/dimrail.toml $(CELLS)
	$(BIN)/python -m char.characterize $(CELLS)
	$(BIN)/python -m char.liberty $(CELLS)
	$(BIN)/python -m char.verilog $(CELLS)

# Place and route the two-domain block with the committed views and the built GDS
block: lib
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/build/block BLOCK_DIR=$(CURDIR)/block PROJECT_DIR=$(CURDIR) \
		NUM_CORES=$(shell nproc)

# Run the package of this tree, so that a copy of the project checks its own cells
dimrail: gds
	$(BIN)/python -m dimrail.cli lib

# Time Dimrail and the characterisation per cell; a benchmark, not a timed test
bench: lib
	$(BIN)/python -m dimrail.bench
	$(BIN)/python -m char.characterize $(CELLS) --run build/char/bench/runs --out build/char/bench

# Copy rebuilt views over the committed ones after a deliberate change
views: lef lib
	mkdir -p views/lef views/lib/tt views/lib/ss views/verilog
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) views/lef/
	cp build/lib/tt/*.lib views/lib/tt/
	cp build/lib/ss/*.lib views/lib/ss/
	cp $(foreach cell,$(CELLS),build/verilog/$(cell).v) views/verilog/

test: venv
	$(BIN)/python -m pytest -q

signoff: all block
	signoff run signoff/dimrail.toml

check: test signoff

clean:
	rm -rf build

# Dimrail library build

PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := di_iso_lo_x1 di_lsup_x1 di_lsdn_x1 di_iso_latch_x1 di_lsup_x2 di_lsdn_x2 di_iso_hi_x1
CORNERS := tt ss

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow

# Sources that each step reads
LAYOUT_CODE := $(wildcard layout/*.py)
CHAR_CODE := char/model.py char/decks.py char/search.py char/tables.py char/characterize.py dimrail/ngspice.py \
	dimrail/intent.py signoff/dimrail.limits.toml
DIMRAIL_CODE := $(wildcard dimrail/*.py) $(wildcard dimrail/data/*)
INTENTS := $(CELLS:%=cells/%/intent.toml)

# What the build writes
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
RECORDS := $(foreach corner,$(CORNERS),$(CELLS:%=build/char/%.$(corner).json))
LIBS := $(foreach corner,$(CORNERS),build/lib/$(corner)/dimrail_$(corner).lib)
MODELS := $(CELLS:%=build/verilog/%.v)
REPORT := build/dimrail/lib.json
BLOCK := build/block/results/ihp-sg13g2/dimrail_block/base/6_final.gds
VIEWS := $(CELLS:%=views/lef/%.lef) $(foreach corner,$(CORNERS),views/lib/$(corner)/dimrail_$(corner).lib) \
	$(CELLS:%=views/verilog/%.v)

.PHONY: all venv gds lef lib dimrail block bench views test signoff check clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: $(GDS) $(LEF) $(LIBS) $(MODELS) $(REPORT)

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

gds: $(GDS)
lef: $(LEF)
lib: $(LIBS) $(MODELS)
dimrail: $(REPORT)
block: $(BLOCK)

# Layout of each cell from its recipe
build/gds/%.gds: cells/$$*/$$*.py cells/$$*/$$*.cdl $(LAYOUT_CODE) | $(VENV)/.installed
	$(BIN)/python -m layout.build $*

build/lef/%.lef: build/gds/%.gds cells/%/intent.toml char/lef.py $(LAYOUT_CODE) | $(VENV)/.installed
	$(BIN)/python -m char.lef $*

# Characterise the netlist that signoff extracts, both corners in one run
build/extracted/%.spice: build/gds/%.gds signoff/dimrail.toml
	signoff extract signoff/dimrail.toml $*

build/char/%.tt.json build/char/%.ss.json: build/extracted/%.spice cells/%/intent.toml $(CHAR_CODE) | $(VENV)/.installed
	$(BIN)/python -m char.characterize $*

$(LIBS) &: $(RECORDS) $(LEF) $(INTENTS) char/liberty.py layout/lef_reader.py dimrail/intent.py
	$(BIN)/python -m char.liberty $(CELLS)

$(MODELS) &: $(RECORDS) $(INTENTS) char/verilog.py
	$(BIN)/python -m char.verilog $(CELLS)

# Run the package of this tree, so that a copy of the project checks its own cells
$(REPORT): $(GDS) $(INTENTS) $(DIMRAIL_CODE) signoff/dimrail.toml | $(VENV)/.installed
	$(BIN)/python -m dimrail.cli lib

# Place and route the two-domain block with the committed views and the built GDS. The flow's
# own work is removed first, because it tracks none of these sources.
$(BLOCK): $(GDS) $(VIEWS) $(wildcard block/*)
	rm -rf build/block
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/build/block BLOCK_DIR=$(CURDIR)/block PROJECT_DIR=$(CURDIR) \
		NUM_CORES=$(shell nproc)

# Time Dimrail and the characterisation per cell; a benchmark, not a timed test
bench: $(NETLISTS) | $(VENV)/.installed
	$(BIN)/python -m dimrail.bench
	$(BIN)/python -m char.characterize $(CELLS) --run build/char/bench/runs --out build/char/bench

# Copy rebuilt views over the committed ones after a deliberate change
views: $(LEF) $(LIBS) $(MODELS)
	mkdir -p views/lef views/lib/tt views/lib/ss views/verilog
	cp $(LEF) views/lef/
	$(foreach corner,$(CORNERS),cp build/lib/$(corner)/dimrail_$(corner).lib views/lib/$(corner)/;)
	cp $(MODELS) views/verilog/

# The tests read the built cells, their netlists and the routed block
test: all $(BLOCK)
	$(BIN)/python -m pytest -s

signoff: all $(BLOCK)
	signoff run signoff/dimrail.toml

check: test signoff

clean:
	rm -rf build

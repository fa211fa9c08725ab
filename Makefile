# Dimrail library build

PYTHON ?= /usr/bin/python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := di_iso_lo_x1 di_lsup_x1

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all venv gds lef views dimrail bench check test signoff clean

all: gds lef dimrail

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

gds: venv
	$(BIN)/python -m layout.build $(CELLS)

lef: gds
	$(BIN)/python -m char.lef $(CELLS)

dimrail: gds
	$(BIN)/dimrail lib

# Time Dimrail per cell; a benchmark, not a timed test
bench: gds
	$(BIN)/python -m dimrail.bench

# Copy rebuilt views over the committed ones after a deliberate change
views: lef
	mkdir -p views/lef
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) views/lef/

test: venv
	$(BIN)/python -m pytest -q

signoff: all
	signoff run signoff/dimrail.toml

check: test signoff

clean:
	rm -rf build

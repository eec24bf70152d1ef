# Tafgrid. `make test` is the test command that .ci/run calls.
PYTHON ?= .venv/bin/python
CELLS := hbt_pair switch_quad
SRC := $(wildcard src/tafgrid/*.py src/tafgrid/cells/*.py)

.PHONY: all layouts compare pytest signoff test clean

all: layouts signoff

# build/gds/CELL.gds and build/spice/CELL.spice for every cell
layouts: $(foreach c,$(CELLS),build/gds/$(c).gds build/spice/$(c).spice)

build/gds/%.gds build/spice/%.spice: $(SRC)
	$(PYTHON) -m tafgrid layouts --out build $*

# netgen: compiler netlist against the reference schematic, node for node
compare: layouts
	@set -e; for c in $(CELLS); do $(PYTHON) -m tafgrid compare $$c; done

pytest: layouts
	$(PYTHON) -m pytest -q

signoff: layouts
	signoff run signoff/mixer.toml

# build from source, pytest (its netgen compare of each cell is the one `make compare` runs),
# signoff whole, print the pending list
test:
	rm -rf build
	$(MAKE) layouts pytest
	signoff run signoff/mixer.toml
	@echo "== signoff/pending (open items; no release while it holds a row)"
	@cat signoff/pending

clean:
	rm -rf build

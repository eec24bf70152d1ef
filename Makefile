# Tafgrid. `make test` is the test command that .ci/run calls.
PYTHON ?= .venv/bin/python
SHELL := /bin/bash
CELLS := hbt_pair switch_quad rppd_array cmim_array sub_grid guard_ring rf_pad probe_mux hbt_single
DESIGNS := pair_tile gm_stage quad_stage load_filter level_shifter bias_gen
SRC := $(wildcard src/tafgrid/*.py src/tafgrid/cells/*.py)
CELL_GDS := $(CELLS:%=build/gds/%.gds)
DESIGN_GDS := $(DESIGNS:%=build/gds/%.gds)

PIECES := gm_stage quad_stage load_filter level_shifter bias_gen

.PHONY: all layouts extract klvs compare pytest rules signoff sizes fault-figures test clean

all: layouts signoff

# build/gds/NAME.gds and build/spice/NAME.spice for every cell (at its defaults) and design
layouts: $(CELL_GDS) $(DESIGN_GDS)

$(CELL_GDS): build/gds/%.gds: $(SRC)
	$(PYTHON) -m tafgrid layouts --out build $*

$(DESIGN_GDS): build/gds/%.gds: designs/%.toml designs/sizes.toml $(SRC)
	$(PYTHON) -m tafgrid build designs/$*.toml --out build

# the extractions that signoff simulates (signoff/mixer.toml, `extracted =`), at both interconnect
# corners: Magic's "c" netlist (build/extracted, through signoff/magic_c.toml, since mixer.toml
# names files that this step writes; rf_pad's in build/magic from src/tafgrid/magic_c.tcl, since
# signoff extract refuses the kit's ESD cells) with the drawn wires' resistance, typ from the
# kit's ITF (build/extracted_r/typ); then the high-end corner (build/extracted_r/high): the wires
# at the high-end values of the kit's Magic rules, the capacitance from Magic at the hrhc style
# on flat copies labelled with the nets' names (build/magic_high)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
extract: layouts
	signoff extract signoff/magic_c.toml $(PIECES)
	rm -rf build/magic build/magic_high build/extracted_r && mkdir -p build/magic
	cd build/magic && CELL=rf_pad GDS=../gds/rf_pad.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../src/tafgrid/magic_c.tcl > rf_pad.log 2>&1 || { tail -5 rf_pad.log; exit 1; }
	grep -q "^magic_c: wrote rf_pad.spice" build/magic/rf_pad.log
	$(PYTHON) -m tafgrid extract --out build --wires typ --label build/magic_high $(PIECES)
	$(PYTHON) -m tafgrid extract --out build --wires typ --label build/magic_high --magic build/magic rf_pad
	$(PYTHON) -m tafgrid extract --out build --wires high --caps build/magic_high $(PIECES)
	$(PYTHON) -m tafgrid extract --out build --wires high --caps build/magic_high --magic build/magic rf_pad

# the kit's KLayout LVS deck, in deep mode, on every cell and tile against its reference
# schematic, one run folder a cell in build/klvs/
klvs: layouts
	$(PYTHON) -m tafgrid klvs --out build $(CELLS) $(DESIGNS)

# netgen: compiler netlist against the reference schematic, node for node (sub_grid's and
# guard_ring's ptap1 is a black box to netgen, its A and P compared)
COMPARED := $(CELLS) $(DESIGNS)
compare: layouts
	@set -e; for c in $(COMPARED); do $(PYTHON) -m tafgrid compare $$c; done

pytest: extract
	$(PYTHON) -m pytest -q

# the layout rule script: rings closed, devices in rings, substrate-grid pitch, one-net cells;
# then every tile's drawn spans against their budgets at both interconnect corners (docs/cells.md,
# "Span budgets")
rules: layouts
	$(PYTHON) -m tafgrid rules --out build $(CELLS) $(DESIGNS)
	$(PYTHON) -m tafgrid spans --out build $(DESIGNS)

# signoff whole at both interconnect corners
signoff: extract
	signoff run signoff/mixer.toml
	signoff run signoff/mixer.toml -D wires=high

# designs/sizes.toml from the operating point (npn13G2, rppd, cap_cmim at the specification's
# corners, then closed forms). Generated and committed; tests/test_sizes.py regenerates it and
# holds the committed file and the reference schematics equal to it.
SIZING_SRC := $(wildcard src/tafgrid/sizing/*.py)
sizes: designs/sizes.toml
designs/sizes.toml: $(SIZING_SRC) signoff/mixer.limits.toml
	$(PYTHON) -m tafgrid size --out $@
	$(PYTHON) -m tafgrid size-table --doc docs/mixer.md --sizes $@

# The three circuit faults of the plan, each on a patched copy's schematic, on the bench of the
# row it must fail (architecture section 7). Not part of `make test`; figures in docs/review.md.
# signoff sim exits 1 when a row is missed, as a caught fault's row is; the run fails here only
# when the row's figure line is missing from its output.
FAULT_RUNS := quad_emitter_halved:conv:loft_corners degen_shorted:compress:p1db_in esd_4x_wider:noise:nf_pad_rise
fault-figures:
	@mkdir -p build/faults
	@set -e; for r in $(FAULT_RUNS); do IFS=: read f b row <<< "$$r"; out=build/faults/$$f.$$b.txt; \
	  echo "== $$f on $$b"; tests/faults/schematic_run.sh $$f $$b > $$out 2>&1 || true; cat $$out; \
	  grep -q "^row $$row, \(met\|missed\) on the schematic" $$out || { echo "$$f: no figure of row $$row" >&2; exit 1; }; done

# build from source, the pieces' extractions (once, as pytest's prerequisite), pytest (its netgen compare of each cell and design
# is the one `make compare` runs), the rule script, signoff whole at both interconnect corners,
# print the pending list
test:
	rm -rf build
	$(MAKE) layouts
	$(MAKE) pytest rules
	signoff run signoff/mixer.toml
	signoff run signoff/mixer.toml -D wires=high
	@echo "== signoff/pending (open items; no release while it holds a row)"
	@cat signoff/pending

clean:
	rm -rf build

# Set-up is part of the build: the first make creates .venv and installs the package with
# its dependencies, and later runs reuse it until pyproject.toml changes.
PYTHON3 ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
READY = $(VENV)/.installed
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

KELSIZE = $(PYTHON) -m kelsize
CELL = column_buffer
# v2, the block that is laid out and signed off
SPEC = specs/$(CELL)_v2.toml
BUILD = build/$(CELL)_v2
SIZES = $(BUILD)/sizes.json
# v3, rendered for its schematic runs (doc/v3.rst); not laid out or signed off yet
SPEC_V3 = specs/$(CELL).toml
BUILD_V3 = build/$(CELL)
SIZES_V3 = $(BUILD_V3)/sizes.json

.PHONY: all setup netlist layout lut test signoff bench crossings mc mc-full clean

all: lut netlist layout

setup: $(READY)

# a half-made environment would be reused, so the marker is written last
$(READY): pyproject.toml
	test -x $(PYTHON) || $(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

netlist: $(SIZES) $(SIZES_V3)

# kelsize writes the netlist, sizes.json and the budgets together, so sizes.json stands for all;
# the budgets read the tables, which lut keeps up to date
$(SIZES): $(SPEC) templates/$(CELL).spice.j2 specs/$(CELL)_v2.routing.toml $(wildcard src/kelsize/*.py) | $(READY) lut
	$(KELSIZE) size $(SPEC) --out $(BUILD)

# v3 is sized from targets: the search reads the tables, the locked limits, the routing file and
# the pending list, on which every budget that it cannot meet must stand
$(SIZES_V3): $(SPEC_V3) templates/$(CELL)_v3.spice.j2 signoff/$(CELL).limits.toml signoff/pending specs/$(CELL).routing.toml $(wildcard src/kelsize/*.py) | $(READY) lut
	$(KELSIZE) size $(SPEC_V3) --out $(BUILD_V3)

layout: netlist
	$(KELSIZE) layout --sizes $(SIZES) --out build/layout

# kelsize lut rebuilds only the tables whose deck or model library changed
lut: | $(READY)
	$(KELSIZE) lut --devices nfet_01v8_lvt,pfet_01v8_lvt --resistors res_xhigh_po_0p35 --vdd 1.5

test: | $(READY) lut
	$(PYTHON) -m pytest -q tests

signoff: | $(READY)
	$(KELSIZE) signoff

# characterisation of v2 at the 45 points of the locked corners, outside CI (build/bench/column_buffer_v2)
bench: netlist layout
	$(KELSIZE) bench $(BUILD) --vdd 1.35,1.5,1.65 --temps -10,27,85

# process crossed with the passives (doc/crossings.rst), outside CI
CROSSINGS = ss_lowrc,ff_highrc,sf_lowrc,sf_highrc,fs_lowrc,fs_highrc
crossings: netlist layout
	$(KELSIZE) bench $(BUILD) --config signoff/$(CELL)_crossings.toml --corners $(CROSSINGS) --out build/bench/crossings

# mismatch samples of the extracted v2 block, outside CI (build/mc/column_buffer_v2, doc/mc.rst)
mc: netlist layout
	$(KELSIZE) mc $(BUILD) --runs 40 --seed 7 --vdd 1.35

# 400 samples at every corner and temperature; many CPU hours, outside CI (doc/timing.rst)
mc-full: netlist layout
	$(KELSIZE) mc $(BUILD) --runs 400 --seed 7 --vdd 1.35 --corners tt,ss,ff,sf,fs --out build/mc/$(CELL)_v2_full

clean:
	rm -rf build

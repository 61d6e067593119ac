# Set-up is part of the build: the first make creates .venv and installs the package with
# its dependencies, and later runs reuse it until pyproject.toml changes.
PYTHON3 ?= python3
VENV = .venv
PYTHON = $(VENV)/bin/python
READY = $(VENV)/.installed
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

KELSIZE = $(PYTHON) -m kelsize
CELL = column_buffer
SPEC = specs/$(CELL).toml
BUILD = build/$(CELL)
SIZES = $(BUILD)/sizes.json
# v3 front end, rendered for its schematic runs (doc/v3.rst); not laid out or signed off yet
SPEC_V3 = specs/$(CELL)_v3.toml
SIZES_V3 = build/$(CELL)_v3/sizes.json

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
$(SIZES): $(SPEC) templates/$(CELL).spice.j2 $(wildcard src/kelsize/*.py) | $(READY) lut
	$(KELSIZE) size $(SPEC) --out $(BUILD)

# the v3 render also writes predictions.json (peak current and slew of each class-B edge),
# which reads the tables and the corners of the locked limits
$(SIZES_V3): $(SPEC_V3) templates/$(CELL)_v3.spice.j2 signoff/$(CELL).limits.toml $(wildcard src/kelsize/*.py) | $(READY) lut
	$(KELSIZE) size $(SPEC_V3) --out build/$(CELL)_v3

layout: netlist
	$(KELSIZE) layout --sizes $(SIZES) --out build/layout

# kelsize lut rebuilds only the tables whose deck or model library changed
lut: | $(READY)
	$(KELSIZE) lut --devices nfet_01v8_lvt,pfet_01v8_lvt --resistors res_xhigh_po_0p35 --vdd 1.5

test: | $(READY) lut
	$(PYTHON) -m pytest -q tests

signoff: | $(READY)
	$(KELSIZE) signoff

# characterisation at the 45 points of the locked corners, outside CI (build/bench/column_buffer)
bench: netlist layout
	$(KELSIZE) bench $(BUILD) --vdd 1.35,1.5,1.65 --temps -10,27,85

# process crossed with the passives (doc/crossings.rst), outside CI
CROSSINGS = ss_lowrc,ff_highrc,sf_lowrc,sf_highrc,fs_lowrc,fs_highrc
crossings: netlist layout
	$(KELSIZE) bench $(BUILD) --config signoff/$(CELL)_crossings.toml --corners $(CROSSINGS) --out build/bench/crossings

# mismatch samples of the extracted block, outside CI (build/mc/column_buffer, doc/mc.rst)
mc: netlist layout
	$(KELSIZE) mc $(BUILD) --runs 40 --seed 7 --vdd 1.35

# 400 samples at every corner and temperature; many CPU hours, outside CI (doc/timing.rst)
mc-full: netlist layout
	$(KELSIZE) mc $(BUILD) --runs 400 --seed 7 --vdd 1.35 --corners tt,ss,ff,sf,fs --out build/mc/$(CELL)_full

clean:
	rm -rf build

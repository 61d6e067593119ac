PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))

KELSIZE = $(PYTHON) -m kelsize
CELL = column_buffer
SPEC = specs/$(CELL).toml
BUILD = build/$(CELL)
SIZES = $(BUILD)/sizes.json

.PHONY: all netlist layout lut test signoff clean

all: netlist layout lut

netlist: $(SIZES)

# kelsize writes the netlist and sizes.json together, so sizes.json stands for both
$(SIZES): $(SPEC) $(wildcard templates/*.j2) $(wildcard src/kelsize/*.py)
	$(KELSIZE) size $(SPEC) --out $(BUILD)

layout: netlist
	$(KELSIZE) layout --sizes $(SIZES) --out build/layout

# kelsize lut rebuilds only the tables whose deck or model library changed
lut:
	$(KELSIZE) lut --devices nfet_01v8_lvt,pfet_01v8_lvt --vdd 1.5

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(KELSIZE) signoff

clean:
	rm -rf build

# ============================================================================
# Makefile    netlists, layouts, tests and sign-off of daysizer
# ============================================================================

PYTHON ?= python3
CELLS  := mult

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: all netlist layout test signoff clean

all: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS)

build/netlist/%.spice: templates/%.spice.j2 sizing/%.json daysizer/netlist.py daysizer/sizing.py
	$(PYTHON) -m daysizer.netlist $* sizing/$*.json $@

build/gds/%.gds: sizing/%.json $(wildcard daysizer/layout/*.py)
	$(PYTHON) -m daysizer.layout $* sizing/$*.json $@

test: netlist
	$(PYTHON) -m pytest -q

signoff: netlist layout
	signoff run signoff/defuzz.toml

clean:
	rm -rf build spec

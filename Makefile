# ============================================================================
# Makefile    netlists, layouts, tests and sign-off of daysizer
# ============================================================================

PYTHON ?= python3
CELLS  := mult

BENCHES  := mult_op mult_dc mult_lin mult_flat mult_idle mult_step ml_triode

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
DECKS    := $(BENCHES:%=build/benches/%.sp)

.PHONY: all netlist benches layout test signoff clean surface-points surface-check model-figures

all: netlist benches layout

netlist: $(NETLISTS)

benches: $(DECKS)

layout: $(LAYOUTS)

build/netlist/%.spice: templates/%.spice.j2 sizing/%.json daysizer/netlist.py daysizer/sizing.py
	$(PYTHON) -m daysizer.netlist $* sizing/$*.json $@

build/benches/%.sp: benches/%.sp.j2 benches/_mult_common.j2 sizing/mult.json daysizer/netlist.py
	$(PYTHON) -m daysizer.netlist mult sizing/mult.json $@ --bench $*

build/gds/%.gds: sizing/%.json $(wildcard daysizer/layout/*.py) daysizer/sizing.py daysizer/cells.py
	$(PYTHON) -m daysizer.layout $* sizing/$*.json $@

# ----------------------------------------------------------------------------
# Reference model
# ----------------------------------------------------------------------------

SURFACE := tests/cases/surface_points.csv

surface-points:
	$(PYTHON) -m daysizer.surface $(SURFACE)

surface-check:
	$(PYTHON) -m daysizer.surface build/model/surface_points.csv
	@diff -u $(SURFACE) build/model/surface_points.csv || \
	  { echo "surface-check: $(SURFACE) differs from the model; run make surface-points" >&2; exit 1; }

model-figures:
	$(PYTHON) -m daysizer.model_figures doc/figures

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlist benches
	$(PYTHON) -m pytest -q

signoff: netlist benches layout
	signoff run signoff/defuzz.toml

clean:
	rm -rf build spec

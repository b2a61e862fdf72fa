# ============================================================================
# Makefile    netlists, layouts, tests and sign-off of daysizer
# ============================================================================

BOOT_PYTHON ?= python3
VENV        ?= build/venv
PYTHON      := $(VENV)/bin/python
CELLS       := mult

BENCHES  := mult_op mult_dc mult_lin mult_flat mult_idle mult_step ml_triode

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)
DECKS    := $(BENCHES:%=build/benches/%.sp)

.PHONY: all venv netlist benches layout test signoff clean distclean surface-points surface-check model-figures

all: netlist benches layout

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

# The packages of pyproject.toml go into $(VENV) on the first run, and the
# stamp keeps later runs from asking the registry again. Targets take the
# stamp as an order-only prerequisite, so a reinstall does not rebuild views.
VENV_STAMP := $(VENV)/.installed
DOC_STAMP  := $(VENV)/.installed-doc
PIP        := $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check
PYPROJECT  := import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]

venv: $(VENV_STAMP)

$(VENV_STAMP): pyproject.toml
	@$(BOOT_PYTHON) -c 'import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))' || \
	  { echo "venv: $(BOOT_PYTHON) must be Python 3.11 or later with the venv and ensurepip modules" >&2; exit 1; }
	@echo "venv: installing the packages of pyproject.toml into $(VENV)"
	$(BOOT_PYTHON) -m venv $(VENV)
	$(PYTHON) -c '$(PYPROJECT); print(*project["dependencies"], sep="\n")' > $(VENV)/requirements.txt
	$(PIP) -r $(VENV)/requirements.txt
	touch $@

$(DOC_STAMP): $(VENV_STAMP)
	$(PYTHON) -c '$(PYPROJECT); print(*project["optional-dependencies"]["doc"], sep="\n")' > $(VENV)/requirements-doc.txt
	$(PIP) -r $(VENV)/requirements-doc.txt
	touch $@

netlist: $(NETLISTS)

benches: $(DECKS)

layout: $(LAYOUTS)

build/netlist/%.spice: templates/%.spice.j2 sizing/%.json daysizer/netlist.py daysizer/sizing.py | $(VENV_STAMP)
	$(PYTHON) -m daysizer.netlist $* sizing/$*.json $@

build/benches/%.sp: benches/%.sp.j2 benches/_mult_common.j2 sizing/mult.json daysizer/netlist.py | $(VENV_STAMP)
	$(PYTHON) -m daysizer.netlist mult sizing/mult.json $@ --bench $*

build/gds/%.gds: sizing/%.json $(wildcard daysizer/layout/*.py) daysizer/sizing.py daysizer/cells.py | $(VENV_STAMP)
	$(PYTHON) -m daysizer.layout $* sizing/$*.json $@

# ----------------------------------------------------------------------------
# Reference model
# ----------------------------------------------------------------------------

SURFACE := tests/cases/surface_points.csv

surface-points: | $(VENV_STAMP)
	$(PYTHON) -m daysizer.surface $(SURFACE)

surface-check: | $(VENV_STAMP)
	$(PYTHON) -m daysizer.surface build/model/surface_points.csv
	@diff -u $(SURFACE) build/model/surface_points.csv || \
	  { echo "surface-check: $(SURFACE) differs from the model; run make surface-points" >&2; exit 1; }

model-figures: | $(DOC_STAMP)
	$(PYTHON) -m daysizer.model_figures doc/figures

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: surface-check netlist benches
	$(PYTHON) -m pytest -q

signoff: netlist benches layout
	signoff run signoff/defuzz.toml

# clean keeps the Python environment and distclean removes it too.
clean:
	if [ -d build ]; then find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +; fi
	rm -rf spec

distclean:
	rm -rf build spec

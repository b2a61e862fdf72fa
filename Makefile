# ============================================================================
# Makefile    netlists, layouts, tests and sign-off of daysizer
# ============================================================================

BOOT_PYTHON ?= python3
VENV        ?= build/venv
PYTHON      := $(VENV)/bin/python
CELLS       := pair min mult
DRAWN       := mult

BENCHES  := mult_op mult_dc mult_lin mult_flat mult_idle mult_step ml_triode
JOBS     ?= $(shell nproc)

# gm/ID tables: DEVICE_PROCESS_TEMP, with m40 for -40 C
TABLE_NAMES := $(foreach device,nfet_01v8 pfet_01v8,$(foreach process,tt ss ff,\
                 $(foreach temp,m40 27 85,$(device)_$(process)_$(temp))))
TABLES      := $(TABLE_NAMES:%=build/gmid/%.npz)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(DRAWN:%=build/gds/%.gds)
DECKS    := $(BENCHES:%=build/benches/%.sp)

.PHONY: all venv tables table-files sizing sizing-check netlist benches layout test signoff \
        clean distclean surface-points surface-check model-figures

all: sizing netlist benches layout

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

# ----------------------------------------------------------------------------
# gm/ID tables
# ----------------------------------------------------------------------------

# each table runs in its own folder with one ngspice thread, so the sweeps
# share the cores through make
tables:
	$(MAKE) -j$(JOBS) table-files

table-files: $(TABLES)

build/gmid/%.npz: tables/sweep.sp.j2 daysizer/gmid.py daysizer/spice.py | $(VENV_STAMP)
	$(PYTHON) -m daysizer.gmid $* $@

# ----------------------------------------------------------------------------
# Sizing from the tables
# ----------------------------------------------------------------------------

SIZED := $(foreach cell,$(CELLS),build/sizing/$(cell).json build/sizing/$(cell).predicted.json) \
         build/sizing/report.md

sizing: tables $(SIZED)

$(SIZED) &: sizing/targets.toml $(wildcard daysizer/sizer/*.py) daysizer/gmid.py $(TABLES) | $(VENV_STAMP)
	$(PYTHON) -m daysizer.sizer sizing/targets.toml build/sizing

# every prediction against the operating point of its netlist, at tt, ss and ff
sizing-check: sizing netlist
	$(PYTHON) -m daysizer.opcheck build/sizing/check.md

# ----------------------------------------------------------------------------
# Netlists, benches and layouts
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

benches: $(DECKS)

layout: $(LAYOUTS)

build/netlist/%.spice: templates/%.spice.j2 build/sizing/%.json daysizer/netlist.py daysizer/sizing.py daysizer/cells.py | $(VENV_STAMP)
	$(PYTHON) -m daysizer.netlist $* build/sizing/$*.json $@

build/benches/%.sp: benches/%.sp.j2 benches/_mult_common.j2 build/sizing/mult.json daysizer/netlist.py | $(VENV_STAMP)
	$(PYTHON) -m daysizer.netlist mult build/sizing/mult.json $@ --bench $*

build/gds/%.gds: build/sizing/%.json $(wildcard daysizer/layout/*.py) daysizer/sizing.py daysizer/cells.py | $(VENV_STAMP)
	$(PYTHON) -m daysizer.layout $* build/sizing/$*.json $@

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

test: surface-check sizing-check benches
	$(PYTHON) -m pytest -q

signoff: sizing netlist benches layout
	signoff run signoff/defuzz.toml

# clean keeps the Python environment and distclean removes it too.
clean:
	if [ -d build ]; then find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +; fi
	rm -rf spec

distclean:
	rm -rf build spec

# ============================================================================
# Makefile    netlists, layouts, tests and sign-off of daysizer
# ============================================================================

BOOT_PYTHON ?= python3
VENV        ?= build/venv
PYTHON      := $(VENV)/bin/python
CELLS       := pair min mult czgen
DRAWN       := mult

BENCHES  := mult_op mult_dc mult_lin mult_flat mult_idle mult_step ml_triode
JOBS     ?= $(shell nproc)

# gm/ID tables: DEVICE_PROCESS_TEMP, with m40 for -40 C
TABLE_NAMES := $(foreach device,nfet_01v8 pfet_01v8,$(foreach process,tt ss ff,\
                 $(foreach temp,m40 27 85,$(device)_$(process)_$(temp))))
TABLES      := $(TABLE_NAMES:%=build/gmid/%.npz)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
SURFACE  := tests/cases/surface_points.csv
LAYOUTS  := $(DRAWN:%=build/gds/%.gds)
DECKS    := $(BENCHES:%=build/benches/%.sp)

.PHONY: all venv tables table-files sizing sizing-check netlist benches layout test signoff \
        study clean distclean surface-points surface-check model-figures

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

SIZED := $(foreach cell,pair min mult,build/sizing/$(cell).json build/sizing/$(cell).predicted.json) \
         build/sizing/report.md

# cells of the architecture study, sized after MULT from their own targets
STUDY_CELLS := czgen dividers passcell amp_planned amp_pass amp_invert
STUDY_SIZED := $(foreach cell,$(STUDY_CELLS),build/sizing/$(cell).json build/sizing/$(cell).study.json)
SIZER_CODE  := $(wildcard daysizer/sizer/*.py) daysizer/gmid.py

sizing: tables $(SIZED) $(STUDY_SIZED)

$(SIZED) &: sizing/targets.toml $(SIZER_CODE) $(TABLES) | $(VENV_STAMP)
	$(PYTHON) -m daysizer.sizer sizing/targets.toml build/sizing

build/sizing/czgen.json build/sizing/czgen.study.json &: sizing/czgen.toml $(SIZED) $(SIZER_CODE) | $(VENV_STAMP)
	$(PYTHON) -m daysizer.sizer.czgen sizing/czgen.toml build/sizing

build/sizing/dividers.json build/sizing/dividers.study.json &: sizing/dividers.toml $(SIZED) $(SIZER_CODE) | $(VENV_STAMP)
	$(PYTHON) -m daysizer.sizer.dividers sizing/dividers.toml build/sizing

build/sizing/amp_planned.json build/sizing/amp_planned.study.json \
build/sizing/amp_pass.json build/sizing/amp_pass.study.json \
build/sizing/amp_invert.json build/sizing/amp_invert.study.json &: sizing/amplifier.toml $(SIZED) $(SIZER_CODE) | $(VENV_STAMP)
	$(PYTHON) -m daysizer.sizer.amplifier sizing/amplifier.toml build/sizing

build/sizing/passcell.json build/sizing/passcell.study.json &: sizing/passcell.toml $(SURFACE) $(SIZER_CODE) $(TABLES) | $(VENV_STAMP)
	$(PYTHON) -m daysizer.sizer.passcell sizing/passcell.toml build/sizing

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
# Architecture study
# ----------------------------------------------------------------------------

# each check runs its benches at tt, ss and ff, and at the crossings where
# that is cheap, and fails when a simulation misses its prediction and the
# miss is not listed
study: sizing netlist benches
	$(PYTHON) -m daysizer.study.planned
	$(PYTHON) -m daysizer.study.mult_mc
	$(PYTHON) -m daysizer.study.dividers
	$(PYTHON) -m daysizer.study.amplifier
	$(PYTHON) -m daysizer.study.passcell
	$(PYTHON) -m daysizer.study.report build/study/study.md

# ----------------------------------------------------------------------------
# Reference model
# ----------------------------------------------------------------------------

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

test: surface-check sizing-check benches study
	$(PYTHON) -m pytest -q

signoff: sizing netlist benches layout
	signoff run signoff/defuzz.toml

# clean keeps the Python environment and distclean removes it too.
clean:
	if [ -d build ]; then find build -mindepth 1 -maxdepth 1 ! -name venv -exec rm -rf {} +; fi
	rm -rf spec

distclean:
	rm -rf build spec

# daysizer

daysizer sizes current-mode fuzzy inference cells on SKY130 (`nfet_01v8` and
`pfet_01v8`), draws them with klayout.db generators and signs each sizing off
on the laid-out block. The first block is DEFUZZ, the nine-cell
centre-of-gravity defuzzifier of the variable-universe fuzzy controller chip.
Its first cell, the multiplier MULT, is drawn and signed off here. DEFUZZ in
its chosen pass-conductance form is assembled at transistor level, and
`signoff` runs its surface, settling, supply and offset benches on the
schematic (DEFUZZ assembled schematic note in `doc/`). Its layout and every
row that is not met stand in `signoff/pending`.

## 1 Fresh machine

Build the netlists, benches and layouts from source and sign off the main job:

    make signoff

Pass the tests:

    make test

The first of them to run creates a Python environment in `build/venv` with
the `python3` first on the PATH and installs the pinned packages of
`requirements.txt` into it. Later runs use it as it is, `make clean` keeps it
and `make distclean` removes it. The pinned set was installed and passed
`.ci/run` under Python 3.11.7 and Python 3.13.5. `make requirements
BOOT_PYTHON=python3.11` rewrites the pins from the newest releases of the
packages that `pyproject.toml` names, and the tests fail when the environment
holds a package or version that `requirements.txt` does not pin.

Both commands first build the gm/ID tables (`make tables`, 18 ngspice sweeps
of nfet_01v8 and pfet_01v8 at tt, ss and ff and at -40 C, 27 C and 85 C,
run in parallel on every core, into `build/gmid`), and then size the
membership pair, the min cell and MULT from `sizing/targets.toml`
(`make sizing`, into `build/sizing` with a report). The netlists, benches and
layout are made from those sizes. `make test` also runs `make sizing-check`,
which holds every predicted gm, current and K against the ngspice operating
point of the same netlist at tt, ss and ff and writes the ratios to
`build/sizing/check.md`.

`make test` also runs `make study`, the checking simulations of the DEFUZZ
architecture study note in `doc/`, and the checks of the rule cell, its tap
stages and the reference (DEFUZZ rule cell note in `doc/`). The study sizes
CZGEN, the dividers, the output amplifier, the rule of the
pass-conductance form, the tap stages with the reference and the rule cell
from their own targets in `sizing/`, runs each check's benches at tt, ss and
ff and, where it is cheap, at the crossings, and fails when a simulation misses its prediction and the miss is
not listed with its reason in `daysizer/study/misses.toml`. It writes the
tables of `build/study/study.md`. The servo study breaks the four loops of
the servo bias at tt, ss, ff and three cold crossings, fails when one
misses its margin, and writes `build/study/servo.md`.

`make test` first runs `make surface-check`, which regenerates the surface
points of the reference model and fails when the committed
`tests/cases/surface_points.csv` differs (`make surface-points` rewrites
it). `.ci/run` checks that the command-line tools are on the PATH, then runs
the two commands above on a clean clone and prints the pending list. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list, which is not a sign-off.

`make netlist` also writes the DEFUZZ schematic, `build/netlist/defuzz.spice`,
from the tap stage, rule and readout sizings, and `make benches` writes its
decks into `build/benches/defuzz_*.sp`. Those decks start every operating
point from the block's own operating point at tt, which `make benches`
finds with one ngspice run.

The plots of the reference model note are made by `make model-figures`.

## 2 Requirements

| tool | used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction and the benches on the extracted netlist |
| ngspice 45 | benches and tests |
| Magic 8.3, netgen, KLayout | run by `signoff` |
| `python3` 3.11 or later with venv | creates `build/venv` with numpy, scipy, jinja2, klayout, matplotlib and pytest at the versions of `requirements.txt` |
| SKY130 PDK in `$PDK_ROOT` (sky130A) | models and rules |

## 3 Layout of the repository

| path | contents |
|---|---|
| `daysizer/` | reference model, gm/ID tables, sizer (one module a cell) and its operating-point check, architecture study checks, sizing reader, netlist and bench writer, ngspice runner, layout generators |
| `tables/` | Jinja2 template of the gm/ID sweep deck |
| `sizing/` | sizing targets of the cells |
| `templates/` | Jinja2 SPICE templates of the cells |
| `benches/` | Jinja2 templates of the ngspice benches |
| `signoff/` | `defuzz.toml`, the locked limits copy and the pending list |
| `doc/` | cell notes, sizer note, architecture study, reference model note, design review table |
| `tests/` | pytest; `tests/cases` holds the inputs written for the tests, `tests/faults` the deliberate-bug patches |

# ============================================================================
# conftest.py    shared paths and helpers of the tests
# ============================================================================

import json
from pathlib import Path

import pytest

from daysizer import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZED = ROOT / "build" / "sizing"
SIZING = SIZED / "mult.json"

# the sizer writes the MULT sizes from the gm/ID tables, so the tests need
# make sizing to have run first, as make test does
if not SIZING.is_file():
    raise pytest.UsageError(f"{SIZING} is missing; run make test, which sizes the cells first")


@pytest.fixture
def mult_netlist(tmp_path):
    path = tmp_path / "mult.spice"
    path.write_text(netlist.render("mult", SIZING))
    return path


def bench_deck(name, sizing_path=SIZING):
    return netlist.render("mult", sizing_path, f"{name}.sp.j2", ROOT / "benches")


def write_json(folder, name, data):
    path = folder / name
    path.write_text(json.dumps(data))
    return path


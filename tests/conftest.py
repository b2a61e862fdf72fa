# ============================================================================
# conftest.py    shared paths and helpers of the tests
# ============================================================================

from pathlib import Path

import pytest

from daysizer import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "sizing" / "mult.json"


@pytest.fixture
def mult_netlist(tmp_path):
    path = tmp_path / "mult.spice"
    path.write_text(netlist.render("mult", SIZING))
    return path


def bench_deck(name, sizing_path=SIZING):
    return netlist.render("mult", sizing_path, f"{name}.sp.j2", ROOT / "benches")

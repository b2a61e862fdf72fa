# ============================================================================
# test_spice.py    ngspice runner and figure reader
# ============================================================================

import pytest

from daysizer import spice

TINY = """* tiny
V1 a 0 1
R1 a 0 1k
.control
op
let current = -i(v1) * 1e3
echo "current_ma = $&current"
.endc
.end
"""


def test_reads_printed_figures(tmp_path):
    found = spice.run(TINY, "tt", tmp_path, expect=["current_ma"])
    assert found["current_ma"] == pytest.approx(1.0, rel=1e-6)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="not printed"):
        spice.run(TINY, "tt", tmp_path, expect=["voltage_v"])


def test_simulator_error_fails(tmp_path):
    broken = TINY.replace("R1 a 0 1k", "R1 a 0 1k\nX1 a b nokit_device")
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(broken, "tt", tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown corner"):
        spice.run(TINY, "xx", tmp_path)


def test_garbled_figure_line_fails():
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.figures("gain_db = 12..5\n")


def test_later_value_wins():
    assert spice.figures("a = 1\nnoise\na = 2\n") == {"a": 2.0}

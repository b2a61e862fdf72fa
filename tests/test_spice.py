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


PAIR = """* pair
Vg g 0 0.7
Vd d 0 0.1
X1 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1
X2 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1
.control
op
let ratio = @m.x1.msky130_fd_pr__nfet_01v8[id] / @m.x2.msky130_fd_pr__nfet_01v8[id]
echo "ratio = $&ratio"
.endc
.end
"""


def test_seed_fixes_the_mismatch_draw(tmp_path):
    nominal = spice.run(PAIR, "tt", tmp_path / "nominal", expect=["ratio"])["ratio"]
    first = spice.run(PAIR, "tt", tmp_path / "a", seed=7)["ratio"]
    again = spice.run(PAIR, "tt", tmp_path / "b", seed=7)["ratio"]
    other = spice.run(PAIR, "tt", tmp_path / "c", seed=8)["ratio"]
    assert nominal == pytest.approx(1.0, abs=1e-9)
    assert first == again
    assert first != pytest.approx(1.0, abs=1e-4)
    assert other != pytest.approx(first, abs=1e-4)


@pytest.mark.parametrize("seed", [0, -3, 2.5, True, "7"])
def test_bad_seed_fails(tmp_path, seed):
    with pytest.raises(spice.SpiceError, match="seed"):
        spice.run(PAIR, "tt", tmp_path, seed=seed)


def test_crossing_moves_temperature_and_supply():
    text = spice.compose("* deck\n.end\n", "ff", temp=85, vdd=1.62)
    assert ".temp 85" in text and ".param vdd = 1.62" in text
    assert ".param vdd = 1.98" not in text


def test_passives_follow_rc_at_a_crossing():
    text = spice.compose("* deck\n.end\n", "ff", rc="high")
    assert "continuous/parameters_fet_ff.spice" in text
    assert "continuous/parameters_res_high.spice" in text
    assert "continuous/parameters_cap_high.spice" in text
    assert "_low.spice" not in text


def test_corner_keeps_its_passives_by_default():
    text = spice.compose("* deck\n.end\n", "ff")
    assert "continuous/parameters_res_low.spice" in text
    assert "continuous/parameters_cap_low.spice" in text
    assert "_high.spice" not in text


def test_unknown_rc_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown rc"):
        spice.compose("* deck\n.end\n", "ff", rc="nokit")
    with pytest.raises(spice.SpiceError, match="unknown rc"):
        spice.run(TINY, "tt", tmp_path, rc="nokit")

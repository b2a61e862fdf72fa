# ============================================================================
# test_planned.py    table model and picks of the planned-form study
# ============================================================================

import pytest

from conftest import CASES
from daysizer import study
from daysizer.sizer import Tables
from daysizer.study import planned

ML = {"type": "nfet", "w": 1.06, "l": 1.0, "nf": 2}
OPERATING = {"vx0": 0.01, "vcfs": 0.15, "ota_tail_a": 0.8e-6}


@pytest.fixture(scope="module")
def nfet():
    return Tables().get("nfet", "tt")


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figures, expected", [
    ({"a": -5.0, "b": 3.0}, ("a", -5.0)),
    ({"b": 3.0, "a": -5.0}, ("a", -5.0)),
    ({"a": 2.0, "b": -1.0}, ("a", 2.0)),
    ({"b": -1.0, "a": 2.0}, ("a", 2.0)),
])
def test_largest_magnitude_both_orders(figures, expected):
    assert planned.largest(figures) == expected


@pytest.mark.parametrize("figures, expected", [
    ({"a": -5.0, "b": 3.0}, ("b", 3.0)),
    ({"b": 3.0, "a": -5.0}, ("b", 3.0)),
])
def test_greatest_both_orders(figures, expected):
    assert planned.greatest(figures) == expected


@pytest.mark.parametrize("pick", [planned.largest, planned.greatest])
def test_empty_pick_fails(pick):
    with pytest.raises(study.StudyError, match="nothing"):
        pick({})


# ----------------------------------------------------------------------------
# Surface points
# ----------------------------------------------------------------------------

def test_points_and_offset_state():
    points = planned.read_points()
    assert len(points) == 122
    assert points[-1]["name"] == "offset" and points[-1]["activations"] == [1 / 9] * 9
    assert points[120]["x1"] == 0.5 and points[120]["x2"] == 0.5


def test_short_point_file_fails(tmp_path):
    lines = (CASES / "surface_points.csv").read_text().splitlines()
    path = tmp_path / "short.csv"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(study.StudyError, match="120 points"):
        planned.read_points(path)


def test_garbled_point_fails(tmp_path):
    text = (CASES / "surface_points.csv").read_text().replace(",1.000000,", ",one,", 1)
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(study.StudyError, match="unreadable point"):
        planned.read_points(path)


def test_missing_point_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        planned.read_points(tmp_path / "absent.csv")


# ----------------------------------------------------------------------------
# Table model against hand figures
# ----------------------------------------------------------------------------

def test_cell_current_sign_and_zero(nfet):
    assert planned.cell_current(nfet, ML, 1.1, 1.0, 1.0, 0.01, 0.15) > 0
    assert planned.cell_current(nfet, ML, 1.0, 1.1, 1.0, 0.01, 0.15) < 0
    assert planned.cell_current(nfet, ML, 1.1, 1.0, 0.0, 0.01, 0.15) == pytest.approx(0, abs=1e-15)


def test_small_signal_weight_is_the_conductance(nfet):
    # a 2 mV difference about 1.0 V against the full-scale conductance of the sizer
    from daysizer.sizer.mult import ml_conductance
    current = planned.cell_current(nfet, ML, 1.001, 0.999, 1.0, 0.01, 0.15)
    assert current / 0.002 == pytest.approx(ml_conductance(nfet, ML, 1.0, 0.01, 0.15), rel=0.02)


def test_one_rule_pulls_the_node_to_its_tap(nfet):
    taps = [1.2] + [0.9] * 8
    node = planned.solve_node(nfet, ML, taps, [0.7] + [0.0] * 8, OPERATING)
    assert node == pytest.approx(1.2, abs=1e-6)


def test_two_equal_rules_settle_near_their_mean(nfet):
    # mobility makes the lower tap a little stronger, so the node sits below the mean
    node = planned.solve_node(nfet, ML, [0.9, 1.3] + [1.0] * 7, [1.0, 1.0] + [0.0] * 7, OPERATING)
    assert 1.05 < node < 1.1


def test_point_without_a_rule_fails(nfet):
    with pytest.raises(study.StudyError, match="no weighted mean"):
        planned.solve_node(nfet, ML, [1.0] * 9, [0.0] * 9, OPERATING)

# ============================================================================
# test_opcheck.py    sizer predictions against the ngspice operating point
# ============================================================================

import json
import math
import shutil

import pytest

from conftest import write_json
from daysizer import opcheck

CORNERS = ("tt", "ss", "ff")
PREDICTIONS = opcheck.SIZED / "min.predicted.json"


def write(tmp_path, data):
    return write_json(tmp_path, "min.predicted.json", data)


@pytest.fixture
def predictions():
    return json.loads(PREDICTIONS.read_text())


# ----------------------------------------------------------------------------
# Ratio limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, simulated, expected", [
    (1.99,     1.0,      True),
    (0.501,    1.0,      True),
    (2.01,     1.0,      False),
    (0.499,    1.0,      False),
    (2.0,      1.0,      False),
    (0.5,      1.0,      False),
    (-1.0,     1.0,      False),
    (1.0,      -1.0,     False),
    (-1.0,     -1.0,     False),
    (0.0,      1.0,      False),
    (1.0,      0.0,      False),
    (math.nan, 1.0,      False),
    (1.0,      math.nan, False),
    (math.inf, 1.0,      False),
    (1.0,      math.inf, False),
])
def test_within(predicted, simulated, expected):
    assert opcheck.within(predicted, simulated) is expected


@pytest.mark.parametrize("ratios, worst", [
    ((0.6, 1.5), 0.6),
    ((1.5, 0.6), 0.6),
    ((0.7, 1.6), 1.6),
    ((1.6, 0.7), 1.6),
])
def test_largest_error_on_a_log_scale(ratios, worst):
    rows = [{"kind": "id", "ratio": ratio} for ratio in ratios]
    rows.append({"kind": "gm", "ratio": 3.0})

    largest = opcheck.largest_errors(rows)

    assert largest["id"]["ratio"] == worst
    assert largest["gm"]["ratio"] == 3.0


# ----------------------------------------------------------------------------
# Prediction files
# ----------------------------------------------------------------------------

def test_predictions_read():
    rows = opcheck.read_predictions(PREDICTIONS)
    assert {row["corner"] for row in rows} == set(CORNERS)


def test_missing_predictions_fail(tmp_path):
    with pytest.raises(opcheck.CheckError, match="not found"):
        opcheck.read_predictions(tmp_path / "min.predicted.json")


def test_truncated_predictions_fail(tmp_path):
    text = PREDICTIONS.read_text()
    path = tmp_path / "min.predicted.json"
    path.write_text(text[:len(text) // 2])

    with pytest.raises(opcheck.CheckError, match="not a readable prediction file"):
        opcheck.read_predictions(path)


def test_empty_predictions_fail(tmp_path, predictions):
    predictions["rows"] = []
    with pytest.raises(opcheck.CheckError, match="no predictions"):
        opcheck.read_predictions(write(tmp_path, predictions))


@pytest.mark.parametrize("field, value", [
    ("kind",  "vth"),
    ("value", None),
    ("value", "fast"),
    ("value", True),
    ("type",  "nokit"),
    ("name",  None),
])
def test_garbled_prediction_fails(tmp_path, predictions, field, value):
    assert predictions["rows"][0]["kind"] == "id"
    predictions["rows"][0][field] = value
    with pytest.raises(opcheck.CheckError, match="unreadable prediction"):
        opcheck.read_predictions(write(tmp_path, predictions))


def test_predictions_of_another_cell_fail(tmp_path, predictions):
    with pytest.raises(opcheck.CheckError, match="not of 'pair'"):
        opcheck.read_predictions(write(tmp_path, predictions), "pair")


# ----------------------------------------------------------------------------
# Operating point of the sized cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ("pair", "min", "mult"))
def test_predictions_hold_at_every_corner(tmp_path, cell):
    results = opcheck.check_cell(cell, CORNERS, tmp_path / cell)

    failed = [f"{row['corner']} {row['state']} {row['kind']} {row['name']} "
              f"ratio {row['ratio']:.3f}" for row in results if not row["ok"]]
    assert not failed, f"{cell}: off by a factor of 2 or more: {failed}"
    assert {row["corner"] for row in results} == set(CORNERS)


@pytest.mark.parametrize("factor", (3.0, 0.3))
def test_planted_wrong_prediction_is_caught(tmp_path, predictions, factor):
    sized = tmp_path / "sized"
    sized.mkdir()
    shutil.copy(opcheck.SIZED / "min.json", sized)
    planted = next(row for row in predictions["rows"]
                   if row["corner"] == "tt" and row["kind"] == "id")
    planted["value"] *= factor
    write(sized, predictions)

    results = opcheck.check_cell("min", ("tt",), tmp_path / "run", sized=sized)

    failed = [opcheck.figure_name(row) for row in results if not row["ok"]]
    assert failed == [opcheck.figure_name(planted)]
    assert len(results) == sum(row["corner"] == "tt" for row in predictions["rows"])

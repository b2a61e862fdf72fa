# ============================================================================
# test_study.py    rows of the architecture study and their check
# ============================================================================

import json

import pytest

from daysizer import study


def make(**changes):
    entry = {"form": "planned", "row_name": "supply", "corner": "ff", "figure": "amplifier_ua",
             "unit": "uA", "predicted": 50.0, "simulated": 55.0, "simulation": "amp_op",
             "tolerance": {"ratio": 2}, "limit": {"max": 60}}
    entry.update(changes)
    return study.row(**entry)


# ----------------------------------------------------------------------------
# Agreement with the prediction
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, simulated, agrees", [
    (50.0, 26.0, True), (50.0, 24.9, False),
    (26.0, 50.0, True), (24.9, 50.0, False),
    (-3.0, -2.0, True), (-3.0, 2.0, False), (0.0, 1.0, False),
])
def test_ratio_tolerance_both_ways(predicted, simulated, agrees):
    assert study.agrees(make(predicted=predicted, simulated=simulated)) is agrees


@pytest.mark.parametrize("simulated, agrees", [(62.9, True), (63.1, False), (57.1, True),
                                               (56.9, False)])
def test_absolute_tolerance(simulated, agrees):
    entry = make(unit="deg", predicted=60.0, simulated=simulated, tolerance={"abs": 3})
    assert study.agrees(entry) is agrees


def test_hand_row_has_nothing_to_disagree_with():
    assert study.agrees(make(simulated=None, simulation="hand"))


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("limit, value, meets", [
    ({"max": 60}, 60.0, True), ({"max": 60}, 60.1, False),
    ({"min": 55}, 55.0, True), ({"min": 55}, 54.9, False),
    (None, 1e9, None),
])
def test_limit(limit, value, meets):
    assert study.meets(make(simulated=value, limit=limit)) is meets


def test_limit_falls_back_to_the_prediction():
    assert study.meets(make(predicted=61.0, simulated=None, simulation="hand")) is False


# ----------------------------------------------------------------------------
# Unreadable rows
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"form": "nokit"}, "form"),
    ({"row_name": "speed"}, "row"),
    ({"corner": "fs"}, "corner"),
    ({"unit": "A"}, "unit"),
    ({"figure": ""}, "figure"),
    ({"predicted": float("nan")}, "predicted"),
    ({"predicted": True}, "predicted"),
    ({"simulated": "55"}, "simulated"),
    ({"simulated": None}, "no simulated figure"),
    ({"simulation": ""}, "simulation"),
    ({"tolerance": {"ratio": 1.0}}, "exceed 1"),
    ({"tolerance": {"abs": 0}}, "positive"),
    ({"tolerance": {"ratio": 2, "abs": 1}}, "tolerance"),
    ({"tolerance": None}, "tolerance"),
    ({"limit": {"typ": 3}}, "limit"),
    ({"limit": {"max": "60"}}, "limit"),
])
def test_unreadable_row_fails(changes, message):
    with pytest.raises(study.StudyError, match=message):
        make(**changes)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_write_returns_the_misses_and_reads_back(tmp_path):
    good, bad = make(), make(figure="cells_ua", simulated=200.0)
    assert study.write("supply", [good, bad], tmp_path, listed(tmp_path, "")) == [bad]
    assert study.read(tmp_path / "supply.json") == [good, bad]


def test_empty_check_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no rows"):
        study.write("supply", [], tmp_path, listed(tmp_path, ""))


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("{", "not a readable"),
    ('{"check": "x"}', "not a readable"),
    ('{"rows": []}', "no rows"),
    ('{"rows": [3]}', "unreadable row"),
    ('{"rows": [{"form": "planned"}]}', "is not one of"),
])
def test_unreadable_file_fails(tmp_path, text, message):
    path = tmp_path / "rows.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.read(path)


def test_printed_line_names_a_miss(capsys):
    study.print_rows("supply", [make(simulated=200.0)])
    assert "MISSES PREDICTION" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

LISTED = """
[[miss]]
check  = "supply"
form   = "planned"
corner = "ff"
figure = "amplifier_ua"
reason = "the model leaves out the output stage"
"""


def listed(tmp_path, text=LISTED):
    path = tmp_path / "misses.toml"
    path.write_text(text)
    return path


def test_listed_miss_does_not_fail(tmp_path):
    miss = make(simulated=200.0)
    assert study.write("supply", [miss], tmp_path, listed(tmp_path)) == []
    assert miss["listed_miss"] == "the model leaves out the output stage"


@pytest.mark.parametrize("changes", [{"corner": "tt"}, {"figure": "cells_ua"},
                                     {"form": "pass"}])
def test_miss_listed_for_another_row_fails(tmp_path, changes):
    miss = make(simulated=200.0, **changes)
    assert study.write("supply", [miss], tmp_path, listed(tmp_path)) == [miss]


def test_listed_miss_that_agrees_fails(tmp_path):
    entry = make()
    assert study.write("supply", [entry], tmp_path, listed(tmp_path)) == [entry]


def test_listed_miss_for_every_corner(tmp_path):
    miss = make(simulated=200.0, corner="ss")
    path = listed(tmp_path, LISTED.replace('corner = "ff"', 'corner = "*"'))
    assert study.write("supply", [miss], tmp_path, path) == []


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("[[miss]\n", "not a readable"),
    (LISTED.replace('reason = "the model leaves out the output stage"\n', ""), "needs exactly"),
    (LISTED.replace('"ff"', '""'), "needs exactly"),
])
def test_unreadable_list_fails(tmp_path, text, message):
    path = tmp_path / "misses.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.write("supply", [make()], tmp_path, path)


# ----------------------------------------------------------------------------
# Inputs and samples
# ----------------------------------------------------------------------------

def test_sigma_is_the_sample_deviation():
    assert study.sigma([1.0, 3.0]) == pytest.approx(2 ** 0.5)
    assert study.sigma(iter([2.0, 4.0, 6.0])) == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], ["1.0", "abc"], [None, 1.0]])
def test_sigma_refuses_what_it_cannot_use(values):
    with pytest.raises(study.StudyError, match="sigma"):
        study.sigma(values)


def test_json_input_missing_or_garbled_fails(tmp_path):
    with pytest.raises(study.StudyError, match="sizer study not found"):
        study.read_json(tmp_path / "absent.json", "sizer study")
    path = tmp_path / "cut.json"
    path.write_text('{"rows": [')
    with pytest.raises(study.StudyError, match="not readable"):
        study.read_json(path)
    path.write_text('{"rows": []}')
    assert study.read_json(path) == {"rows": []}

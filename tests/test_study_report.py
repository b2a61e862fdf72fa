# ============================================================================
# test_study_report.py    tables of the architecture study
# ============================================================================

import pytest

from daysizer import study
from daysizer.study import report


def entry(**changes):
    values = {"form": "pass", "row_name": "supply", "corner": "ff", "figure": "servos_ua",
              "unit": "uA", "predicted": 13.5, "simulated": 13.3, "simulation": "pass_cell",
              "tolerance": {"ratio": 2}, "limit": {"max": 80}}
    values.update(changes)
    return study.row(**values)


@pytest.mark.parametrize("changes, expected", [
    ({}, 66.7),
    ({"simulated": None, "simulation": "hand"}, 66.5),
    ({"limit": {"min": 20}}, -6.7),
    ({"limit": None}, None),
])
def test_margin(changes, expected):
    found = report.margin(entry(**changes))
    assert found == (None if expected is None else pytest.approx(expected))


def test_worst_margin_is_the_least_of_both_orders():
    rows = [entry(corner="tt", simulated=10.0), entry(corner="ss", simulated=90.0)]
    for ordered in (rows, rows[::-1]):
        line = report.matrix(ordered)[("pass", "supply", "servos_ua", "uA")]
        assert min(line["margins"]) == pytest.approx(-10.0)
        assert "max 80 | -10 |" in report.render(ordered)


def test_missing_check_fails(tmp_path):
    study.write("planned", [entry()], tmp_path, listed_path=study.LISTED)
    with pytest.raises(study.StudyError, match="not found"):
        report.collect(tmp_path, ("planned", "passcell"))

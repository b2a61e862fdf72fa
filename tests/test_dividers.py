# ============================================================================
# test_dividers.py    divider sizer, benches and study check
# ============================================================================

import json
import math
import shutil

import pytest

from conftest import CASES, ROOT, SIZED
from daysizer import cells, netlist, spice, study
from daysizer.sizer import SizerError
from daysizer.sizer import dividers as sizer
from daysizer.study import dividers as check

TARGETS = ROOT / "sizing" / "dividers.toml"


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized")
    shutil.copy(SIZED / "mult.json", folder / "mult.json")
    shutil.copy(ROOT / "sizing" / "targets.toml", folder / "targets.toml")
    shutil.copy(TARGETS, folder / "dividers.toml")
    sizer.run(folder / "dividers.toml", folder)
    return folder


def write(tmp_path, text):
    shutil.copy(ROOT / "sizing" / "targets.toml", tmp_path / "targets.toml")
    shutil.copy(SIZED / "mult.json", tmp_path / "mult.json")
    path = tmp_path / "dividers.toml"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def test_missing_targets_fail(tmp_path):
    with pytest.raises(SizerError, match="not found"):
        sizer.read_targets(tmp_path / "absent.toml")


def test_garbled_targets_fail():
    with pytest.raises(SizerError, match="not a readable TOML"):
        sizer.read_targets(CASES / "dividers_garbled.toml")


@pytest.mark.parametrize("old, new, message", [
    ("width             = 0.69", "width             = 0.5", "xhigh_po widths"),
    ("units_common      = 11", "units_common      = 10", "is not alpha"),
    ("units_signal      = 9", "units_signal      = 9.5", "whole number"),
    ("string_current    = 8.0e-6\nthevenin", "string_current    = -8.0e-6\nthevenin", "positive"),
    ("[pass]", "[passing]", "sections"),
])
def test_wrong_targets_fail(tmp_path, old, new, message):
    text = TARGETS.read_text()
    assert old in text
    path = write(tmp_path, text.replace(old, new, 1))
    with pytest.raises(SizerError, match=message):
        sizer.run(path, tmp_path)


# ----------------------------------------------------------------------------
# Hand calculation against the kit's resistor
# ----------------------------------------------------------------------------

def test_ratio_and_current_follow_the_sheet(tmp_path, sized):
    operating = cells.load("dividers", sized / "dividers.json")["operating"]
    cell = tmp_path / "dividers.spice"
    cell.write_text(netlist.render("dividers", sized / "dividers.json"))
    deck = """* one divider against the sheet resistance
VY y 0 0.4
VB vb 0 1.52
XD y tap vb 0 divider
.control
op
let value = v(tap)
echo "tap_v = $&value"
let value = -i(vb) * 1e6
echo "current_ua = $&value"
.endc
.end
"""
    found = spice.run(deck, "tt", tmp_path / "run", includes=[cell], expect=["tap_v", "current_ua"])

    # 2 kohm a square over the body width less 56 nm, and a 188.2 ohm um head at each end
    width, length = operating["width"], operating["unit_length"]
    body = 2000 * (length - 0.0592) / (width - 0.056)
    head = 188.2 / (width - 0.056 + 1.41)
    total = 20 * (body + 2 * head)
    assert found["current_ua"] == pytest.approx((1.52 - 0.4) / total * 1e6, rel=0.01)
    assert found["tap_v"] == pytest.approx(0.4 + 1.12 * 9 / 20, abs=1e-3)


def test_time_constant_of_single_units():
    # one unit a leg and no resistor capacitance: R1 || R2 times the load
    tau = sizer.slowest_mode((1, 1), 1e6, 0.0, 10e-15)
    assert tau == pytest.approx(0.5e6 * 10e-15, rel=1e-9)


@pytest.mark.parametrize("unit, cap, load", [(1e6, 0.0, 0.0), (1e6, math.nan, 10e-15),
                                             (-1e6, 1e-15, 10e-15), (math.inf, 1e-15, 10e-15)])
def test_time_constant_of_a_broken_chain_fails(unit, cap, load):
    with pytest.raises(SizerError, match="must be positive numbers"):
        sizer.slowest_mode((2, 1), unit, cap, load)


def test_sized_offset_meets_its_share(sized):
    figures = json.loads((sized / "dividers.study.json").read_text())
    assert figures["shared"]["offset"]["ff"]["copy"] <= 1.5e-3
    assert figures["shared"]["offset"]["ff"]["copy"] > 1.4e-3


# ----------------------------------------------------------------------------
# Study check
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("predicted, simulated, worst", [
    ({"a": 1.0, "b": 2.0}, {"a": 1.1, "b": 1.0}, "b"),
    ({"a": 2.0, "b": 1.0}, {"a": 1.0, "b": 1.1}, "a"),
])
def test_worst_ratio_in_both_orders(predicted, simulated, worst):
    assert check.worst_ratio(predicted, simulated)[0] == worst


def test_worst_ratio_without_simulation_fails():
    with pytest.raises(check.CheckError, match="no simulated figure"):
        check.worst_ratio({"a": 1.0}, {"b": 1.0})


def test_worst_ratio_of_a_zero_is_worst():
    assert check.worst_ratio({"a": 1.0, "b": 1.0}, {"a": 1.5, "b": 0.0})[0] == "b"


@pytest.mark.parametrize("values", [[1.0], [], [1.0, math.nan]])
def test_sigma_of_too_few_or_broken_samples_fails(values):
    with pytest.raises(study.StudyError, match="sigma"):
        check.sigma(values)


def test_sigma_of_two_samples():
    assert check.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(study.StudyError, match="not found"):
        check.read_json(tmp_path / "absent.json")
    with pytest.raises(study.StudyError, match="not readable"):
        check.read_json(CASES / "dividers_study_truncated.json")


@pytest.mark.parametrize("margin, meets", [(check.TRIODE_MARGIN - 0.1, False),
                                           (check.TRIODE_MARGIN + 0.1, True)])
def test_triode_margin_just_past_its_limit(margin, meets):
    entry = study.row("planned", "headroom", "ss_cold", "lowest tap margin", "mV", margin, None,
                      "hand", {"abs": 3.0}, {"min": check.TRIODE_MARGIN})
    assert study.meets(entry) is meets


@pytest.mark.parametrize("offset, meets", [(check.OFFSET_SHARE + 0.01, False),
                                           (check.OFFSET_SHARE - 0.01, True)])
def test_offset_just_past_its_share(offset, meets):
    entry = study.row("planned", "offset", "ff", "divider offset", "mV", 1.5, offset, "mc",
                      {"ratio": 1.3}, {"max": check.OFFSET_SHARE})
    assert study.meets(entry) is meets


@pytest.mark.parametrize("point, supply", [("ss_cold", "{vdd}"), ("ff_hot", "1.62"),
                                           ("tt", "{vdd}")])
def test_crossing_supply_is_the_points_own(point, supply):
    assert check.supply_of(point) == supply

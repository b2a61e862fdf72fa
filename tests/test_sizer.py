# ============================================================================
# test_sizer.py    targets, corner picks and outputs of the sizer
# ============================================================================

import json
import math

import pytest

from conftest import CASES, ROOT, SIZED, bench_deck
from daysizer import cells, gmid, sizer, spice
from daysizer.sizer import mult as mult_sizer

TARGETS = ROOT / "sizing" / "targets.toml"


@pytest.fixture(scope="module")
def tables():
    return sizer.Tables()


@pytest.fixture
def targets_text():
    return TARGETS.read_text()


def write(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Targets file
# ----------------------------------------------------------------------------

def test_committed_targets_load():
    targets = sizer.read_targets(TARGETS)
    assert set(targets) == {"window", "pair", "min", "mult"}
    assert targets["mult"]["devices"]["ms"]["gm_id"] > 0


def test_missing_targets_fail(tmp_path):
    with pytest.raises(sizer.SizerError, match="not found"):
        sizer.read_targets(tmp_path / "absent.toml")


def test_garbled_targets_fail():
    with pytest.raises(sizer.SizerError, match="not a readable TOML"):
        sizer.read_targets(CASES / "targets_garbled.toml")


@pytest.mark.parametrize("old, new, message", [
    ("[min]", "[minimum]", "unknown sections"),
    ("conductance  = 20.0e-6", "conductance  = -20.0e-6", "positive"),
    ("conductance  = 20.0e-6", "conductance  = \"high\"", "expected a number"),
    ("vcfs         = 0.150", "vcfs         = 0.150\nspeed = 1", "unknown keys"),
    ('corner       = "ss"', 'corner       = "nokit"', "is not one of"),
    ('ms       = { type = "nfet", l = 0.5,', 'ms       = { type = "nokit", l = 0.5,', "is not one of"),
    ('ms       = { type = "nfet", l = 0.5,', 'ms       = { type = "nfet", l = 0.3,', "not a tabulated length"),
    ("nf = 4, gm_id = 15", "nf = 4.5, gm_id = 15", "whole number"),
    ('ml       = { type = "nfet", l = 1.0, nf = 2 }',
     'ml       = { type = "nfet", l = 1.0, nf = 2, gm_id = 10 }', "gm_id is not used"),
    ('cascode_leg = { type = "pfet", l = 4.0, nf = 1, w = 0.42 }', "", "device groups"),
    ("alpha  = 0.55", "alpha  = 1.55", "alpha"),
])
def test_wrong_targets_fail(tmp_path, targets_text, old, new, message):
    assert old in targets_text
    with pytest.raises(sizer.SizerError, match=message):
        sizer.read_targets(write(tmp_path, targets_text.replace(old, new, 1)))


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figures, name", [
    ({"low": 1.0, "high": 2.0}, "low"),
    ({"low": 2.0, "high": 1.0}, "high"),
])
def test_least_in_both_orders(figures, name):
    assert sizer.least(figures) == (name, figures[name])
    assert sizer.least(dict(reversed(list(figures.items())))) == (name, figures[name])


@pytest.mark.parametrize("figures, name", [
    ({"tt": 3.0, "ff": 5.0}, "ff"),
    ({"tt": 5.0, "ff": 3.0}, "tt"),
])
def test_greatest_in_both_orders(figures, name):
    assert sizer.greatest(figures) == (name, figures[name])
    assert sizer.greatest(dict(reversed(list(figures.items())))) == (name, figures[name])


def test_empty_pick_fails():
    with pytest.raises(sizer.SizerError):
        sizer.least({})
    with pytest.raises(sizer.SizerError):
        sizer.greatest({})


@pytest.mark.parametrize("weak", ["low", "high"])
def test_ml_is_sized_on_its_least_weight(monkeypatch, tables, weak):
    targets = sizer.read_targets(TARGETS)
    window = targets["window"]
    vdd = sizer.POINTS[targets["mult"]["corner"]][1]
    weak_tap = sizer.tap(window, window[weak], vdd)

    # a made-up weight per um of width, one third lower at the weak tap
    def weight(table, device, level, vx0, vcfs):
        return device["w"] * (20e-6 if abs(level - weak_tap) < 1e-9 else 30e-6)

    monkeypatch.setattr(mult_sizer, "ml_conductance", weight)
    devices, *_, study = sizer.size_mult(targets, tables)
    assert study["sizing"]["worst_tap"] == weak
    assert devices["ml"]["w"] == pytest.approx(targets["mult"]["conductance"] / 20e-6, abs=0.02)


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="not found; run make tables"):
        sizer.run(TARGETS, tmp_path / "out", tables_root=tmp_path / "empty")


def test_run_writes_what_make_built(tmp_path):
    sizer.run(TARGETS, tmp_path)
    for cell in ("pair", "min", "mult"):
        written = json.loads((tmp_path / f"{cell}.json").read_text())
        assert written == json.loads((SIZED / f"{cell}.json").read_text())
        cells.load(cell, tmp_path / f"{cell}.json")
    report = (tmp_path / "report.md").read_text()
    for point in sizer.POINTS:
        assert f"| {point} |" in report


def test_ml_weight_meets_the_conductance(tables):
    targets = sizer.read_targets(TARGETS)
    *_, study = sizer.size_mult(targets, tables)
    corner = study[targets["mult"]["corner"]]
    weakest = min(corner["weight_low"], corner["weight_high"])
    assert targets["mult"]["conductance"] <= weakest < 1.03 * targets["mult"]["conductance"]


def test_pair_slope_follows_eq_9(tables):
    # Io = Iss - Kp d sqrt(4 Iss/Kp - d^2) / 2 has the slope sqrt(Kp Iss) at its
    # centre, which is sqrt(2) Iss / half-width with Kp = 2 Iss / half-width^2
    targets = sizer.read_targets(TARGETS)
    _, operating, predictions = sizer.size_pair(targets, tables)
    hand = math.sqrt(2) * operating["iss"] / operating["half_width"]
    slope = next(row["value"] for row in predictions.rows
                 if row["corner"] == targets["pair"]["corner"] and row["name"] == "slope")
    assert slope == pytest.approx(hand, rel=0.01)
    assert operating["half_width"] == pytest.approx(0.55 * 0.25)
    assert operating["kp"] == pytest.approx(2e-6 / 0.1375 ** 2)


def test_table_mobility_fit_matches_the_bench(tmp_path, tables):
    targets = sizer.read_targets(TARGETS)
    *_, study = sizer.size_mult(targets, tables)
    found = spice.run(bench_deck("ml_triode"), "tt", tmp_path, expect=["k0_uav2", "theta_per_v"])
    assert study["tt"]["theta"] == pytest.approx(found["theta_per_v"], abs=0.01)
    assert study["tt"]["k0"] * 1e6 == pytest.approx(found["k0_uav2"], rel=0.02)

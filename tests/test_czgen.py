# ============================================================================
# test_czgen.py    CZGEN sizer and its operating point
# ============================================================================

import json
import shutil

import pytest

from conftest import CASES, ROOT, SIZED
from daysizer import cells, netlist, opcheck, spice
from daysizer.sizer import SizerError, Tables
from daysizer.sizer import czgen as sizer
from daysizer.sizer.common import bias

TARGETS = ROOT / "sizing" / "czgen.toml"


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sized")
    for name in ("mult.json",):
        shutil.copy(SIZED / name, folder / name)
    shutil.copy(ROOT / "sizing" / "targets.toml", folder / "targets.toml")
    shutil.copy(TARGETS, folder / "czgen.toml")
    sizer.run(folder / "czgen.toml", folder)
    return folder


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def test_missing_targets_fail(tmp_path):
    with pytest.raises(SizerError, match="not found"):
        sizer.read_targets(tmp_path / "absent.toml")


def test_garbled_targets_fail():
    with pytest.raises(SizerError, match="not a readable TOML"):
        sizer.read_targets(CASES / "czgen_garbled.toml")


@pytest.mark.parametrize("old, new, message", [
    ('corner         = "ss"', 'corner         = "nokit"', "is not one of"),
    ("ibias          = 2.0e-6", "ibias          = 0", "positive"),
    ("cells          = 9", "cells          = 9\nspeed          = 1", "has keys"),
    ("standin = { type", "spare = { type", "nbias and standin"),
    ("nf = 2, w = 2.0 }", "nf = 2 }", "needs a drawn w"),
])
def test_wrong_targets_fail(tmp_path, old, new, message):
    text = TARGETS.read_text()
    assert old in text
    path = tmp_path / "czgen.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SizerError, match=message):
        sizer.read_targets(path)


def test_sink_that_is_not_whole_fingers_fails(tmp_path):
    shutil.copy(ROOT / "sizing" / "targets.toml", tmp_path / "targets.toml")
    shutil.copy(SIZED / "mult.json", tmp_path / "mult.json")
    path = tmp_path / "czgen.toml"
    path.write_text(TARGETS.read_text().replace("sink_tail      = 4", "sink_tail      = 5"))
    with pytest.raises(SizerError, match="needs 4.000 fingers"):
        sizer.run(path, tmp_path)


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def test_mirror_output_at_the_diode_point_carries_its_current():
    nfet = Tables().get("nfet", "tt")
    device = {"type": "nfet", "w": 8.9, "l": 2.0, "nf": 10}
    diode = bias(nfet, device, 2e-6)
    copy = sizer.drive(nfet, device, diode["vgs"], diode["vgs"])
    assert copy["id"] == pytest.approx(2e-6, rel=0.01)
    assert copy["gm"] == pytest.approx(diode["gm"], rel=0.01)


def test_cz_is_the_mirrored_current_times_the_sheet(tmp_path, sized):
    size = cells.load("czgen", sized / "czgen.json")
    cell = tmp_path / "czgen.spice"
    cell.write_text(netlist.render("czgen", sized / "czgen.json"))
    deck = netlist.environment(ROOT / "benches").get_template("czgen_opcheck.sp.j2").render(
        check_devices=[("MPZ", "pfet"), ("MPT", "pfet"), ("MPC", "pfet"), ("MPA", "pfet")],
        **size)
    found = spice.run(deck, "tt", tmp_path / "run", includes=[cell],
                      expect=["cz_mv", "id_bias_mpz", "supply_ua", "cz_rout_kohm"])

    # 2 kohm a square over the body width less 56 nm, and a 188.2 ohm um head at each end
    operating = size["operating"]
    width, length = operating["zero_w"], operating["zero_l"]
    resistor = 2000 * (length - 0.0592) / (width - 0.056) + 2 * 188.2 / (width - 0.056 + 1.41)
    assert found["cz_mv"] == pytest.approx(found["id_bias_mpz"] * resistor * 1e3, rel=0.01)
    assert found["cz_rout_kohm"] == pytest.approx(resistor / 1e3, rel=0.02)

    # supply: the input current and the four PMOS branches
    branches = sum(found[f"id_bias_{name}"] for name in ("mpz", "mpt", "mpc", "mpa"))
    assert found["supply_ua"] == pytest.approx((operating["ibias"] + branches) * 1e6, rel=0.01)


def test_cz_holds_its_level_at_the_sizing_corner(sized):
    figures = json.loads((sized / "czgen.study.json").read_text())
    assert figures["points"]["ss"]["cz"] == pytest.approx(0.010, rel=0.01)


def test_predictions_read_as_the_operating_point_check_reads_them(sized):
    rows = opcheck.read_predictions(sized / "czgen.predicted.json", "czgen")
    assert {row["corner"] for row in rows} == {"tt", "ss", "ff"}
    assert {row["name"] for row in rows if row["kind"] == "id"} == {
        "MNB", "MNT", "MNC", "MPT", "MPC", "MPA", "MPZ"}

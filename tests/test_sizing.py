# ============================================================================
# test_sizing.py    sizing file reader and netlist writer
# ============================================================================

import json
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, SIZING, write_json
from daysizer import netlist, sizing
from daysizer.cells import CELLS

GROUPS = CELLS["mult"]["groups"]
OPERATING = CELLS["mult"]["operating"]


def write(tmp_path, data):
    return write_json(tmp_path, "mult.json", data)


@pytest.fixture
def starting():
    return json.loads(SIZING.read_text())


def test_starting_file_loads():
    size = sizing.load(SIZING, GROUPS, OPERATING)
    assert set(size["devices"]) == set(GROUPS)
    assert size["operating"]["vcfs"] > size["operating"]["vx0"] > 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.load(tmp_path / "absent.json", GROUPS, OPERATING)


def test_truncated_file_fails():
    with pytest.raises(sizing.SizingError, match="not a readable JSON"):
        sizing.load(CASES / "sizing_truncated.json", GROUPS, OPERATING)


def test_missing_group_fails(tmp_path, starting):
    del starting["devices"]["ms"]
    with pytest.raises(sizing.SizingError, match="'ms' is missing"):
        sizing.load(write(tmp_path, starting), GROUPS, OPERATING)


def test_unknown_group_fails(tmp_path, starting):
    starting["devices"]["extra"] = dict(starting["devices"]["ml"])
    with pytest.raises(sizing.SizingError, match="unknown device groups"):
        sizing.load(write(tmp_path, starting), GROUPS, OPERATING)


@pytest.mark.parametrize("field, value, message", [
    ("type", "nokit_fet", "has type"),
    ("w", "wide", "expected a number"),
    ("w", -1.0, "positive"),
    ("nf", 1.5, "whole number"),
    ("nf", 0, "whole number"),
])
def test_garbled_device_fails(tmp_path, starting, field, value, message):
    starting["devices"]["ml"][field] = value
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load(write(tmp_path, starting), GROUPS, OPERATING)


def test_missing_operating_value_fails(tmp_path, starting):
    del starting["operating"]["vcfs"]
    with pytest.raises(sizing.SizingError, match="'vcfs' is missing"):
        sizing.load(write(tmp_path, starting), GROUPS, OPERATING)


@pytest.mark.parametrize("group, values, message", [
    ("ms", {"l": 0.15}, None),
    ("ms", {"l": 0.149}, "under the kit"),
    ("ml", {"w": 0.84, "nf": 2}, None),
    ("ml", {"w": 0.838, "nf": 2}, "fingers of"),
])
def test_kit_limits(tmp_path, starting, group, values, message):
    starting["devices"][group].update(values)
    path = write(tmp_path, starting)
    if message is None:
        sizing.load(path, GROUPS, OPERATING)
    else:
        with pytest.raises(sizing.SizingError, match=message):
            sizing.load(path, GROUPS, OPERATING)


def test_netlist_has_every_device_sized_from_its_group():
    text = netlist.render("mult", SIZING)
    size = sizing.load(SIZING, GROUPS, OPERATING)
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 26
    assert ".subckt mult c cz yp sum vbp vcp vdd vss" in text
    for fields in devices:
        assert not any(field.lower().startswith("m=") for field in fields)
    ml1 = next(fields for fields in devices if fields[0] == "XML1")
    ml = size["devices"]["ml"]
    assert ml1[1:6] == ["x1", "yp", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert ml1[6:] == [f"W={ml['w']}", f"L={ml['l']}", f"nf={ml['nf']}"]


@pytest.mark.parametrize("name", ["absent.json", "tests/cases/sizing_truncated.json"])
def test_writer_fails_with_a_message(tmp_path, name):
    done = subprocess.run([sys.executable, "-m", "daysizer.netlist", "mult", name,
                           str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "netlist:" in done.stderr
    assert not (tmp_path / "out.spice").exists()

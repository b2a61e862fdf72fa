# ============================================================================
# test_readout.py    sizer of the DEFUZZ readout
# ============================================================================

import importlib
import json
import math
import tomllib

import pytest

from conftest import CASES, ROOT, SIZED
from daysizer.sizer.common import SizerError
from daysizer.sizer.passcell import threshold_sigma

sizer = importlib.import_module("daysizer.sizer.readout")

TARGETS = ROOT / "sizing" / "readout.toml"


def write_targets(tmp_path, old, new):
    text = TARGETS.read_text()
    assert old in text
    path = tmp_path / "readout.toml"
    path.write_text(text.replace(old, new))
    return path


def test_targets_read():
    targets = sizer.read_targets(TARGETS)
    assert set(targets["readout"]["devices"]) == set(sizer.GROUPS)


def test_garbled_targets_refused():
    with pytest.raises(SizerError):
        sizer.read_targets(CASES / "readout_garbled.toml")


def test_missing_targets_refused(tmp_path):
    with pytest.raises(SizerError):
        sizer.read_targets(tmp_path / "none.toml")


def test_a_driver_width_is_refused(tmp_path):
    path = write_targets(tmp_path, 'driver = { type = "nfet", l = 1.0, nf = 2 }',
                         'driver = { type = "nfet", l = 1.0, nf = 2, w = 4.0 }')
    with pytest.raises(SizerError, match="sets w itself"):
        sizer.read_targets(path)


@pytest.mark.parametrize("value, good", [("0.0", False), ("0.001", True), ("0.999", True),
                                         ("1.0", False)])
def test_alpha_just_inside_and_past_each_end(tmp_path, value, good):
    path = write_targets(tmp_path, "alpha          = 0.10", f"alpha          = {value}")
    if good:
        assert sizer.read_targets(path)["readout"]["alpha"] == pytest.approx(float(value))
    else:
        with pytest.raises(SizerError):
            sizer.read_targets(path)


def test_output_stage_below_a_tail_refused(tmp_path):
    path = write_targets(tmp_path, "output_current = 15.0e-6", "output_current = 3.9e-6")
    with pytest.raises(SizerError, match="no less than a tail"):
        sizer.read_targets(path)


def test_bias_and_alpha_equal_the_tap_stage():
    readout = tomllib.loads(TARGETS.read_text())["readout"]
    tap = tomllib.loads((ROOT / "sizing" / "tap.toml").read_text())
    assert readout["devices"]["pbias"] == tap["amplifier"]["devices"]["pbias"]
    assert readout["devices"]["nbias"] == tap["amplifier"]["devices"]["nbias"]
    assert readout["alpha"] == tap["levels"]["alpha"]
    assert readout["bias_current"] == tap["amplifier"]["bias_current"]


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

def point(gm_pair, gds_pair, gds_load, gm_driver, gds_driver, gds_source, gm_load):
    return {"devices": {"MA2": {"gm": gm_pair}, "MA1": {"gds": gds_pair},
                        "ML2": {"gds": gds_load}, "ML1": {"gm": gm_load},
                        "MD": {"gm": gm_driver, "gds": gds_driver},
                        "MS": {"gds": gds_source}}}


def test_gain_by_hand():
    # 25 uS into two pair drains of 50 nS and a load of 50 nS: 166.7;
    # 200 uS into 1 uS and 3 uS: 50
    found = point(25e-6, 50e-9, 50e-9, 200e-6, 1e-6, 3e-6, 10e-6)
    assert sizer.gain(found) == pytest.approx(25e-6 / 150e-9 * 50)


def test_offset_by_hand():
    devices = {"pair": {"type": "pfet", "w": 16.0, "l": 2.0, "nf": 4},
               "load": {"type": "nfet", "w": 8.0, "l": 8.0, "nf": 2}}
    matching = {"pfet": 5.86e-3, "nfet": 3.36e-3}
    found = point(25e-6, 0, 0, 0, 0, 0, 10e-6)
    pair = 5.86e-3 / math.sqrt(32)
    load = threshold_sigma(devices["load"], matching) * 10 / 25
    assert sizer.input_offset(found, devices, matching) == \
        pytest.approx(math.sqrt(4 * pair ** 2 + 2 * load ** 2))


def test_sized_driver_matches_the_diode_and_crossing():
    size = json.loads((SIZED / "readout.json").read_text())
    study = json.loads((SIZED / "readout.study.json").read_text())
    # the driver sits at the mirror diode's gate voltage at the sizing corner
    ss = study["points"]["ss"]
    assert ss["first_stage_v"] == pytest.approx(ss["diode_v"], abs=0.01)
    targets = sizer.read_targets(TARGETS)["readout"]
    # 2 alpha gm / Cc by hand; the MIM is sized from its tt density, about
    # 11% below that of ss
    assert ss["crossing_mhz"] == pytest.approx(
        2 * targets["alpha"] * ss["gm_pair_us"] / (2 * math.pi * ss["cc_ff"]) * 1e3, rel=1e-6)
    assert ss["crossing_mhz"] == pytest.approx(targets["crossing"] / 1e6, rel=0.15)
    assert size["devices"]["source"]["nf"] * 0.5e-6 == pytest.approx(targets["output_current"])

# ============================================================================
# test_rule.py    rule cell sizer and the figures of its benches
# ============================================================================

import importlib
import json
import math
import re

import numpy as np
import pytest

from conftest import CASES, ROOT, SIZED
from daysizer import netlist, surface
from daysizer.sizer.common import SizerError
from daysizer.study import rule as check

sizer = importlib.import_module("daysizer.sizer.rule")

TARGETS = ROOT / "sizing" / "rule.toml"


def write_targets(tmp_path, edit):
    path = tmp_path / "rule.toml"
    path.write_text(edit(TARGETS.read_text()))
    return path


def wave(path, time_ns, *columns):
    rows = np.column_stack([np.asarray(time_ns) * 1e-9, *columns])
    path.write_text("time a b c d\n" + "\n".join(" ".join(f"{v:.9g}" for v in r) for r in rows))
    return path


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def test_targets_read():
    targets = sizer.read_targets(TARGETS)
    assert targets["rule"]["vr"] == pytest.approx(0.04)
    assert targets["devices"]["pass"]["l"] < 4.0


def test_garbled_targets_refused():
    with pytest.raises(SizerError):
        sizer.read_targets(CASES / "rule_targets_garbled.toml")


def test_missing_targets_refused(tmp_path):
    with pytest.raises(SizerError):
        sizer.read_targets(tmp_path / "none.toml")


@pytest.mark.parametrize("value, good", [("0.0199", False), ("0.020", True), ("0.050", True),
                                         ("0.0501", False)])
def test_window_just_past_each_end(tmp_path, value, good):
    path = write_targets(tmp_path, lambda text: text.replace("vr          = 0.040",
                                                             f"vr          = {value}"))
    if good:
        assert sizer.read_targets(path)["rule"]["vr"] == pytest.approx(float(value))
    else:
        with pytest.raises(SizerError, match="20 mV to 50 mV"):
            sizer.read_targets(path)


def test_missing_group_refused(tmp_path):
    path = write_targets(tmp_path, lambda text: re.sub(r"^floor +=.*\n", "", text, flags=re.M))
    with pytest.raises(SizerError, match="device groups"):
        sizer.read_targets(path)


def test_unknown_section_refused(tmp_path):
    path = write_targets(tmp_path, lambda text: text + "\n[extra]\nvalue = 1\n")
    with pytest.raises(SizerError, match="unknown sections"):
        sizer.read_targets(path)


# ----------------------------------------------------------------------------
# Hand figures of the sizer
# ----------------------------------------------------------------------------

def test_mirror_currents_by_hand():
    flows = sizer.currents(sizer.read_targets(TARGETS))
    # 2 uA into the 4/4 diode; the tail and each sink leg are 2/4, the floor
    # leg 1/8
    assert flows["booster_tail"] == pytest.approx(1.0e-6)
    assert flows["booster"] == pytest.approx(2.0e-6)
    assert flows["floor_leg"] == pytest.approx(0.25e-6)
    assert flows["bias_legs"] == pytest.approx(2.25e-6)


def test_sinks_below_half_the_tail_refused():
    targets = sizer.read_targets(TARGETS)
    targets["devices"]["bias_copy"] = dict(targets["devices"]["bias_copy"], w=0.9)
    with pytest.raises(SizerError, match="half its tail"):
        sizer.currents(targets)


def test_nominal_conductance_follows_supply():
    rule = {"conductance": 25e-6, "vr": 0.04, "vcm": 0.3, "alpha": 0.1}
    scaled = sizer.scaled_rule(rule, 1.62)
    assert scaled["vr"] == pytest.approx(0.036)
    assert scaled["conductance"] == pytest.approx(1e-6 / 0.036)
    assert scaled["full_scale"] == pytest.approx(1e-6)


def test_sizer_study_holds_the_hand_conductance():
    predicted = json.loads((SIZED / "rule.study.json").read_text())
    for corner, vdd in (("tt", 1.8), ("ss", 1.62), ("ff", 1.98)):
        point = predicted["points"][corner]
        assert point["nominal_conductance"] == pytest.approx(1e-6 / (0.04 * vdd / 1.8))
        assert abs(point["error_pct"]["full"]) < 5


def test_area_counts_every_rule_device():
    template = (ROOT / "templates" / "rule.spice.j2").read_text()
    rule_text = template[template.index(".subckt rule"):template.index(".ends rule")]
    for group, count in sizer.RULE_INSTANCES.items():
        found = len(re.findall(rf'd\.{group}\b', rule_text))
        assert found == count, group


# ----------------------------------------------------------------------------
# Figures of the benches
# ----------------------------------------------------------------------------

def test_settling_of_an_exponential(tmp_path):
    time = np.arange(0, 800, 0.1)
    tau = 10.0
    value = np.where(time < 300, 0.0, 1 - np.exp(-(time - 300) / tau)) * 20e-6
    settle, final = check.step_settling(wave(tmp_path / "s.txt", time, value, value), 0, 1, 300)
    assert settle == pytest.approx(tau * math.log(100), abs=0.2)
    assert final == pytest.approx(20e-6, rel=1e-6)


def test_fall_band_is_one_percent_of_full_scale(tmp_path):
    time = np.arange(0, 800, 0.1)
    value = np.where(time < 300, 20e-6, 20e-6 * np.exp(-(time - 300) / 10.0))
    settle, _ = check.step_settling(wave(tmp_path / "f.txt", time, value, value), 1, 0, 300)
    assert settle == pytest.approx(10 * math.log(100), abs=0.2)


def test_step_against_its_sense_refused(tmp_path):
    time = np.arange(0, 800, 0.1)
    value = np.where(time < 300, 20e-6, 1e-6)
    with pytest.raises(check.RuleError, match="did not move"):
        check.step_settling(wave(tmp_path / "w.txt", time, value, value), 0, 1, 300)


def test_unsettled_run_refused(tmp_path):
    time = np.arange(0, 800, 0.1)
    value = np.where(time < 300, 0.0, 1 - np.exp(-(time - 300) / 400.0))
    with pytest.raises(check.RuleError, match="not settled"):
        check.step_settling(wave(tmp_path / "u.txt", time, value, value), 0, 1, 300)


def test_missing_and_garbled_waves_refused(tmp_path):
    with pytest.raises(check.RuleError, match="not found"):
        check.step_settling(tmp_path / "none.txt", 0, 1, 300)
    bad = tmp_path / "bad.txt"
    bad.write_text("time a b\n1 2 x\n")
    with pytest.raises(check.RuleError):
        check.step_settling(bad, 0, 1, 300)


def test_kick_figures_by_hand(tmp_path):
    time = np.arange(0, 900, 0.1)
    out = np.where(time < 300, -0.5, -0.5 * np.exp(-(time - 300) / 8.0))
    plus = 0.35 - np.where(time < 300, 0.0, 0.002 * np.exp(-(time - 300) / 5.0))
    path = wave(tmp_path / "k.txt", time, out, plus - 0.1, plus, plus - 0.1)
    peak, recovery, settle = check.kick_figures(path, 300, 900)
    assert peak == pytest.approx(2.0, rel=0.03)
    assert recovery == pytest.approx(5 * math.log(20), abs=0.2)
    assert settle == pytest.approx(8 * math.log(100), abs=0.2)


def test_kick_without_a_step_refused(tmp_path):
    time = np.arange(0, 900, 0.1)
    flat = np.full(time.shape, 0.3) + 1e-4 * (time > 300)
    with pytest.raises(check.RuleError, match="not the 0.5 V step"):
        check.kick_figures(wave(tmp_path / "k.txt", time, flat, flat, flat, flat), 300, 900)


@pytest.mark.parametrize("errors, worst", [((1.0, -3.0), 1), ((-3.0, 1.0), 0), ((2.0, 2.0), 0)])
def test_worst_state_in_both_orders(errors, worst):
    states = [{"name": f"p{k}", "ideal_mv": 100.0} for k in range(2)]
    found = {f"f_p{k}_mv": 100.0 + error for k, error in enumerate(errors)}
    state, error = check.worst_state(states, found, "test")
    assert state["name"] == f"p{worst}"
    assert error == errors[worst]


def test_worst_state_refuses_a_missing_figure():
    states = [{"name": "p0", "ideal_mv": 0.0}]
    with pytest.raises(check.RuleError, match="no figure"):
        check.worst_state(states, {}, "test")
    with pytest.raises(check.RuleError, match="no states"):
        check.worst_state([], {}, "test")


def test_relative_sigma_refuses_a_non_positive_mean():
    assert check.relative_sigma([1.0, 3.0], "t") == pytest.approx(100 * math.sqrt(2) / 2)
    with pytest.raises(check.RuleError):
        check.relative_sigma([-1.0, 0.5], "t")


# ----------------------------------------------------------------------------
# Network deck
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def network_deck():
    context, _ = check.context_of(SIZED)
    states = check.chip_test_states(surface.read(check.SURFACE))
    return check.render("rule_network.sp.j2", context, states=states, **check.NETWORK), states


def test_network_reads_every_point_after_its_ramp(network_deck):
    text, states = network_deck
    assert len(states) == 121
    hold, ramp = check.NETWORK["hold"], check.NETWORK["ramp"]
    times = [float(value) for value in re.findall(r"meas tran d_p\d+ find diff at=([\d.]+)n",
                                                  text)]
    assert len(times) == 121
    for index, at in enumerate(times):
        # state k holds from k hold to (k + 1) hold - ramp
        assert index * hold < at < (index + 1) * hold - ramp


def test_network_drives_the_chip_test_consequents(network_deck):
    text, states = network_deck
    first = re.search(r"^VY9 +y9 +vss +pwl\(0 ([\d.]+)", text, re.M)
    assert float(first.group(1)) == pytest.approx(0.9 + states[0]["consequents"][8])


def test_rule_netlist_renders(tmp_path):
    text = netlist.render("rule", SIZED / "rule.json")
    assert ".subckt rule " in text and ".subckt servobias " in text
    assert " m=" not in text.lower()

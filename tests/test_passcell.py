# ============================================================================
# test_passcell.py    sizer, network model and study of the pass rule
# ============================================================================

import json
import math

import numpy as np
import pytest

from conftest import CASES, ROOT, SIZED
from daysizer import cells, netlist, study
from daysizer.sizer import passcell as sizer
from daysizer.sizer.common import SizerError, Tables
from daysizer.study import passcell

TARGETS = ROOT / "sizing" / "passcell.toml"
SIZING = SIZED / "passcell.json"


@pytest.fixture(scope="module")
def targets():
    return sizer.read_targets(TARGETS)


@pytest.fixture(scope="module")
def network(targets):
    device = {"type": "nfet", "w": 1.0, "l": 4.0, "nf": 1}
    return sizer.Network(Tables(), "tt", device, targets["rule"])


class LinearChannel:
    """A channel whose conductance is its gate voltage in siemens."""

    def current(self, gate, start, end):
        return np.asarray(gate, dtype=float) * (np.asarray(start) - np.asarray(end))

    def gate_for(self, current, low, high):
        return current / (high - low)


def linear_network(targets):
    network = object.__new__(sizer.Network)
    network.rule = targets["rule"]
    network.channel = LinearChannel()
    network.replica = network.channel
    network.low = targets["rule"]["vcm"] - targets["rule"]["vr"] / 2
    network.high = targets["rule"]["vcm"] + targets["rule"]["vr"] / 2
    network.full_scale = 1.0
    network._gates = {}
    return network


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def test_committed_targets_load(targets):
    assert targets["rule"]["vr"] == 0.05
    assert "w" not in targets["devices"]["pass"]


def test_missing_targets_fail(tmp_path):
    with pytest.raises(SizerError, match="not found"):
        sizer.read_targets(tmp_path / "absent.toml")


def test_garbled_targets_fail():
    with pytest.raises(SizerError, match="not a readable TOML"):
        sizer.read_targets(CASES / "pass_targets_garbled.toml")


@pytest.mark.parametrize("old, new, message", [
    ("vr          = 0.050", "vr          = 0.051", "20 mV to 50 mV"),
    ("vr          = 0.050", "vr          = 0.019", "20 mV to 50 mV"),
    ("vr          = 0.050", "vr          = 0.050\nspeed = 1", "unknown keys"),
    ('corner      = "ss"', 'corner      = "nokit"', "is not one of"),
    ("alpha       = 0.10", "alpha       = 0.16", "range"),
    ('pass         = { type = "nfet", l = 4.0, nf = 1 }',
     'pass         = { type = "nfet", l = 4.0, nf = 1, w = 1.0 }', "set by the sizer"),
    ('servo_gain   = { type = "nfet", l = 1.0, nf = 1, w = 1.0 }', "", "device groups"),
])
def test_wrong_targets_fail(tmp_path, old, new, message):
    text = TARGETS.read_text()
    assert old in text
    path = tmp_path / "passcell.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SizerError, match=message):
        sizer.read_targets(path)


# ----------------------------------------------------------------------------
# Network model against hand values
# ----------------------------------------------------------------------------

def test_two_rules_settle_to_their_weighted_mean(targets):
    # rule 1 at full scale (-0.5 V) and rule 2 at a quarter (-0.2 V)
    network = linear_network(targets)
    activations = (1.0, 0.25) + (0.0,) * 7
    assert network.output(activations) == pytest.approx((-0.5 - 0.25 * 0.2) / 1.25, abs=1e-9)


def test_one_side_settles_to_the_conductance_weighted_tap():
    node = sizer.settle_node(LinearChannel(), [2.0, 1.0], [0.35, 0.25])
    assert node == pytest.approx((2 * 0.35 + 0.25) / 3, abs=1e-9)


def test_no_active_rule_fails(targets):
    with pytest.raises(SizerError, match="no active rule"):
        linear_network(targets).output((0.0,) * 9)


def test_replica_conductance_is_the_current_over_vr(network, targets):
    rule = targets["rule"]
    assert network.weight(1.0) == pytest.approx(rule["conductance"], rel=0.03)
    gate = network.gate(0.5)
    carried = network.channel.current(gate, network.high, network.low)
    assert carried == pytest.approx(0.5 * rule["conductance"] * rule["vr"], rel=1e-4)


def test_channel_swaps_terminals_and_carries_nothing_at_y_equal_s(network):
    gate = network.gate(1.0)
    forward = network.channel.current(gate, 0.32, 0.29)
    assert forward > 0
    assert network.channel.current(gate, 0.29, 0.32) == pytest.approx(-forward)
    assert network.channel.current(gate, 0.31, 0.31) == 0


def test_worst_surface_point_in_both_orders(targets):
    network = linear_network(targets)
    near = (0.1, 0.1, (0.0, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0, 0.0), 0.001)
    far = (0.2, 0.2, (0.0, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0, 0.0), 0.005)
    assert sizer.surface_error(network, [near, far])[0]["x1"] == 0.2
    assert sizer.surface_error(network, [far, near])[0]["x1"] == 0.2


def test_threshold_sigma_by_hand():
    matching = {"nfet": 3.356e-3, "pfet": 5.856e-3}
    nfet = {"type": "nfet", "w": 1.0, "l": 1.0, "nf": 1}
    pfet = {"type": "pfet", "w": 4.0, "l": 4.0, "nf": 1}
    assert sizer.threshold_sigma(nfet, matching) == pytest.approx(
        3.356e-3 * 1.056 * 1.21 * 1.055, rel=1e-6)
    assert sizer.threshold_sigma(pfet, matching) == pytest.approx(5.856e-3 / 4, rel=1e-9)


def test_spread_at_equal_activations_by_hand():
    spread = {"common": 0.03, "own": 0.04}
    lever = math.sqrt(2 * 0.25 + 4 * 0.04) / 9
    assert sizer.spread_at_equal(spread) == pytest.approx(
        lever * math.sqrt(0.03 ** 2 + 0.04 ** 2 / 2), rel=1e-9)


def test_kit_matching_read_and_refused():
    assert sizer.kit_matching() == {"nfet": 3.356e-3, "pfet": 5.856e-3}
    with pytest.raises(SizerError, match="no sw_mm_vth0"):
        sizer.kit_matching(CASES / "pass_models_no_nfet.spice")
    with pytest.raises(SizerError, match="not found"):
        sizer.kit_matching(CASES / "absent.spice")


# ----------------------------------------------------------------------------
# Netlist and benches
# ----------------------------------------------------------------------------

def test_cell_holds_kit_devices_only():
    text = netlist.render("passcell", SIZING)
    body = [line for line in text.splitlines()
            if line.strip() and not line.startswith(("*", ".subckt", ".ends"))]
    assert len(body) == 11
    assert all(line.startswith("X") and "sky130_fd_pr__" in line for line in body)


def device_lines(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) >= 9 and "_01v8" in fields[5]:
            found[fields[0]] = (fields[5], *fields[6:9])
        elif fields and fields[0].startswith("X") and "cap_mim" in line:
            found[fields[0]] = tuple(fields[3:])
    return found


def test_loop_bench_draws_the_cell_it_breaks():
    size = cells.load("passcell", SIZING)
    cell = device_lines(netlist.render("passcell", SIZING))
    bench = device_lines(passcell.render("pass_loop.sp.j2", size, activation=1.0, low=1e4))
    assert bench.pop("XRD") == cell["XR"]
    bench.pop("XB")
    assert bench == cell
    assert len(cell) == 11


def test_loop_hand_model_finds_a_crossing(targets):
    tables = Tables()
    devices = json.loads(SIZING.read_text())["devices"]
    network = sizer.Network(tables, "tt", devices["pass"], targets["rule"])
    found = sizer.servo_loop(tables, "tt", network, devices, targets["servo"], 1.0)
    # unity-gain frequency of the bare integrator, first stage gm over C times gm/gds of R
    assert 1e6 < found["unity"] < 2e7
    assert found["gain_low"] > 20 * math.log10(found["unity"] / 1e4)
    assert -180 < found["margin"] < 90


def test_loop_hand_model_refuses_a_loop_that_is_not_a_number(targets, monkeypatch):
    tables = Tables()
    devices = json.loads(SIZING.read_text())["devices"]
    network = sizer.Network(tables, "tt", devices["pass"], targets["rule"])
    monkeypatch.setattr(sizer, "capacitor_value", lambda side: math.nan)
    with pytest.raises(SizerError, match="not finite"):
        sizer.servo_loop(tables, "tt", network, devices, targets["servo"], 1.0)


def test_network_bench_repeats_the_cell():
    size = cells.load("passcell", SIZING)
    states = [{"name": "equal", "activations": [1 / 9] * 9, "consequents": [0.0] * 9}]
    text = passcell.render("pass_network.sp.j2", size, states=states)
    assert text.count(" passcell\n") == 9
    assert " m=" not in text.lower()


# ----------------------------------------------------------------------------
# Study figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [((0.5, -2.0), -2.0), ((-2.0, 0.5), -2.0),
                                              ((3.0, -2.0), 3.0)])
def test_largest_magnitude_in_both_orders(values, expected):
    assert passcell.largest_magnitude(values) == expected


@pytest.mark.parametrize("error, held", [(0.99, True), (-0.99, True), (1.01, False),
                                         (-1.01, False)])
def test_servo_tolerance_just_past(error, held):
    found = {"servo_error_a_1_mv": 0.1, "servo_error_a_2_mv": error}
    if held:
        assert passcell.servo_held(found, "bench", 1.0) == error
    else:
        with pytest.raises(passcell.PassError, match="off the reference"):
            passcell.servo_held(found, "bench", 1.0)


def test_missing_servo_figures_fail():
    with pytest.raises(passcell.PassError, match="no servo error"):
        passcell.servo_held({"f_a_mv": 1.0}, "bench", 1.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan, 2.0]])
def test_sigma_refuses_too_few_or_broken_samples(values):
    with pytest.raises(study.StudyError):
        passcell.sigma(values)


def write_waveform(path, tau, rise_tau, fall_tau, end=3000.0):
    time = np.arange(0.0, end + 0.05, 0.1)
    out = np.full(time.shape, -0.5)
    nudge = time > 50
    out[nudge] += 0.01 * (1 - np.exp(-(time[nudge] - 50) / tau))
    rise = time > 300
    out[rise] += 0.5 * (1 - np.exp(-(time[rise] - 300) / rise_tau))
    fall = time > 1500
    out[fall] -= 0.5 * (1 - np.exp(-(time[fall] - 1500) / fall_tau))
    np.savetxt(path, np.column_stack([time * 1e-9, out, out]), header="time out gate",
               comments=" ")
    return path


@pytest.mark.parametrize("rise_tau, fall_tau", [(100.0, 20.0), (20.0, 100.0)])
def test_settling_figures_by_hand(tmp_path, rise_tau, fall_tau):
    path = write_waveform(tmp_path / "settle.txt", 3.0, rise_tau, fall_tau)
    node_tau, rise, step, fall, drop = passcell.settling_figures(path, 50.0, 300.0, 1500.0)
    assert node_tau == pytest.approx(3.0, abs=0.05)
    # the band is taken about the last sample of each edge, far inside 1%
    assert rise == pytest.approx(rise_tau * math.log(100), rel=0.01)
    assert fall == pytest.approx(fall_tau * math.log(100), rel=0.01)
    assert step == pytest.approx(500.0, rel=1e-3)
    assert drop == pytest.approx(-500.0, rel=1e-3)


@pytest.mark.parametrize("rise_tau, fall_tau, edge", [(300.0, 20.0, "rise"),
                                                      (20.0, 400.0, "fall")])
def test_unsettled_edge_fails(tmp_path, rise_tau, fall_tau, edge):
    path = write_waveform(tmp_path / "settle.txt", 3.0, rise_tau, fall_tau)
    with pytest.raises(passcell.PassError, match=f"{edge}: the output had not settled"):
        passcell.settling_figures(path, 50.0, 300.0, 1500.0)


@pytest.mark.parametrize("name", ["pass_settle_garbled.txt", "absent.txt"])
def test_broken_waveform_fails(name):
    with pytest.raises(passcell.PassError):
        passcell.settling_figures(CASES / name, 50.0, 300.0, 1500.0)


def test_run_without_the_fall_fails(tmp_path):
    path = write_waveform(tmp_path / "settle.txt", 3.0, 20.0, 20.0, end=1400.0)
    with pytest.raises(passcell.PassError, match="both edges"):
        passcell.settling_figures(path, 50.0, 300.0, 1500.0)


@pytest.mark.parametrize("plus, minus, meets", [(0.0201, -0.0001, False), (-0.0001, 0.0201, False),
                                                (0.0199, 0.0001, True), (-0.0199, 0.0, True)])
def test_idle_conductance_just_past_the_limit(plus, minus, meets):
    sample = {"conductance_plus_idle_us": plus, "conductance_minus_idle_us": minus}
    entry = passcell.idle_row("tt", 0.002, sample, 20.0)
    assert entry["simulated"] == pytest.approx(max(abs(plus), abs(minus)) / 20.0 * 100)
    assert study.meets(entry) is meets


@pytest.mark.parametrize("margin, swing, agrees", [(0.1, 0.9, True), (0.1, 1.1, False),
                                                   (-0.1, 1.1, False), (-0.1, 1500.0, True)])
def test_hold_prediction_follows_the_hand_margin(margin, swing, agrees):
    entry = passcell.hold_row("tt", "full scale", margin, 1.6, swing)
    assert study.agrees(entry) is agrees
    assert study.meets(entry) is (swing <= 1.0)


def test_idle_conductance_needs_both_sides():
    with pytest.raises(KeyError):
        passcell.idle_row("tt", 0.002, {"conductance_plus_idle_us": 0.0}, 20.0)


def test_missing_sizer_study_fails(tmp_path):
    (tmp_path / "passcell.json").write_text(SIZING.read_text())
    with pytest.raises(study.StudyError, match="not found"):
        passcell.read_sized(tmp_path)


def test_rows_are_readable_study_rows():
    predicted = json.loads((SIZED / "passcell.study.json").read_text())
    rows = passcell.hand_rows(predicted)
    assert all(study.agrees(entry) for entry in rows)
    assert {entry["corner"] for entry in rows} >= {"ss_cold", "ff_hot"}


def test_sample_count_sets_the_seeds(monkeypatch):
    from daysizer.study import passcell as check
    monkeypatch.setattr(check, "SAMPLES", check.SAMPLES)
    monkeypatch.setattr(check, "SEEDS", check.SEEDS)
    check.set_samples(3)
    assert check.SAMPLES == 3 and check.SEEDS == (1, 2, 3)


def test_too_few_samples_fail(capsys):
    from daysizer.study import passcell as check
    assert check.main(["--samples", "1"]) == 1
    assert "at least 2" in capsys.readouterr().err

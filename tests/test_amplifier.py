# ============================================================================
# test_amplifier.py    sizer, benches and study check of the amplifier
# ============================================================================

import json
import math

import numpy as np
import pytest

from conftest import CASES, ROOT
from daysizer import netlist, spice, study
from daysizer.sizer import amplifier as sizer
from daysizer.sizer.common import SizerError
from daysizer.study import amplifier as check

TARGETS = ROOT / "sizing" / "amplifier.toml"


def write(tmp_path, text, name="amplifier.toml"):
    (tmp_path / "targets.toml").write_text((ROOT / "sizing" / "targets.toml").read_text())
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def test_committed_targets_load():
    targets = sizer.read_targets(TARGETS)
    assert targets["window"] == {"alpha": 0.55, "offset": 0.38}
    assert targets["amp_pass"]["devices"]["pair"]["type"] == "pfet"


def test_missing_targets_fail(tmp_path):
    with pytest.raises(SizerError, match="not found"):
        sizer.read_targets(tmp_path / "absent.toml")


def test_garbled_targets_fail():
    with pytest.raises(SizerError, match="not a readable TOML"):
        sizer.read_targets(CASES / "amplifier_garbled.toml")


@pytest.mark.parametrize("old, new, message", [
    ("[amp_pass]", "[amp_other]", "unknown sections"),
    ("tap_ratio     = 15.0", "tap_ratio     = 15.0\nspeed = 1", "unknown keys"),
    ("beta             = 0.2", "beta             = -0.2", "positive"),
    ("vcm              = 0.30", 'vcm              = "low"', "expected a number"),
    ('corner           = "ss"', 'corner           = "nokit"', "is not one of"),
    ('pair   = { type = "pfet", l = 0.5, nf = 8, w = 40.0 }',
     'pair   = { type = "pfet", l = 0.5, nf = 8 }', "fixed width"),
    ("swing            = 0.1", "swing            = 0", "positive"),
    ('window        = "targets.toml"', 'window        = "absent.toml"', "not found"),
])
def test_bad_targets_fail(tmp_path, old, new, message):
    text = TARGETS.read_text()
    assert old in text
    with pytest.raises(SizerError, match=message):
        sizer.read_targets(write(tmp_path, text.replace(old, new, 1)))


def test_missing_mult_sizes_fail(tmp_path):
    with pytest.raises(SizerError, match="MULT sizes not found"):
        sizer.run(TARGETS, tmp_path)


# ----------------------------------------------------------------------------
# Hand values of the kit's passive devices and matching
# ----------------------------------------------------------------------------

def test_xhigh_poly_resistance_by_hand():
    # 2000 Ohm/sq x 99.94 um / 0.634 um, plus two heads of 188.2 / 2.044 Ohm
    assert sizer.resistance(100.0, 0.69, "tt") == pytest.approx(315_455, rel=1e-3)
    length = sizer.resistor_length(364e3, 0.69)
    assert sizer.resistance(length, 0.69, "tt") == pytest.approx(364e3, rel=1e-2)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_xhigh_poly_resistance_against_the_kit(tmp_path, corner):
    deck = ("* resistor.sp    xhigh-poly resistance at 0.1 V\n"
            "V1 a 0 0.1\nXR a 0 0 sky130_fd_pr__res_xhigh_po W=0.69 L=100\n"
            ".control\nop\nlet value = -0.1 / i(v1)\necho \"ohms = $&value\"\n.endc\n.end\n")
    found = spice.run(deck, corner, tmp_path, expect=("ohms",))
    assert sizer.resistance(100.0, 0.69, corner) == pytest.approx(found["ohms"], rel=0.01)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_mim_capacitance_against_the_kit(tmp_path, corner):
    deck = ("* capacitor.sp    MIM capacitance at 1 MHz\n"
            "V1 a 0 dc 0 ac 1\nXC a 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21\n"
            ".control\nac lin 1 1e6 1e6\nlet value = imag(-i(v1)) / (2 * pi * 1e6)\n"
            "echo \"farads = $&value\"\n.endc\n.end\n")
    found = spice.run(deck, corner, tmp_path, expect=("farads",))
    assert sizer.mim_cap(22.21, corner) == pytest.approx(found["farads"], rel=0.01)


def test_mim_capacitance_by_hand():
    # 2 fF/um2 over (22.21 + 0.15) um squared
    assert sizer.mim_cap(22.21, "tt") == pytest.approx(1.000e-12, rel=2e-3)
    assert sizer.mim_cap(22.21, "ss") > sizer.mim_cap(22.21, "tt") > sizer.mim_cap(22.21, "ff")


def test_pelgrom_by_hand():
    # 3.356 mV um / sqrt(40 um2), times the kit's geometry terms for W = 40, L = 1
    device = {"type": "nfet", "w": 40.0, "l": 1.0, "nf": 8}
    assert sizer.pelgrom(device) == pytest.approx(0.5443e-3, rel=5e-3)
    device = {"type": "pfet", "w": 40.0, "l": 1.0, "nf": 8}
    assert sizer.pelgrom(device) == pytest.approx(5.856e-3 / math.sqrt(40), rel=1e-9)


# ----------------------------------------------------------------------------
# Step figures of the linear model
# ----------------------------------------------------------------------------

STILL = {"error": 0.0, "tau": 1e-7, "kick": 0.0, "recovery": 1e-8}
# far poles that leave a loop's settling alone but take the leading
# coefficient of its polynomial in s (rad/s) below the 1e-57 of the pass
# amplifier's
FAR = [1e14] * 4


def first_order(tau):
    return {"gain": 1.0, "zeros": [], "poles": [1 / tau]}


def critical_loop(dominant, loop_dc):
    """Second pole that makes the closed loop of two poles critically damped.

    The closed loop is s^2 + (p1 + p2) s + p1 p2 (1 + A), and a damping of one
    needs (p1 + p2)^2 = 4 p1 p2 (1 + A).
    """
    middle = 4 * dominant * (1 + loop_dc) - 2 * dominant
    second = (middle + math.sqrt(middle ** 2 - 4 * dominant ** 2)) / 2
    return second, (dominant + second) / 2


def test_first_order_step_by_hand():
    tau = 5e-9
    found = sizer.step_figures(first_order(tau), 0, 0.5, STILL)
    assert found["tau"] == pytest.approx(tau, rel=0.02)
    assert found["settling"] == pytest.approx(tau * math.log(100), rel=0.02)
    assert found["residue"] < 1e-6


def test_critically_damped_loop_by_hand():
    # the step 1 - (1 + t / tau) exp(-t / tau) reaches 0.632 at 2.146 tau and
    # stays within 1% from 6.638 tau on
    dominant, loop_dc = 2 * math.pi * 10e3, 1000.0
    second, natural = critical_loop(dominant, loop_dc)
    loop = {"gain": loop_dc, "zeros": [], "poles": [dominant, second] + FAR}
    closed = sizer.closed_loop(loop, 0.2)
    assert closed["gain"] == pytest.approx(loop_dc / (0.2 * (1 + loop_dc)), rel=1e-12)
    found = sizer.step_figures(closed, 0, 0.5, STILL)
    assert found["tau"] == pytest.approx(2.146 / natural, rel=0.01)
    assert found["settling"] == pytest.approx(6.638 / natural, rel=0.01)
    left = 100e-9 * natural
    assert found["residue"] == pytest.approx(0.5 * (1 + left) * math.exp(-left), rel=0.01)


def test_underdamped_loop_against_the_closed_form():
    # two poles whose closed loop has a damping of 0.4; the closed form
    # 1 - exp(-zeta wn t) sin(wd t + phi) / sqrt(1 - zeta^2) on a 1 ps grid
    # gives the last exit from the 1% band
    dominant, loop_dc, zeta = 2 * math.pi * 10e3, 3000.0, 0.4
    second = 4 * zeta ** 2 * dominant * (1 + loop_dc)
    natural = math.sqrt(dominant * second * (1 + loop_dc))
    zeta = (dominant + second) / (2 * natural)
    damped = natural * math.sqrt(1 - zeta ** 2)
    time = np.arange(0, 600e-9, 1e-12)
    unit = 1 - np.exp(-zeta * natural * time) * np.sin(damped * time + math.acos(zeta)) / \
        math.sqrt(1 - zeta ** 2)
    settling = time[np.flatnonzero(np.abs(unit - 1) > 0.01)[-1] + 1]

    loop = {"gain": loop_dc, "zeros": [], "poles": [dominant, second] + FAR}
    found = sizer.step_figures(sizer.closed_loop(loop, 1.0), 0, 0.5, STILL)
    assert found["settling"] == pytest.approx(settling, abs=0.15e-9)


def test_node_pole_slows_the_step():
    tau = 5e-9
    found = sizer.step_figures(first_order(tau), tau, 0.5, STILL)
    # two equal poles: the critically damped step with tau as its time constant
    assert found["settling"] == pytest.approx(6.638 * tau, rel=0.01)
    assert found["tau"] == pytest.approx(tau, rel=0.02)


def test_loop_crossing_by_hand():
    # |A| / sqrt((1 + x / p1^2)(1 + x / p2^2)) = 1 is a quadratic in x = w^2
    dominant, second, loop_dc = 2 * math.pi * 10e3, 2 * math.pi * 40e6, 3000.0
    b = dominant ** 2 + second ** 2
    c = (dominant * second) ** 2 * (1 - loop_dc ** 2)
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    margin = 180 - math.degrees(math.atan(omega / dominant) + math.atan(omega / second))
    ugf, found = sizer.crossing({"gain": loop_dc, "zeros": [], "poles": [dominant, second]},
                                "hand loop")
    assert ugf == pytest.approx(omega / (2 * math.pi), rel=2e-3)
    assert found == pytest.approx(margin, abs=0.2)


def test_loop_crossing_with_a_right_half_plane_zero():
    # with a zero at +2 wu the crossing w = k wu has sqrt(1 + k^2 / 4) = k, so
    # k = 2 / sqrt(3), and the zero takes atan(k / 2) = 30 deg of the margin
    dominant, loop_dc = 2 * math.pi * 1e3, 1e4
    unity = dominant * loop_dc
    ugf, margin = sizer.crossing({"gain": loop_dc, "zeros": [-2 * unity],
                                  "poles": [dominant, 1e14]}, "hand loop")
    assert ugf == pytest.approx(2 / math.sqrt(3) * unity / (2 * math.pi), rel=2e-3)
    assert margin == pytest.approx(60.0, abs=0.2)


@pytest.mark.parametrize("loop, message", [
    ({"gain": 0.5, "zeros": [], "poles": [1e6]}, "no unity-gain crossing"),
    ({"gain": 1e9, "zeros": [], "poles": [1e2]}, "no unity-gain crossing"),
    ({"gain": math.nan, "zeros": [], "poles": [1e6]}, "not finite"),
])
def test_loop_without_a_crossing_fails(loop, message):
    with pytest.raises(SizerError, match=message):
        sizer.crossing(loop, "hand loop")


@pytest.mark.parametrize("system, message", [
    # three equal poles close with a loop gain over 8 into the right half-plane
    (sizer.closed_loop({"gain": 100.0, "zeros": [], "poles": [1e8, 1e8, 1e8]}, 1.0), "unstable"),
    ({"gain": 1.0, "zeros": [], "poles": [-1e8]}, "unstable"),
    ({"gain": 1.0, "zeros": [], "poles": [1e8, math.nan]}, "not a number"),
    ({"gain": math.inf, "zeros": [], "poles": [1e8]}, "not a number"),
    ({"gain": 1.0, "zeros": [], "poles": [0.0]}, "zero or not a number"),
    ({"gain": 1.0, "zeros": [1e9], "poles": [1e8]}, "1 zeros against 1 poles"),
    # a 1 us time constant is still at 45% of its step at the end of the window
    ({"gain": 1.0, "zeros": [], "poles": [1e6]}, "has not settled within 600 ns"),
])
def test_unsimulatable_system_fails(system, message):
    with pytest.raises(SizerError, match=message):
        sizer.step_figures(system, 0, 0.5, STILL)


def test_slow_divider_tail_fails():
    # a 2% ratio error decaying with 1 us is 1.1% off at 600 ns
    divider = {"error": 0.02, "tau": 1e-6, "kick": 0.0, "recovery": 1e-8}
    with pytest.raises(SizerError, match="divider has not settled"):
        sizer.step_figures(first_order(1e-9), 0, 0.5, divider)


@pytest.mark.parametrize("step", [0.0, -0.5, math.nan])
def test_step_must_be_positive(step):
    with pytest.raises(SizerError, match="must be positive"):
        sizer.step_figures(first_order(1e-9), 0, step, STILL)


def test_divider_residue_by_hand():
    # a 2% ratio error decaying with 100 ns leaves 0.5 V x 0.02 / e at 100 ns
    divider = {"error": 0.02, "tau": 1e-7, "kick": 0.0, "recovery": 1e-8}
    found = sizer.step_figures(first_order(1e-10), 0, 0.5, divider)
    assert found["residue"] == pytest.approx(0.5 * 0.02 / math.e, rel=0.02)

    # a 5% kick of the reference node recovering with 20 ns leaves 0.5 V x 0.05 / e^5
    divider = {"error": 0.0, "tau": 1e-7, "kick": 0.05, "recovery": 2e-8}
    found = sizer.step_figures(first_order(1e-10), 0, 0.5, divider)
    assert found["residue"] == pytest.approx(0.5 * 0.05 * math.exp(-5), rel=0.02)


# ----------------------------------------------------------------------------
# Loop gain by double injection against a known return ratio
# ----------------------------------------------------------------------------

def test_loop_probe_against_return_ratio(tmp_path):
    values = {"gain": 200, "ro": 50e3, "rf": 50e3, "rin": 100e3, "cin": 1e-12, "c1": 2e-12}
    env = netlist.environment(ROOT / "benches")
    env.loader.searchpath.append(str(CASES))
    deck = env.get_template("amplifier_loop_known.sp.j2").render(**values)
    found = spice.run(deck, "tt", tmp_path, expect=("ugf_mhz", "margin_deg", "loop_db"))

    # return ratio of the controlled source through the ladder
    frequency = np.logspace(3, 10, 200001)
    s = 2j * np.pi * frequency
    input_side = 1 / (1 / values["rin"] + s * values["cin"])
    onward = values["rf"] + input_side
    middle = 1 / (s * values["c1"] + 1 / onward)
    ratio = values["gain"] * middle / (values["ro"] + middle) * input_side / onward
    crossing = np.flatnonzero(np.abs(ratio) < 1)[0]
    margin = 180 + np.degrees(np.angle(ratio[crossing]))
    assert found["loop_db"] == pytest.approx(20 * math.log10(abs(ratio[0])), abs=0.05)
    assert found["ugf_mhz"] == pytest.approx(frequency[crossing] / 1e6, rel=0.01)
    assert found["margin_deg"] == pytest.approx(margin, abs=0.5)


# ----------------------------------------------------------------------------
# Study check
# ----------------------------------------------------------------------------

def test_difference_inputs_by_hand():
    # s+/- = 0.3 +/- 0.1 (1.4 - 0.9) against a tap of 0.3 + 0.2 x 0.5
    sized = {"cell": "amp_pass", "operating": {"vcm": 0.3, "beta": 0.2}}
    found = sizer.difference_inputs(sized, 1.4)
    assert found == pytest.approx({"sp": 0.35, "sn": 0.25, "ref": 0.3, "fb": 0.4, "out": 1.4})
    # y+ = 0.3 + 0.1 (0.4 - 0.9) on pair a, y- = 2 x 0.3 - y+ fed back
    sized = {"cell": "amp_invert", "operating": {"vcm": 0.3, "swing": 0.1}}
    found = sizer.difference_inputs(sized, 0.4)
    assert found == pytest.approx({"sp": 0.3, "sn": 0.25, "ref": 0.3, "fb": 0.35, "out": 0.35})


@pytest.mark.parametrize("level, wanted", [(0.4, 0.35), (1.4, 0.25), (0.9, 0.3)])
def test_inverted_output_level(level, wanted):
    assert check.output_level("amp_invert", level) == pytest.approx(wanted)
    assert check.output_level("amp_pass", level) == pytest.approx(level)


@pytest.mark.parametrize("step, settled", [(-0.0459, True), (-0.0541, True), (-0.0389, False),
                                           (0.05, False)])
def test_inverted_step_must_reach_its_level(monkeypatch, tmp_path, step, settled):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: {"step_v": step})
    job = ("amp_invert", "step", "tt", "* deck", tmp_path / "cell.spice", tmp_path)
    if settled:
        assert check.run_bench(job)[0] == ("amp_invert", "step", "tt")
    else:
        with pytest.raises(check.CheckError, match="stepped by"):
            check.run_bench(job)


def test_unity_gain_frequency_against_gm_over_cc():
    # the sizer's loop crossing lies a little below beta gm1 / (2 pi Cc),
    # where the second pole takes its share
    study = json.loads((ROOT / "build" / "sizing" / "amp_planned.study.json").read_text())
    tt = study["points"]["tt"]
    hand = study["beta"] * tt["gm1_us"] * 1e-6 / (2 * math.pi * tt["cc_ff"] * 1e-15) / 1e6
    assert 0.6 * hand < tt["ugf_mhz"] < 1.05 * hand


@pytest.mark.parametrize("figures, expected", [
    ({"headroom_0p4_ms": 0.2, "headroom_1p4_ms": 0.05, "headroom_0p9_md": 0.1}, ("MS", 0.05)),
    ({"headroom_0p9_md": 0.1, "headroom_1p4_ms": 0.12, "headroom_0p4_ms": 0.2}, ("MD", 0.1)),
])
def test_least_headroom_either_order(figures, expected):
    assert check.least_headroom(figures) == pytest.approx(expected)


def test_no_headroom_fails():
    with pytest.raises(check.CheckError, match="no headroom"):
        check.least_headroom({"supply_0p9": 5e-5})


def test_sigma_needs_two_finite_samples():
    with pytest.raises(study.StudyError):
        check.sigma([1.0])
    with pytest.raises(study.StudyError):
        check.sigma([1.0, math.nan])


@pytest.mark.parametrize("value, settled", [(49.9, True), (50.1, False), (-50.1, False)])
def test_offset_sample_limit(monkeypatch, tmp_path, value, settled):
    names = check.sample_names()
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: {name: value for name in names})
    job = (1, "* deck", [], tmp_path)
    if settled:
        assert check.run_sample(job)[0] == 1
    else:
        with pytest.raises(check.CheckError, match="did not settle"):
            check.run_sample(job)


@pytest.mark.parametrize("error, settled", [(0.099, True), (0.101, False), (-0.101, False)])
def test_operating_point_must_settle(monkeypatch, tmp_path, error, settled):
    figures = {f"out_{tag}": float(level) for tag, level in check.LEVELS}
    figures["out_1p4"] += error
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: figures)
    job = ("amp_planned", "op", "tt", "* deck", tmp_path / "cell.spice", tmp_path)
    if settled:
        assert check.run_bench(job)[0] == ("amp_planned", "op", "tt")
    else:
        with pytest.raises(check.CheckError, match="did not settle"):
            check.run_bench(job)


@pytest.mark.parametrize("step, settled", [(0.401, True), (0.399, False), (0.601, False)])
def test_step_must_reach_its_level(monkeypatch, tmp_path, step, settled):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: {"step_v": step})
    job = ("amp_pass", "step", "ss", "* deck", tmp_path / "cell.spice", tmp_path)
    if settled:
        assert check.run_bench(job)[0] == ("amp_pass", "step", "ss")
    else:
        with pytest.raises(check.CheckError, match="stepped by"):
            check.run_bench(job)


@pytest.mark.parametrize("simulated, failed", [(1.01e-6, False), (0.99e-6, True),
                                               (3.99e-6, False), (4.01e-6, True)])
def test_operating_point_factor_of_two(simulated, failed):
    rows = [{"corner": "tt", "state": "mid", "kind": "id", "name": "MD", "value": 2e-6,
             "type": "nfet"}]
    found = {("amp_planned", "op", "tt"): {"id_mid_md": simulated}}
    assert bool(check.opcheck_failures("amp_planned", rows, found, ("tt",))) == failed


def test_missing_and_garbled_study_inputs_fail(tmp_path):
    with pytest.raises(study.StudyError, match="not found"):
        check.run(tmp_path, tmp_path / "work")
    (tmp_path / "amp_planned.study.json").write_text('{"points": ')
    with pytest.raises(study.StudyError, match="not readable"):
        check.run(tmp_path, tmp_path / "work")

# ============================================================================
# test_servo.py    loops of the servo bias and their judgement
# ============================================================================

import math
import re

import pytest

from conftest import SIZED
from daysizer import netlist, spice
from daysizer.study import rule as rule_study
from daysizer.study import servo

GOOD = {"ugf_mhz": 10.0, "margin_deg": 80.0, "loop_db": 60.0, "modulus_min": 0.8,
        "late_peak_db": -20.0}
LOG = "ugf_mhz = 10\nmargin_deg = -312.9\nloop_db = 60\nmodulus_min = 0.8\nlate_peak_db = -20\n"

# the break, its positive side first, and the node that IINJ drives
BREAKS = {
    "level_lo":    ("aglo", "vglo", "vgloi"),
    "level_hi":    ("aghi", "vghi", "vghii"),
    "follower_lo": ("lxlo", "lglo", "lgloi"),
    "follower_hi": ("lxhi", "lghi", "lghii"),
}


@pytest.fixture(scope="module")
def context():
    return rule_study.context_of(SIZED)[0]


def instance(text, name):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return lines[0]


# ----------------------------------------------------------------------------
# Reading and judging
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("printed, folded", [(-312.9, 47.1), (47.1, 47.1), (190.0, -170.0)])
def test_margin_folds_into_one_turn(printed, folded):
    assert servo.normalise_margin(printed) == pytest.approx(folded, abs=1e-9)


def test_read_margin_is_folded(tmp_path):
    (tmp_path / "ngspice.log").write_text(LOG)
    figures = servo.read_run(tmp_path)
    assert figures["margin_deg"] == pytest.approx(47.1)
    assert figures["margin_printed_deg"] == pytest.approx(-312.9)


@pytest.mark.parametrize("loop_name, figure, value, passes", [
    ("level_lo",    "margin_deg",  59.9, False), ("level_hi",    "margin_deg",  60.1, True),
    ("follower_lo", "margin_deg",  44.9, False), ("follower_hi", "margin_deg",  45.1, True),
    ("level_lo",    "modulus_min", 0.49, False), ("follower_hi", "modulus_min", 0.51, True),
])
def test_limit_just_past_and_just_inside(loop_name, figure, value, passes):
    misses = servo.judge(loop_name, {**GOOD, figure: value})
    assert (misses == []) == passes


def test_follower_margin_fails_a_level_loop():
    assert servo.judge("level_lo", {**GOOD, "margin_deg": 50.0})
    assert servo.judge("follower_lo", {**GOOD, "margin_deg": 50.0}) == []


@pytest.mark.parametrize("margins, moduli, margin_at, modulus_at", [
    ((50.0, 70.0, 60.0), (0.6, 0.9, 0.7), "tt", "tt"),
    ((70.0, 60.0, 50.0), (0.9, 0.7, 0.6), "ff", "ff"),
])
def test_worst_is_the_least_and_where(margins, moduli, margin_at, modulus_at):
    by_point = {point: {**GOOD, "margin_deg": margin, "modulus_min": modulus}
                for point, margin, modulus in zip(("tt", "ss", "ff"), margins, moduli)}
    least = servo.worst(by_point)
    assert least["margin_deg"] == {"value": min(margins), "point": margin_at}
    assert least["modulus_min"] == {"value": min(moduli), "point": modulus_at}


@pytest.mark.parametrize("name", servo.EXPECT)
def test_missing_figure_fails(name):
    found = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(servo.ServoError, match="not printed"):
        servo.read_figures(found, "run")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "47.1", None])
def test_non_finite_figure_fails(value):
    with pytest.raises(servo.ServoError, match="not a finite number"):
        servo.read_figures({**GOOD, "margin_deg": value}, "run")


@pytest.mark.parametrize("line", ["margin_deg = 4x.1", "margin_deg = nan"])
def test_garbled_log_fails(tmp_path, line):
    (tmp_path / "ngspice.log").write_text(LOG.replace("margin_deg = -312.9", line))
    with pytest.raises(servo.ServoError, match="unreadable|not a finite number"):
        servo.read_run(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(servo.ServoError, match="run folder not found"):
        servo.read_run(tmp_path / "absent")


def test_missing_log_fails(tmp_path):
    with pytest.raises(servo.ServoError, match="log not found"):
        servo.read_run(tmp_path)


def test_failed_run_is_named():
    runs, least = servo.collect([
        ("level_lo", "tt", "a", dict(GOOD), None),
        ("level_lo", "ss", "b", None, "ngspice did not finish within 300 s in b"),
        ("follower_hi", "ff", "c", {**GOOD, "margin_deg": 44.9}, None)])
    found = servo.failures(runs)
    assert any(line.startswith("level_lo at ss: run failed") for line in found)
    assert any(line.startswith("follower_hi at ff: margin 44.9") for line in found)
    assert len(found) == 2
    assert least["level_lo"]["margin_deg"]["point"] == "tt"
    assert "| level_lo | ss | | | | run failed |" in servo.table(runs, SIZED)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("loop_name", servo.LOOPS)
def test_break_lies_between_the_right_nodes(context, loop_name):
    text = servo.render(context, loop_name)
    back, forward, injected = BREAKS[loop_name]
    for s in ("v", "i"):
        assert instance(text, f"VLOOP{s}")[1:3] == [back + s, forward + s]
    assert len(re.findall(r"^VLOOP", text, re.M)) == 2
    assert instance(text, "IINJ")[1:3] == ["0", injected]
    assert "loop_gain" not in text and f"v({back}v)/v({forward}v)" in text

    side = loop_name[-2:]
    if loop_name.startswith("level_"):
        assert instance(text, f"XA{side}v")[3] == f"ag{side}v"
        assert instance(text, f"XLM{side}v")[2] == f"vg{side}v"
    else:
        for device in ("LN", "LC"):
            assert instance(text, f"X{device}{side}v")[2] == f"lg{side}v"
        for device in ("LM", "LF"):
            assert instance(text, f"X{device}{side}v")[1] == f"lx{side}v"


def test_level_amplifiers_are_the_servo_s_own(context):
    text = servo.render(context, "level_lo")
    for side in ("lo", "hi"):
        for s in ("v", "i"):
            assert instance(text, f"XA{side}{s}")[-1] == "tapamps"


def test_case_r2_activations(context):
    text = servo.render(context, "follower_lo")
    full = context["rule"]["operating"]["full_scale"]
    for rule in range(1, 10):
        for s in ("v", "i"):
            current = float(instance(text, f"IA{rule}{s}")[3])
            assert current == pytest.approx(full if rule in (5, 9) else 0.0, rel=1e-6, abs=0)


def test_passives_reach_the_cold_fast_deck(context):
    point = servo.POINTS["ff_cold_high"]
    text = spice.compose(servo.render(context, "level_hi"), point["corner"],
                         **servo.crossing("ff_cold_high"))
    for name in ("parameters_fet_ff", "parameters_res_high", "parameters_cap_high"):
        assert f"continuous/{name}.spice" in text
    assert "_low.spice" not in text
    assert ".temp -40" in text and ".param vdd = 1.98" in text


# ----------------------------------------------------------------------------
# Against the operating point
# ----------------------------------------------------------------------------

# ngspice's cgg and cdd hold the intrinsic charge only, so the overlap and
# junction capacitances are added to reach the whole capacitance on lx
GATE  = ("cgg", "cgso", "cgdo", "cgbo")
DRAIN = ("cdd", "cgdo", "capbd")
ON_LX = (("LC", GATE), ("LN", GATE), ("LM", DRAIN), ("LF", DRAIN))


def test_ngspice_follower_unity_near_hand_figure(context, tmp_path):
    devices = context["rule"]["devices"]
    kinds = {"LC": "level_cap", "LN": "level_sink", "LM": "level", "LF": "level_bias"}
    probes = []
    for device, names in (("LN", ("gm",)), *ON_LX):
        model = f"sky130_fd_pr__{devices[kinds[device]]['type']}_01v8"
        for name in names:
            probes += [f"let {device.lower()}_{name} = @m.x{device.lower()}hiv.m{model}[{name}]",
                       f'echo "{device.lower()}_{name} = $&{device.lower()}_{name}"']
    # the break carries 0 V, so this operating point is the closed loop's
    text = servo.render(context, "follower_hi").replace(
        ".endc", "op\n" + "\n".join(probes) + "\n.endc")
    includes = []
    for cell in ("rule", "tap"):
        path = tmp_path / f"{cell}.spice"
        path.write_text(netlist.render(cell, SIZED / f"{cell}.json"))
        includes.append(path)
    found = spice.run(text, "tt", tmp_path / "run", includes=includes,
                      expect=("ugf_mhz", "ln_gm"))

    capacitance = sum(found[f"{device.lower()}_{name}"] for device, names in ON_LX
                      for name in names)
    hand_mhz = found["ln_gm"] / (2 * math.pi * capacitance) / 1e6
    ratio = hand_mhz / found["ugf_mhz"]
    assert 1 / 1.5 < ratio < 1.5, (f"hand {hand_mhz:.1f} MHz against the bench's "
                                   f"{found['ugf_mhz']:.1f} MHz")

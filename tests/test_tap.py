# ============================================================================
# test_tap.py    level amplifier, tap stage and reference
# ============================================================================

import importlib
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT
from daysizer import spice, study
from daysizer.sizer.common import SizerError, Tables
from daysizer.study import tap

# named taps, since the sizer package exports a function tap that an import
# of a submodule of that name would replace
sizer = importlib.import_module("daysizer.sizer.taps")

TARGETS = ROOT / "sizing" / "tap.toml"
RULE_TARGETS = ROOT / "sizing" / "rule.toml"
READOUT_TARGETS = ROOT / "sizing" / "readout.toml"
SHARED_LEVELS = ("vr", "vcm", "alpha")


@pytest.fixture(scope="module")
def targets():
    return sizer.read_targets(TARGETS)


def write_targets(tmp_path, edit):
    data = TARGETS.read_text()
    path = tmp_path / "tap.toml"
    path.write_text(edit(data))
    return path


# ----------------------------------------------------------------------------
# Sizer refusals
# ----------------------------------------------------------------------------

def test_garbled_targets_refused():
    with pytest.raises(SizerError):
        sizer.read_targets(CASES / "tap_targets_garbled.toml")


def test_missing_targets_refused(tmp_path):
    with pytest.raises(SizerError):
        sizer.read_targets(tmp_path / "none.toml")


def test_alpha_not_a_unit_ratio_refused(tmp_path):
    path = write_targets(tmp_path, lambda text: text.replace("alpha          = 0.10",
                                                             "alpha          = 0.12"))
    with pytest.raises(SizerError, match="whole number"):
        sizer.read_targets(path)


def test_missing_device_group_refused(tmp_path):
    path = write_targets(tmp_path, lambda text: text.replace(
        'driver = { type = "nfet", l = 2.0, nf = 2, gm_id = 17 }\n', ""))
    with pytest.raises(SizerError, match="groups"):
        sizer.read_targets(path)


def test_tail_above_bias_refused(tmp_path):
    path = write_targets(tmp_path, lambda text: text.replace("tail_current   = 1.0e-6",
                                                             "tail_current   = 3.0e-6"))
    with pytest.raises(SizerError, match="tail"):
        sizer.read_targets(path)


# ----------------------------------------------------------------------------
# Transfer and output resistance by hand
# ----------------------------------------------------------------------------

def test_levels_by_hand(targets):
    levels = sizer.level_values(targets["levels"])
    assert levels["vb"] == pytest.approx((0.30 - 0.9 * 0.1) / 0.9)
    assert levels["vb"] == pytest.approx(0.233333, abs=1e-6)
    assert levels["vp"] == pytest.approx(0.354545, abs=1e-6)
    assert levels["rlo"] == pytest.approx(0.28)
    assert levels["rhi"] == pytest.approx(0.32)
    # every level scales with VDD
    low = sizer.level_values(targets["levels"], 1.62)
    assert low["vb"] / levels["vb"] == pytest.approx(0.9)


def level_differences(tap_path, rule_path):
    """Levels that the tap's targets and the rule's give differently."""
    tap_levels = tomllib.loads(Path(tap_path).read_text())["levels"]
    rule_levels = tomllib.loads(Path(rule_path).read_text())["rule"]
    return {name: (tap_levels[name], rule_levels[name]) for name in SHARED_LEVELS
            if tap_levels[name] != rule_levels[name]}


def test_levels_agree_with_the_rule():
    assert level_differences(TARGETS, RULE_TARGETS) == {}


def test_pass_conductance_is_the_rule_s():
    rule = tomllib.loads(RULE_TARGETS.read_text())["rule"]
    assert sizer.PASS_CONDUCTANCE == pytest.approx(rule["conductance"])
    assert sizer.pass_conductance(1.62) == pytest.approx(rule["conductance"] / 0.9)


@pytest.mark.parametrize("old, new", (("vr             = 0.040", "vr             = 0.050"),
                                      ("vr             = 0.040", "vr             = 0.030"),
                                      ("vcm            = 0.30", "vcm            = 0.29"),
                                      ("alpha          = 0.10", "alpha          = 0.125")))
def test_level_differing_from_the_rule_found(tmp_path, old, new):
    path = write_targets(tmp_path, lambda text: text.replace(old, new))
    name = old.split()[0]
    assert list(level_differences(path, RULE_TARGETS)) == [name]


def test_level_missing_from_the_rule_fails(tmp_path):
    path = tmp_path / "rule.toml"
    path.write_text(re.sub(r"^vr\s*=.*\n", "", RULE_TARGETS.read_text(), flags=re.M))
    with pytest.raises(KeyError):
        level_differences(TARGETS, path)
    path.write_text("[rule\nvr = ")
    with pytest.raises(tomllib.TOMLDecodeError):
        level_differences(TARGETS, path)


@pytest.mark.parametrize("vdd", (1.62, 1.8, 1.98))
@pytest.mark.parametrize("y", (0.4, 0.9, 1.4))
def test_transfer_by_hand(targets, vdd, y):
    alpha = targets["levels"]["alpha"]
    levels = sizer.level_values(targets["levels"], vdd)
    plus = alpha * y + (1 - alpha) * levels["vb"]
    minus = (1 + alpha) * levels["vp"] - alpha * y
    assert plus - minus == pytest.approx(2 * alpha * (y - vdd / 2), abs=1e-12)
    assert plus - minus == pytest.approx(0.2 * (y - vdd / 2), abs=1e-12)


def test_string_levels_follow_the_fractions(targets):
    lengths = sizer.size_string(targets["levels"])
    found, current = sizer.string_levels(lengths, targets["levels"]["string_w"], "tt")
    ideal = sizer.level_values(targets["levels"])
    for name in sizer.LEVELS:
        assert found[name] == pytest.approx(ideal[name], abs=0.5e-3)
    assert current == pytest.approx(1e-6, rel=0.02)


@pytest.fixture(scope="module")
def sized(targets):
    return sizer.size_tap(targets, Tables())


def test_output_resistance_by_hand(sized):
    tables = Tables()
    level = sizer.level_values(sized["operating"], 1.8)["vcm"]
    found = sizer.amp_point(tables, sized, "tt", level)
    d = found["devices"]
    first = d["MP1"]["gm"] / (d["MP1"]["gds"] + d["ML1"]["gds"])
    second = d["MD"]["gm"] / (d["MD"]["gds"] + d["MS"]["gds"])
    ro = 1 / (d["MD"]["gds"] + d["MS"]["gds"])
    hand = ro / (1 + first * second)
    predicted = sizer.predict(tables, sized, {"nfet": 3.36e-3, "pfet": 5.86e-3})
    point = predicted["points"]["tt"]
    assert point["rout_plus_ohm"] == pytest.approx(hand, rel=1e-9)
    assert 20 * math.log10(first * second) == pytest.approx(point["gain_db"], abs=1e-9)
    # the tap_rout bench read 65.5 ohm for yp at tt; a factor of 2 fails
    assert 65.5 / 2 < hand < 65.5 * 2
    assert point["rout_plus_pct"] == pytest.approx(hand * 25e-6 * 100)


@pytest.fixture(scope="module")
def predicted(sized):
    return sizer.predict(Tables(), sized, {"nfet": 3.36e-3, "pfet": 5.86e-3})


def test_inverting_output_resistance_by_hand(predicted):
    point = predicted["points"]["tt"]
    # the loop gain falls with the divider's load on the output, so Rout of
    # ym is that of yp over beta = 10/11
    assert point["rout_ratio"] == pytest.approx(1.1, abs=0.01)
    # the tap_rout bench read 69.5 ohm for ym at tt
    assert 69.5 / 2 < point["rout_minus_ohm"] < 69.5 * 2


@pytest.mark.parametrize("tag, kind, simulated", (("low", "source", 0.747),
                                                  ("low", "sink", 0.071),
                                                  ("high", "source", 0.642)))
def test_drive_error_against_the_bench(predicted, tag, kind, simulated):
    # tap_supply at tt; sourcing adds the systematic offset, sinking takes it off
    found = predicted["points"]["tt"]["drive_mv"][tag][kind]
    assert simulated / 2 < found < simulated * 2


def test_drive_error_grows_when_sourcing(predicted):
    for point in predicted["points"].values():
        for entry in point["drive_mv"].values():
            assert entry["source"] > 3 * entry["sink"]


def test_string_source_holds_its_tap(sized):
    tables = Tables()
    found = sizer.amp_point(tables, sized, "tt", 0.3)
    parts = sizer.tap_parts(sized, "tt", found)
    use = sizer.uses(sized, parts, "tt", found)["follower"]
    g, _, _, _, index = sizer.small_signal(found, parts, dict(use, open=True))
    lengths = [sized["operating"][f"string_{name}_l"] for name in sizer.LEVELS + ("top",)]
    width = sized["operating"]["string_w"]
    values = [sizer.dividers.resistance(width, length, "tt", tc=False) for length in lengths]
    below, above = sum(values[:3]), sum(values[3:])
    # DC resistance seen from inp with the amplifier's own gate taken away
    nodes = [index["inp"]] + [index[f"string_{name}"] for name in sizer.LEVELS]
    string = g[np.ix_(nodes, nodes)]
    injected = np.zeros(len(nodes))
    injected[0] = 1.0
    seen = np.linalg.solve(string, injected)[0]
    assert seen == pytest.approx(1 / sizer.HELD + below * above / (below + above), rel=1e-6)


def test_drain_charge_costs_margin(sized):
    tables = Tables()
    found = sizer.amp_point(tables, sized, "tt", 0.3)
    parts = sizer.tap_parts(sized, "tt", found)
    use = sizer.uses(sized, parts, "tt", found)["booster"]
    with_share = sizer.loop_figures(found, parts, use)["margin"]
    share = sizer.DRAIN_SHARE
    try:
        sizer.DRAIN_SHARE = 0.0
        without = sizer.loop_figures(found, parts, use)["margin"]
    finally:
        sizer.DRAIN_SHARE = share
    # tap_loop read 73.4 deg for the booster at tt
    assert without - with_share > 10
    assert abs(with_share - 73.4) < 10


# ----------------------------------------------------------------------------
# Figures of the benches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", sorted(tap.EXPECT))
def test_every_bench_figure_parsed(bench):
    text = "\n".join(f"{name} = {index + 1}.5" for index, name in enumerate(tap.EXPECT[bench]))
    found = tap.read_figures(bench, spice.figures(text), "case")
    assert found[tap.EXPECT[bench][0]] == 1.5
    assert len(found) == len(tap.EXPECT[bench])


@pytest.mark.parametrize("bench", sorted(tap.EXPECT))
def test_missing_bench_figure_fails(bench):
    names = tap.EXPECT[bench]
    text = "\n".join(f"{name} = 1.0" for name in names[1:])
    with pytest.raises(tap.TapError, match="not printed"):
        tap.read_figures(bench, spice.figures(text), "case")


def test_non_number_figure_fails():
    found = {name: 1.0 for name in tap.EXPECT["transfer"]}
    found["transfer_plus_mv"] = float("nan")
    with pytest.raises(tap.TapError, match="not a number"):
        tap.read_figures("transfer", found, "case")


def test_garbled_figure_line_fails():
    with pytest.raises(spice.SpiceError):
        spice.figures("transfer_plus_mv = 1.0.0")


@pytest.mark.parametrize("order", ((10.0, 30.0, 20.0), (30.0, 20.0, 10.0)))
def test_worst_output_resistance_is_the_largest(order):
    found = {}
    for (tag, _), value in zip(tap.ROUT_TAGS, order):
        found[f"rout_plus_{tag}_ohm"] = value
    assert tap.worst_rout(found, "plus")[1] == 30.0


def test_negative_output_resistance_fails():
    found = {f"rout_plus_{tag}_ohm": 10.0 for tag, _ in tap.ROUT_TAGS}
    found["rout_plus_0p9_ohm"] = -5.0
    with pytest.raises(tap.TapError, match="not in control"):
        tap.worst_rout(found, "plus")


def test_every_kick_has_a_bench_of_its_own():
    size, readout, predicted = tap.read_sized()
    texts = tap.decks(size, tap.fractions_of(predicted), readout)
    kicks = sorted(name for name in texts if name.startswith("kick_"))
    assert kicks == sorted(f"kick_{name}" for name in tap.KICK_NAMES)
    assert len(kicks) == 2 * len(tap.KICKS)
    for name in kicks:
        assert texts[name].count("\nIK") == 1
        assert texts[name].count("\nXREF") == 1
        assert "reltol=1e-6" in texts[name]


def test_offset_needs_two_samples():
    with pytest.raises(study.StudyError):
        tap.three_sigma([{"offset_plus_mv": 1.0}], "plus")


# ----------------------------------------------------------------------------
# Limits of the check
# ----------------------------------------------------------------------------

def limited(unit, value, limit, tolerance=None):
    return study.row("pass", "loop", "tt", "case", unit, value, value, "tap_loop",
                     tolerance or {"ratio": 2.0}, limit)


@pytest.mark.parametrize("unit, limit, inside, outside", (
    ("%", {"max": tap.ROUT_LIMIT_PCT}, 0.999, 1.001),
    ("deg", {"min": tap.MARGIN_LIMIT_DEG}, 60.01, 59.99),
    ("deg", {"min": tap.COPY_MARGIN_LIMIT_DEG}, 45.01, 44.99),
    ("dB", {"min": tap.GAIN_LIMIT_DB}, 80.01, 79.99),
    ("uA", {"max": tap.SUPPLY_LIMIT_UA}, 3.99, 4.01),
    ("mV", {"max": tap.DRIVE_LIMIT_MV}, 1.99, 2.01),
    ("mV", {"max": tap.RECOVERY_BAND * 1e3}, 0.099, 0.101),
))
def test_limit_just_past(unit, limit, inside, outside):
    assert study.meets(limited(unit, inside, limit)) is True
    assert study.meets(limited(unit, outside, limit)) is False


def test_margin_tolerance_just_past():
    entry = study.row("pass", "loop", "tt", "case", "deg", 70.0, 70.0 - 15.01, "tap_loop",
                      {"abs": tap.MARGIN_TOLERANCE_DEG})
    assert not study.agrees(entry)
    entry["simulated"] = 70.0 - 14.99
    assert study.agrees(entry)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(Exception):
        tap.read_sized(tmp_path)


# ----------------------------------------------------------------------------
# Copy of the tap stage in the readout's loop
# ----------------------------------------------------------------------------

def readout_differences(tap_path, readout_path):
    """Keys of the readout's pair in the tap targets that differ from the readout's."""
    tap_side = tomllib.loads(Path(tap_path).read_text())["readout"]
    readout = tomllib.loads(Path(readout_path).read_text())["readout"]
    found = {}
    if tap_side["devices"]["pair"] != readout["devices"]["pair"]:
        found["pair"] = (tap_side["devices"]["pair"], readout["devices"]["pair"])
    if tap_side["pair_current"] != readout["tail_current"] / 2:
        found["pair_current"] = (tap_side["pair_current"], readout["tail_current"] / 2)
    return found


def test_readout_pair_agrees_with_the_readout():
    assert readout_differences(TARGETS, READOUT_TARGETS) == {}


@pytest.mark.parametrize("old, new, key", (
    ("pair = { type = \"pfet\", l = 2.0, nf = 4, w = 16.0 }",
     "pair = { type = \"pfet\", l = 2.0, nf = 4, w = 32.0 }", "pair"),
    ("pair_current = 2.0e-6", "pair_current = 4.0e-6", "pair_current"),
))
def test_readout_pair_differing_found(tmp_path, old, new, key):
    path = write_targets(tmp_path, lambda text: text.replace(old, new))
    assert list(readout_differences(path, READOUT_TARGETS)) == [key]


def test_readout_pair_missing_refused(tmp_path):
    path = write_targets(tmp_path, lambda text: re.sub(r"\[readout\.devices\]\npair = .*\n", "",
                                                       text))
    with pytest.raises(SizerError, match="readout"):
        sizer.read_targets(path)


def test_copy_compensation_missing_refused(tmp_path):
    path = write_targets(tmp_path, lambda text: re.sub(r"^minus_unity .*\n", "", text,
                                                       flags=re.M))
    with pytest.raises(SizerError, match="minus_unity"):
        sizer.read_targets(path)


def test_pair_load_by_hand(sized):
    tables = Tables()
    device = sizer.at_current(tables.get("pfet", "tt"), sized["devices"]["readout_pair"],
                              sized["operating"]["readout_current"])
    # half the gate's channel charge moves with the common source
    hand = device["cgs"] / 2 + device["cgd"] + (device["cgg"] - device["cgs"] - device["cgd"]) / 2
    assert sizer.pair_load(tables, sized, "tt") == pytest.approx(hand, rel=1e-9)
    assert device["cgd"] < sizer.pair_load(tables, sized, "tt") < device["cgg"]


def test_copy_levels_by_hand(targets):
    levels = sizer.copy_levels(targets["levels"], 1.8)
    ideal = sizer.level_values(targets["levels"], 1.8)
    assert levels["plus"] == pytest.approx(0.1 * 1.4 + 0.9 * ideal["vb"])
    assert levels["minus"] == pytest.approx(1.1 * ideal["vp"] - 0.1 * 1.4)
    # y+ - y- is 2 alpha (out - VDD/2)
    assert levels["plus"] - levels["minus"] == pytest.approx(0.2 * (1.4 - 0.9))


def test_copy_amplifiers_have_their_own_compensation(sized):
    operating = sized["operating"]
    assert operating["copy_plus_cc_side"] > operating["copy_minus_cc_side"] > \
        operating["cc_side"]
    assert operating["copy_plus_rz_l"] < operating["copy_minus_rz_l"] < operating["rz_l"]


@pytest.mark.parametrize("use, amplifier, broken, injected", (
    ("copy_follower", "tapampf", r"^VLOOPv\s+apv\s+fpv\s", "fpi"),
    ("copy_inverting", "tapampfm", r"^VLOOPv\s+nmv\s+innv\s", "inni"),
))
def test_copy_loop_deck_breaks_its_own_loop(use, amplifier, broken, injected):
    size, readout, predicted = tap.read_sized()
    text = tap.decks(size, tap.fractions_of(predicted), readout)[f"loop_{use}"]
    assert re.search(broken, text, re.M)
    assert re.search(rf"^IINJ\s+0\s+{injected}\s", text, re.M)
    # two whole copies, each with its reference, readout and 1 pF load
    for s in ("v", "i"):
        assert len(re.findall(rf"^XREF{s}\s", text, re.M)) == 1
        assert len(re.findall(rf"^XRO{s}\s.* readout$", text, re.M)) == 1
        assert len(re.findall(rf"^XCL{s}\s+out{s}\s+vss", text, re.M)) == 1
        assert len(re.findall(rf"^X(AP|AM){s}\s.*\s(tapampf|tapampfm)$", text, re.M)) == 2
    assert f" {amplifier}\n" in text

# ============================================================================
# test_block.py    the DEFUZZ netlist, its states, nodesets and bench decks
# ============================================================================

import math
import re
import struct
import tomllib

import jinja2
import numpy as np
import pytest

from conftest import CASES, ROOT, SIZED
from daysizer import block, model, spice, surface

POINTS = surface.read(block.POINTS)


def states_by_name(points=POINTS):
    return {s["name"]: s for s in block.surface_states(points)}


# ----------------------------------------------------------------------------
# States of the surface bench, worked by hand
# ----------------------------------------------------------------------------

def test_surface_states_count_and_kinds():
    states = block.surface_states(POINTS)
    kinds = [s["kind"] for s in states]
    assert kinds.count("point") == 121
    assert kinds.count("r2") == 9
    assert kinds.count("idle") == 3
    assert {"offset", "unequal", "two_rule", "transposed"} <= set(kinds)


def test_hand_values_of_the_cases():
    states = states_by_name()
    # c9 = 1 at y9 = 1.4 V and c5 at y5 = 0.9 V
    assert states["unequal_025"]["ideal"] == pytest.approx(0.9 + 0.5 / 1.25)
    assert states["unequal_010"]["ideal"] == pytest.approx(0.9 + 0.5 / 1.1)
    assert states["two_rule"]["ideal"] == pytest.approx(1.15)
    assert states["transposed"]["ideal"] == pytest.approx(0.4)
    assert states["transposed"]["consequents"][1] == pytest.approx(0.4)
    assert states["transposed"]["consequents"][3] == pytest.approx(1.4)
    for index in block.RULES:
        case = states[f"r2_{index}"]
        assert case["ideal"] == pytest.approx(1.4)
        assert case["activations"] == [1.0 if i == index else 0.0 for i in block.RULES]
        assert case["consequents"][index - 1] == pytest.approx(1.4)
        assert sorted(case["consequents"])[:8] == [pytest.approx(0.4)] * 8
    assert states["offset"]["activations"] == [pytest.approx(1 / 9)] * 9


def test_points_keep_the_model_surface():
    states = states_by_name()
    for index, (x1, x2, activations, ideal) in enumerate(POINTS):
        s = states[f"p{index}"]
        assert s["ideal"] == pytest.approx(0.9 + ideal)
        assert s["consequents"] == [pytest.approx(0.9 + y) for y in model.CONSEQUENTS]
    assert states["p0"]["ideal"] == pytest.approx(0.4)      # F(-0.5, -0.5) = -0.5 V


def test_weighted_in_both_orders_and_refusal():
    assert block.weighted([1, 0.25], [1.4, 0.9]) == pytest.approx(1.3)
    assert block.weighted([0.25, 1], [0.9, 1.4]) == pytest.approx(1.3)
    with pytest.raises(block.BlockError):
        block.weighted([0, 0], [0.4, 1.4])


def test_too_few_points_refused():
    with pytest.raises(block.BlockError):
        block.surface_states(POINTS[:120])


def test_missing_or_garbled_points_refused(tmp_path):
    with pytest.raises(block.BlockError):
        block.read_points(tmp_path / "none.csv")
    garbled = tmp_path / "points.csv"
    garbled.write_text(block.POINTS.read_text().replace("0.884187", "0.88x187"))
    with pytest.raises(block.BlockError):
        block.read_points(garbled)


# ----------------------------------------------------------------------------
# Settle sequence
# ----------------------------------------------------------------------------

def test_settle_edges_hand_sequence():
    edges = block.settle_edges()
    names = [edge[0] for edge in edges]
    assert names == ["c9_on", "c9_off", "c1_off", "c1_on"]
    finals = {edge[0]: edge[4] for edge in edges}
    # c1 at 0.4 V with c9 at 1.4 V: 0.9 V with both on, 0.4 V or 1.4 V alone
    assert finals == {"c9_on": 0.9, "c9_off": 0.4, "c1_off": 1.4, "c1_on": 0.9}
    times = [edge[1] for edge in edges]
    # every edge has at least 1 us to itself, and the set-up edge of the
    # mirrored sequence sits between c9_off and c1_off
    assert all(later - earlier >= 1e-6 for earlier, later in zip(times, times[1:]))
    assert times[2] - times[1] >= 2 * block.EDGE_WINDOW
    assert block.EDGE_WINDOW >= 1e-6


def settle_deck(taus, signs):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(CASES), str(ROOT / "benches")]),
                             undefined=jinja2.StrictUndefined)
    context = block.bench_context(SIZED)
    return env.get_template("settle_rc.sp.j2").render(
        taus=taus, signs=signs, edges=context["edges"], window=context["window"],
        band=context["band"], rise=context["rise"], step=context["step"], low=context["low"])


@pytest.mark.parametrize("taus", [(20e-9, 40e-9, 10e-9, 30e-9), (30e-9, 10e-9, 20e-9, 45e-9)])
def test_settle_measure_against_rc_edges(tmp_path, taus):
    found = spice.run(settle_deck(taus, (1, -1, 1, -1)), "tt", tmp_path / "rc")
    names = [edge[0] for edge in block.settle_edges()]
    for name, tau in zip(names, taus):
        # 1% of a step that ends on an exponential, after a 1 ns ramp
        assert found[f"settle_{name}_ns"] == pytest.approx(tau * math.log(100) * 1e9 + 0.5, abs=1.0)
    assert found["settling_ns"] == pytest.approx(max(found[f"settle_{n}_ns"] for n in names))


# ----------------------------------------------------------------------------
# Surface deck on an ideal stand-in, every figure worked by hand
# ----------------------------------------------------------------------------

def surface_on_standin(tmp_path, points):
    context = block.bench_context(SIZED)
    context["states"] = block.surface_states(points)
    deck = block.render_bench("surface", context)
    return spice.run(deck, "tt", tmp_path, includes=[CASES / "defuzz_standin.spice"])


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_surface_figures_on_standin(tmp_path, order):
    points = POINTS if order == "as written" else POINTS[::-1]
    found = surface_on_standin(tmp_path / "run", points)
    # out = y1 + y9 - 0.9 V is 0.9 V at every chip-test point
    largest = max(abs(ideal) for *_, ideal in POINTS)
    assert found["error_mv"] == pytest.approx(largest * 1e3, abs=0.01)
    worst = [ideal for x1, x2, _, ideal in POINTS
             if x1 == pytest.approx(found["worst_x1"]) and x2 == pytest.approx(found["worst_x2"])]
    assert len(worst) == 1 and abs(worst[0]) == pytest.approx(largest)
    # 100 uA, 20 uA a volt of c9 (1 uA into 1 MOhm at full scale) and ibias
    most_c9 = max(activations[8] for _, _, activations, _ in POINTS)
    assert found["supply_ua"] == pytest.approx(102 + 20 * most_c9, abs=0.01)
    assert found["offset_state_mv"] == pytest.approx(0.0, abs=0.01)
    assert found["unequal_025_error_mv"] == pytest.approx(-400.0, abs=0.01)
    assert found["transposed_error_mv"] == pytest.approx(500.0, abs=0.01)
    assert found["two_rule_v"] == pytest.approx(0.9, abs=1e-5)
    # R2: y1 or y9 at 1.4 V gives 0.9 V, any other rule -0.1 V
    assert found["r2_error_mv"] == pytest.approx(1500.0, abs=0.01)
    assert found["idle_change_mv"] == pytest.approx(1000.0, abs=0.01)


def test_supply_cases_on_standin(tmp_path):
    context = block.bench_context(SIZED)
    deck = block.render_bench("surface_supply", context)
    found = spice.run(deck, "tt", tmp_path / "run", includes=[CASES / "defuzz_standin.spice"])
    # rule 1 or 9 alone at 1.4 V reads 0.9 V on the stand-in, any other -0.1 V
    assert found["r2_1v62_error_mv"] == pytest.approx(1500.0, abs=0.01)
    assert found["r2_1v98_error_mv"] == pytest.approx(1500.0, abs=0.01)


def test_supply_cases_read_each_case_at_its_supply():
    context = block.bench_context(SIZED)
    deck = block.render_bench("surface_supply", context)
    supply = re.search(r"^Vdd\s+vdd\s+0\s+pwl\((.*)\)$", deck, re.M).group(1).split()
    times = [float(value.rstrip("n")) * 1e-9 if value.endswith("n") else float(value)
             for value in supply[0::2]]
    levels = supply[1::2]
    reads = [float(value) * 1e-9 for value in re.findall(r"find v\(out\) at=([\d.]+)n", deck)]
    assert len(reads) == 18
    for index, at in enumerate(reads):
        # the supply just before a read is the case's
        level = levels[max(i for i, t in enumerate(times) if t <= at)]
        assert float(level) == pytest.approx(block.SUPPLY_CASES[index // 9])
    assert all(later - earlier >= block.SUPPLY_HOLD * 0.99 for earlier, later in zip(reads, reads[1:]))


# ----------------------------------------------------------------------------
# Offset and R1 decks on a lagging stand-in, worked by hand
# ----------------------------------------------------------------------------

def lag_residue(amplitude, at):
    """What is left at time at of a ramp of amplitude seen through the stand-in's lag."""
    tau, carry = 100e-9, block.CARRY
    end = carry["start"] + carry["ramp"]
    return amplitude * tau / carry["ramp"] * (1 - math.exp(-carry["ramp"] / tau)) * \
        math.exp(-(at - end) / tau)


def test_offset_and_spread_on_lag_standin(tmp_path):
    deck = block.render_bench("offset", block.bench_context(SIZED))
    found = spice.run(deck, "tt", tmp_path / "run", includes=[CASES / "defuzz_lag.spice"])
    # out = y9 + 2 mV: 0.902 V in the offset state, 1.402 V with the chip-test
    # consequents (y9 = 1.4 V), whose mean is 0.9 V
    assert block.MIDDLE + model.CONSEQUENTS[8] == pytest.approx(1.4)
    assert found["offset_mv"] == pytest.approx(2.0, abs=1e-3)
    read, before = block.CARRY["read"], block.CARRY["before"]
    assert found["spread_mv"] == pytest.approx(502.0 - lag_residue(500.0, read), abs=0.02)
    drift = lag_residue(500.0, before) - lag_residue(500.0, read)
    assert 0.3 < drift < 1.0
    assert found["spread_drift_mv"] == pytest.approx(drift, abs=0.02)


def test_case_r1_on_lag_standin(tmp_path):
    deck = block.render_bench("offset_one", block.bench_context(SIZED))
    found = spice.run(deck, "tt", tmp_path / "run", includes=[CASES / "defuzz_lag.spice"])
    # c5 goes from a ninth of full scale to full scale: out rises by 0.02 V
    # times 8/9 V above 0.902 V; the other pins go to 0 and do not count
    rise = 20.0 * 8 / 9
    assert found["offset_c5_mv"] == pytest.approx(2.0 + rise - lag_residue(rise, block.CARRY["read"]),
                                                  abs=0.01)
    assert found["offset_c5_drift_mv"] == pytest.approx(
        lag_residue(rise, block.CARRY["before"]) - lag_residue(rise, block.CARRY["read"]), abs=0.005)


def test_carried_decks_start_at_the_offset_state():
    context = block.bench_context(SIZED)
    ninth = "%.6e" % (context["full"] / 9)
    for name in ("offset", "offset_one", "ringing"):
        deck = block.render_bench(name, context)
        assert len(re.findall(r"^\.nodeset ", deck, re.M)) == len(context["nodesets"])
        for i in block.RULES:
            wave = re.search(rf"^IA{i}\s+vdda\s+c{i}\s+(.*)$", deck, re.M).group(1)
            first = wave.removeprefix("pwl(").split()[1] if wave.startswith("pwl(") else wave
            assert first == ninth, (name, i, wave)
    assert re.search(r"^VK\s+k\s+0\s+pwl\(0 0 20n 0 120n 1\)$",
                     block.render_bench("offset", context), re.M)


def test_nodeset_deck_sets_the_offset_state():
    deck = block.nodeset_deck()
    offset = block.render_bench("offset", block.bench_context(SIZED))
    for line in (r"^IB\s+vdd\s+ibias\s+(\S+)$", *(rf"^IA{i}\s+vdda\s+c{i}\s+(\S+)$" for i in block.RULES)):
        ours, theirs = (re.search(line, text, re.M).group(1) for text in (deck, offset))
        assert float(ours) == pytest.approx(float(theirs), rel=1e-6), line
    assert re.findall(r"^VY\d\s+y\d\s+0\s+(\S+)$", deck, re.M) == [str(block.MIDDLE)] * 9


@pytest.mark.parametrize("gain", [3000, -3000])
def test_readout_gain_deck_on_standin(tmp_path, gain):
    deck = block.render_bench("readout_gain", block.bench_context(SIZED))
    deck = deck.replace(".control", f".param gain = {gain}\n.control", 1)
    found = spice.run(deck, "tt", tmp_path / "run", includes=[CASES / "readout_standin.spice"])
    # out = 0.9 V + gain * (s+ - s- - 0.2 mV), held at 1.4 V and at 0.9 V
    assert found["gain_db"] == pytest.approx(20 * math.log10(3000), abs=0.01)
    assert found["gain_middle_db"] == pytest.approx(20 * math.log10(3000), abs=0.01)
    assert found["gain_out_v"] == pytest.approx(1.4, abs=1e-5)
    assert found["gain_middle_out_v"] == pytest.approx(0.9, abs=1e-5)
    assert found["input_offset_mv"] == pytest.approx(0.2 + 500.0 / gain, abs=1e-3)


# ----------------------------------------------------------------------------
# Ringing deck on a ringing stand-in, worked by hand
# ----------------------------------------------------------------------------

def ringing_row():
    rows = tomllib.loads((ROOT / "signoff" / "defuzz.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == "ringing_cold")


def ringing_on_standin(workdir, alone, r2, creep=0.0, shifts=(0.0, 0.0),
                       standin=CASES / "defuzz_ringing.spice", expect=()):
    deck = block.render_bench("ringing", block.bench_context(SIZED))
    line = f".param swing_alone = {alone} swing_r2 = {r2} creep = {creep} " \
           f"shift_alone = {shifts[0]} shift_r2 = {shifts[1]}"
    deck = deck.replace(".control", f"{line}\n.control", 1)
    return spice.run(deck, "ss", workdir, includes=[standin], temp=-40, expect=expect)


def pwl_points(wave):
    values = wave.removeprefix("pwl(").removesuffix(")").split()
    times = [float(value[:-1]) * 1e-9 if value.endswith("n") else float(value)
             for value in values[0::2]]
    return times, [float(value) for value in values[1::2]]


def ringing_waves(deck):
    return {i: pwl_points(re.search(rf"^IA{i}\s+vdda\s+c{i}\s+(.*)$", deck, re.M).group(1))
            for i in block.RULES}


def test_ringing_row_is_the_cold_crossing():
    row = ringing_row()
    assert row["figure"] == "ringing.out_pp_mv"
    assert row["max"] == 5 and "min" not in row and not row.get("stretch", False)
    assert row["corners"] == ["ss"] and row["at"] == {"temp": [-40], "vdd": [1.62, 1.98]}


@pytest.mark.parametrize("alone, r2", [(0.02, 0.012), (0.012, 0.02), (0.0, 0.0)])
def test_ringing_on_standin(tmp_path, alone, r2):
    found = ringing_on_standin(tmp_path / "run", alone, r2)
    # a sine of amplitude swing reads twice swing peak to peak, before and
    # after the step; out is 1.39 V with c9 alone at full scale, 1.15 V with
    # c5 and c9 at full scale, and 5 mV lower once c9 is at 0.95 of it
    for name, swing, level in (("alone", alone, 1.39), ("r2", r2, 1.15)):
        assert found[f"out_pp_{name}_mv"] == pytest.approx(2e3 * swing, abs=0.01), name
        assert found[f"before_pp_{name}_mv"] == pytest.approx(2e3 * swing, abs=0.01), name
        assert found[f"out_mean_{name}_v"] == pytest.approx(level - 0.005, abs=1e-5), name
        assert found[f"before_mean_{name}_v"] == pytest.approx(level, abs=1e-5), name
        assert found[f"out_drift_{name}_mv"] == pytest.approx(0.0, abs=0.01), name
    assert found["out_pp_mv"] == pytest.approx(2e3 * max(alone, r2), abs=0.01)


@pytest.mark.parametrize("alone, r2, reading", [(0.0026, 0.001, 5.2), (0.001, 0.0026, 5.2),
                                                (0.0024, 0.0, 4.8)])
def test_ringing_bound_on_standin(tmp_path, alone, r2, reading):
    # 2.6 mV of swing in either state is just past the row's bound, 2.4 mV
    # just inside it
    found = ringing_on_standin(tmp_path / "run", alone, r2)
    assert found["out_pp_mv"] == pytest.approx(reading, abs=0.01)
    assert (found["out_pp_mv"] > ringing_row()["max"]) == (reading > 5)


def test_ringing_level_row_is_the_same_crossing():
    rows = tomllib.loads((ROOT / "signoff" / "defuzz.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "ringing_cold_level")
    assert row["figure"] == "ringing.level_error_mv" and row["max"] == 20
    assert row["corners"] == ringing_row()["corners"] and row["at"] == ringing_row()["at"]


@pytest.mark.parametrize("shifts, reading", [((0.0, 0.0), 15.0), ((0.0259, 0.0), 10.9),
                                             ((0.015, 0.0196), 21.01), ((0.015, -0.0186), 17.19),
                                             ((0.0649, 0.0), 49.9)])
def test_ringing_levels_on_standin(tmp_path, shifts, reading):
    # By hand: c9 alone at 0.95 of full scale puts F at y9 = 1.4 V, and the
    # stand-in at 1.385 V, 15 mV low. In case R2 F is (0.95 1.4 + 0.9) / 1.95
    # = 1.143590 V and the stand-in 1.145 V, 1.41 mV high. The shifts move
    # either state, so the larger of the two is read in both orders, and
    # 21.01 mV lies just past the bound.
    found = ringing_on_standin(tmp_path / "run", 0.0, 0.0, shifts=shifts)
    assert found["out_level_alone_mv"] == pytest.approx(-15.0 + 1e3 * shifts[0], abs=0.01)
    assert found["out_level_r2_mv"] == pytest.approx(1.41 + 1e3 * shifts[1], abs=0.01)
    assert found["level_error_mv"] == pytest.approx(reading, abs=0.01)
    assert (found["level_error_mv"] > 20) == (reading > 20)
    assert "out_pp_mv" in found


@pytest.mark.parametrize("shifts", [(0.0651, 0.0), (0.0, -0.0515)])
def test_ringing_state_off_its_centre_prints_no_figure(tmp_path, shifts):
    # 50.1 mV off the centre of gravity in either state is past the state
    # band, so the ringing row finds no figure and fails
    found = ringing_on_standin(tmp_path / "run", 0.0, 0.0, shifts=shifts)
    assert found["level_error_mv"] == pytest.approx(50.1, abs=0.01)
    assert "out_pp_mv" not in found
    with pytest.raises(spice.SpiceError):
        ringing_on_standin(tmp_path / "again", 0.0, 0.0, shifts=shifts, expect=["out_pp_mv"])


def test_ringing_creep_on_standin(tmp_path):
    # 1.5 mV a microsecond reads in full over each 1 us window, inside the
    # bound without any ringing, and the drifts show it
    found = ringing_on_standin(tmp_path / "run", 0.0, 0.0, creep=1500.0)
    for name, level, middle in (("alone", 1.385, 1.8e-6), ("r2", 1.145, 4.1e-6)):
        assert found[f"out_pp_{name}_mv"] == pytest.approx(1.5, abs=0.01), name
        assert found[f"out_drift_{name}_mv"] == pytest.approx(1.5, abs=0.01), name
        assert found[f"out_mean_{name}_v"] == pytest.approx(level + 1500.0 * middle, abs=1e-5), name
    assert found["out_pp_mv"] == pytest.approx(1.5, abs=0.01)
    assert found["out_pp_mv"] < ringing_row()["max"]


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_ringing_on_missing_or_garbled_standin_fails(tmp_path, damage):
    standin = tmp_path / "defuzz.spice"
    if damage == "garbled":
        text = (CASES / "defuzz_ringing.spice").read_text()
        standin.write_text(text.replace("V = 1.39", "V = (1.39"))
    with pytest.raises(spice.SpiceError):
        ringing_on_standin(tmp_path / "run", 0.02, 0.01, standin=standin)


def test_ringing_deck_steps_c9_after_the_carry():
    context = block.bench_context(SIZED)
    deck = block.render_bench("ringing", context)
    full = context["full"]
    waves = ringing_waves(deck)
    times, levels = waves[9]
    # c9 reaches full scale when the carry is done, holds it, and steps to
    # 0.95 of it from 300 ns to 301 ns
    done = block.CARRY["start"] + block.CARRY["ramp"]
    assert times[2:5] == pytest.approx([done, 300e-9, 301e-9], rel=1e-9)
    assert levels[2:5] == pytest.approx([full, full, 0.95 * full], rel=1e-6)
    for i in range(1, 9):
        times, levels = waves[i]
        assert times[2] == pytest.approx(done) and levels[2] == 0.0, i
        if i != 5:
            assert len(times) == 3, i
    # the consequents ride VK from 0.9 V to those of the chip test
    for i in block.RULES:
        level = float(re.search(rf"^VY{i}\s+y{i}\s+ky{i}\s+(\S+)$", deck, re.M).group(1))
        slope = float(re.search(rf"^EY{i}\s+ky{i}\s+0\s+k 0 (\S+)$", deck, re.M).group(1))
        assert level + slope == pytest.approx(block.MIDDLE + model.CONSEQUENTS[i - 1]), i
    # two states of 2.3 us in a run at 0.2 ns at most, each read over its last 1 us
    assert re.search(r"^tran 0.2n 4600n 0 0.2n$", deck, re.M)
    assert re.search(r"^meas tran out_pp_alone pp v\(out\) from=1300n to=2300n$", deck, re.M)
    assert re.search(r"^meas tran out_pp_r2 pp v\(out\) from=3600n to=4600n$", deck, re.M)
    assert done < block.RINGING["before"] < block.RINGING["step"]


def test_ringing_deck_steps_c9_in_each_state():
    context = block.bench_context(SIZED)
    deck = block.render_bench("ringing", context)
    full, ringing = context["full"], block.RINGING
    waves = ringing_waves(deck)
    length, step, rise = ringing["length"], ringing["step"], block.EDGE_RISE

    # c5 and c9 ramp to full scale over 100 ns when the first state ends
    times, levels = waves[5]
    assert times[-2:] == pytest.approx([length, length + ringing["ramp"]], rel=1e-9)
    assert levels[-2:] == pytest.approx([0.0, full], rel=1e-6)
    times, levels = waves[9]
    assert times[5:7] == pytest.approx([length, length + ringing["ramp"]], rel=1e-9)
    assert levels[5:7] == pytest.approx([0.95 * full, full], rel=1e-6)
    assert times[-2:] == pytest.approx([length + step, length + step + rise], rel=1e-9)
    assert levels[-2:] == pytest.approx([full, 0.95 * full], rel=1e-6)

    # in each state c9 steps to 0.95 of full scale from 300 ns after its
    # start, and c5 is at full scale in the second state only
    for begin, c5 in ((0.0, 0.0), (length, full)):
        for at, c9 in ((begin + ringing["before"], full), (begin + step, full),
                       (begin + step + rise, 0.95 * full), (begin + length, 0.95 * full)):
            assert np.interp(at, *waves[9]) == pytest.approx(c9, rel=1e-6), at
            assert np.interp(at, *waves[5]) == pytest.approx(c5, abs=1e-12), at
            for i in (1, 2, 3, 4, 6, 7, 8):
                assert np.interp(at, *waves[i]) == 0.0, (i, at)

    # the before windows sit after each state's ramp, ahead of its step
    assert ringing["ramp"] < ringing["before"] < step < length - ringing["window"]
    assert re.search(r"^meas tran before_pp_alone pp v\(out\) from=200n to=300n$", deck, re.M)
    assert re.search(r"^meas tran before_pp_r2 pp v\(out\) from=2500n to=2600n$", deck, re.M)
    assert re.search(r"^if out_pp_alone > out_pp_r2$", deck, re.M)


# ----------------------------------------------------------------------------
# Netlist and nodesets
# ----------------------------------------------------------------------------

def test_block_netlist_pins_and_parts():
    text = block.render_netlist(SIZED)
    header = re.search(r"^\.subckt defuzz (.*)$", text, re.M).group(1).split()
    assert header == list(block.PINS)
    for cell in ("tap", "tapamp", "reference", "rule", "servobias", "readout", "defuzz"):
        assert re.search(rf"^\.subckt {cell} ", text, re.M), cell
    body = text.split(".subckt defuzz")[1]
    assert len(re.findall(r"^XR\d ", body, re.M)) == 9
    assert len(re.findall(r"^XT\d ", body, re.M)) == 9
    assert "sky130_fd_pr__cap_mim_m3_1" in body
    # no ideal element in the block
    for line in text.splitlines():
        assert not re.match(r"^[RCLEGFHBVI]\w*\s", line, re.I) or line.upper().startswith("X"), line


def raw_file(path, names, values):
    head = ["Title: test", "Plotname: Operating Point", "Flags: real",
            f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    head += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() +
                     struct.pack(f"{len(values)}d", *values))
    return path


def test_voltages_from_raw_keep_inner_nodes(tmp_path):
    path = raw_file(tmp_path / "a.raw", [("v(vdd)", "voltage"), ("v(xd.sp)", "voltage"),
                                         ("i(vdd)", "current"), ("v(xd.x#body)", "voltage")],
                    [1.8, 0.3, -1e-4, 0.0])
    assert block.voltages_from_raw(path) == {"v(xd.sp)": 0.3}


def test_nodesets_pick_each_corner_by_supply(tmp_path):
    by_corner = {"tt": {"v(xd.a)": 0.30}, "ss": {"v(xd.a)": 0.27}, "ff": {"v(xd.a)": 0.33}}
    lines = block.nodeset_lines(by_corner)
    assert lines == [".nodeset v(xd.a)={vdd<1.71 ? 0.2700 : (vdd>1.89 ? 0.3300 : 0.3000)}"]
    good = tmp_path / "good.inc"
    good.write_text("\n".join(lines) + "\n")
    assert block.read_nodesets(good) == lines
    # ngspice evaluates the same expression to each corner's value
    expression = lines[0].split("=", 1)[1]
    deck = "\n".join(["* pick", f"V1 a 0 {expression}", "R1 a 0 1k", ".control", "op",
                      "let value = v(a)", "echo \"pick = $&value\"", ".endc", ".end"])
    for corner in ("tt", "ss", "ff"):
        found = spice.run(deck, corner, tmp_path / corner)
        assert found["pick"] == pytest.approx(by_corner[corner]["v(xd.a)"])


def test_nodesets_of_a_missing_corner_or_other_nodes_refused():
    with pytest.raises(block.BlockError):
        block.nodeset_lines({"tt": {"v(xd.a)": 0.3}, "ss": {"v(xd.a)": 0.3}})
    with pytest.raises(block.BlockError):
        block.nodeset_lines({"tt": {"v(xd.a)": 0.3}, "ss": {"v(xd.a)": 0.3},
                             "ff": {"v(xd.b)": 0.3}})


def test_cold_nodesets_pick_each_crossing_by_supply(tmp_path):
    by_point = {"ss_cold": {"v(xd.a)": 0.27}, "ss_cold_1v98": {"v(xd.a)": 0.33}}
    lines = block.cold_nodeset_lines(by_point)
    assert lines == [".nodeset v(xd.a)={vdd<1.80 ? 0.2700 : 0.3300}"]
    good = tmp_path / "cold.inc"
    good.write_text("\n".join(lines) + "\n")
    assert block.read_nodesets(good) == lines
    expression = lines[0].split("=", 1)[1]
    deck = "\n".join(["* pick", f"V1 a 0 {expression}", "R1 a 0 1k", ".control", "op",
                      "let value = v(a)", "echo \"pick = $&value\"", ".endc", ".end"])
    for point, vdd in (("ss_cold", 1.62), ("ss_cold_1v98", 1.98)):
        found = spice.run(deck, "ss", tmp_path / point, temp=-40, vdd=vdd)
        assert found["pick"] == pytest.approx(by_point[point]["v(xd.a)"])


def test_cold_nodesets_of_a_missing_crossing_or_other_nodes_refused():
    with pytest.raises(block.BlockError):
        block.cold_nodeset_lines({"ss_cold": {"v(xd.a)": 0.3}})
    with pytest.raises(block.BlockError):
        block.cold_nodeset_lines({"ss_cold": {"v(xd.a)": 0.3},
                                  "ss_cold_1v98": {"v(xd.b)": 0.3}})


@pytest.mark.parametrize("value, good", [(-0.11, False), (-0.09, True), (1.71, True),
                                         (1.73, False), (141.6, False)])
def test_state_outside_the_supply_refused(value, good):
    # 0.1 V past either rail is a false state, such as the copy's inverting
    # stage at 142 V that gmin stepping found at ss, 1.62 V, -40 C
    found = {"v(xd.a)": 0.3, "v(xd.b)": value}
    if good:
        block.check_rails(found, 1.62, "test")
    else:
        with pytest.raises(block.BlockError, match="v\\(xd.b\\)"):
            block.check_rails(found, 1.62, "test")


@pytest.mark.parametrize("damage", ["truncated", "ascii", "no block node", "nan"])
def test_garbled_raw_refused(tmp_path, damage):
    names = [("v(xd.sp)", "voltage"), ("v(xd.sm)", "voltage")]
    values = [0.3, float("nan") if damage == "nan" else 0.31]
    if damage == "no block node":
        names = [("v(sp)", "voltage"), ("v(sm)", "voltage")]
    path = raw_file(tmp_path / "a.raw", names, values)
    if damage == "truncated":
        path.write_bytes(path.read_bytes()[:-8])
    if damage == "ascii":
        path.write_bytes(path.read_bytes().replace(b"Binary:", b"Values:"))
    with pytest.raises(block.BlockError):
        block.voltages_from_raw(path)


def test_nodesets_file_missing_or_garbled(tmp_path):
    with pytest.raises(block.BlockError):
        block.read_nodesets(tmp_path / "none.inc")
    bad = tmp_path / "bad.inc"
    bad.write_text(".nodeset v(xd.sp)=0.3\n.nodeset v(xd.sm)=abc\n")
    with pytest.raises(block.BlockError):
        block.read_nodesets(bad)
    good = tmp_path / "good.inc"
    good.write_text("* a comment\n.nodeset v(xd.sp)=0.3\n")
    assert block.read_nodesets(good) == [".nodeset v(xd.sp)=0.3"]


def test_unknown_bench_refused():
    with pytest.raises(block.BlockError):
        block.render_bench("nosuch", block.bench_context(SIZED))

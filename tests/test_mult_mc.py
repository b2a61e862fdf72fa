# ============================================================================
# test_mult_mc.py    MULT Monte Carlo figures and their hand model
# ============================================================================

import math

import numpy as np
import pytest

from conftest import CASES, SIZING
from daysizer import spice, study
from daysizer.study import mult_mc

def samples(injections, weights=(2.4, 2.6)):
    """Made-up samples, one a value of injection (nA), weights alternating (uS)."""
    found = []
    for index, value in enumerate(injections):
        sample = {f"dvt_{pair}_mv": float(index) for pair in mult_mc.PAIRS}
        sample.update(offset_out_mv=10.0 * index, spread_out_mv=-5.0 * index)
        weight = weights[index % len(weights)]
        for tap_name in mult_mc.TAPS:
            for state in mult_mc.STATES:
                sample[f"io_{state}_{tap_name}_na"] = value
                if state in mult_mc.WEIGHTED:
                    sample[f"io_{state}_{tap_name}_dy_na"] = value + weight * 1e3 * 0.05
        found.append(sample)
    return found


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def test_sigma_is_the_sample_deviation():
    assert mult_mc.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], ["1.0", "abc"]])
def test_sigma_refuses_what_it_cannot_read(values):
    with pytest.raises(study.StudyError):
        mult_mc.sigma(values)


def test_summary_of_made_up_samples():
    found = mult_mc.summary(samples([10.0, -10.0, 30.0, -30.0]))
    assert found["injection"][("cz", "mid")] == pytest.approx(np.std([10, -10, 30, -30], ddof=1))
    assert found["weight"][("ninth", "low")] == pytest.approx(2.5)
    assert found["weight_rel"][("fs", "high")] == pytest.approx(
        np.std([2.4, 2.6, 2.4, 2.6], ddof=1) / 2.5 * 100)
    assert found["offset"] == pytest.approx(np.std([0, 10, 20, 30], ddof=1))


@pytest.mark.parametrize("figures, worst", [
    ({"low": 1.0, "mid": 2.0, "high": 3.0}, "high"),
    ({"low": 3.0, "mid": 2.0, "high": 1.0}, "low"),
    ({"low": 2.0, "mid": 3.0, "high": 3.0}, "mid"),
])
def test_worst_tap_in_both_orders(figures, worst):
    keyed = {("cz", name): value for name, value in figures.items()}
    assert mult_mc.greatest_tap(keyed, "cz") == (worst, max(figures.values()))


def test_missing_figure_fails():
    made = samples([1.0, 2.0, 3.0])
    del made[1]["io_fs_high_dy_na"]
    with pytest.raises(mult_mc.MonteCarloError, match="io_fs_high_dy_na"):
        mult_mc.summary(made)


def test_negative_weight_fails():
    with pytest.raises(mult_mc.MonteCarloError, match="not positive"):
        mult_mc.summary(samples([1.0, 2.0, 3.0], weights=(-2.0, -2.2)))


def bench(echo):
    return f"* made-up bench\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"{echo}\"\n.endc\n.end\n"


@pytest.mark.parametrize("echo, message", [("io_cz_low_na = 1.0e", "unreadable"),
                                           ("io_cz_low_na = 1.0", "not printed")])
def test_bad_bench_output_fails(tmp_path, mult_netlist, echo, message):
    job = (bench(echo), bench("offset_out_mv = 1"), "tt", 1, tmp_path, mult_netlist)
    with pytest.raises(spice.SpiceError, match=message):
        mult_mc.one_sample(job)


def test_bench_prints_every_figure():
    decks = mult_mc.decks(SIZING)
    for name in mult_mc.cell_names():
        assert f'echo "{name} = ' in decks["cell"]
    for name in mult_mc.NETWORK_NAMES:
        assert f'echo "{name} = ' in decks["network"]
    assert decks["network"].count(" mult\n") == 1 + mult_mc.CELLS


# ----------------------------------------------------------------------------
# Comparison and limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("simulated, agrees", [(39.9, True), (40.1, False), (10.1, True),
                                               (9.9, False)])
def test_injection_row_against_its_prediction(simulated, agrees):
    entry = mult_mc.injection_row("ss", "cz, mid tap", 20.0, simulated, "made up")
    assert study.agrees(entry) is agrees


@pytest.mark.parametrize("corner, simulated, meets", [("ss", 19.0, True), ("ss", 19.1, False),
                                                      ("tt", 27.0, True), ("tt", 27.1, False)])
def test_injection_limit_just_past(corner, simulated, meets):
    entry = mult_mc.injection_row(corner, "cz, mid tap", simulated, simulated, "made up")
    assert study.meets(entry) is meets


# ----------------------------------------------------------------------------
# Hand model
# ----------------------------------------------------------------------------

def test_kit_constants_are_read():
    constants = mult_mc.kit_constants()
    assert constants == {"nfet": pytest.approx(3.356e-3), "pfet": pytest.approx(5.856e-3)}


@pytest.mark.parametrize("name", ["mult_mc_models_missing.spice", "mult_mc_models_garbled.spice",
                                  "no_such_file.spice"])
def test_kit_constants_refuse_a_bad_file(name):
    with pytest.raises(mult_mc.MonteCarloError):
        mult_mc.kit_constants(CASES / name)


def test_threshold_sigma_by_hand():
    # nfet W = 1.08 um, L = 1 um: 3.356 mV x 1.056 x 1.1919 x 1.0509 / sqrt(1.08)
    ml = {"type": "nfet", "w": 1.08, "l": 1.0, "nf": 2}
    mirror = {"type": "pfet", "w": 34.88, "l": 0.5, "nf": 8}
    constants = {"nfet": 3.356e-3, "pfet": 5.856e-3}
    assert mult_mc.vth_sigma(ml, constants) == pytest.approx(4.271e-3, rel=1e-3)
    assert mult_mc.vth_sigma(mirror, constants) == pytest.approx(1.402e-3, rel=1e-3)


def test_injection_terms_by_hand():
    state = {"gds_plus": 70e-6, "gds_minus": 80e-6, "ratio_plus": 0.5, "ratio_minus": 0.5,
             "common": 2e-6, "mirror_gm_id": 20.0, "mirror_gds": 0.1e-6,
             "gm_plus": 4e-6, "gm_minus": 1.5e-6}
    groups = {"ota_in": 2e-3, "ota_load": 2e-3, "mirror": 1e-3, "ml": 4e-3, "cascode": 1e-3}
    terms = mult_mc.injection_terms(state, groups)
    offset = math.sqrt(2e-3 ** 2 + 1e-3 ** 2)
    assert terms["loop"] == pytest.approx(math.sqrt(2) * offset * math.hypot(70e-6, 80e-6))
    assert terms["mirror"] == pytest.approx(2e-6 * 20 * math.sqrt(2) * 1e-3)
    assert terms["ml"] == pytest.approx(math.sqrt(2) * 4e-3 * math.hypot(4e-6, 1.5e-6))


def test_offset_at_out_matches_the_architecture():
    # 27 nA a cell against K VCFS = 29.5 uS is 2.75 mV at sum, 15 mV at 3 sigma at out
    offset, spread = mult_mc.network_figures(27.0, 29.5 / 9, 0.0)
    assert offset * mult_mc.ALPHA == pytest.approx(2.75, abs=0.01)
    assert 3 * offset == pytest.approx(15.0, abs=0.1)
    assert spread == pytest.approx(offset)
    _, spread = mult_mc.network_figures(0.0, 2.5, 10.0)
    assert spread == pytest.approx(0.1 * math.sqrt(0.66) / 9 * 1e3)


def test_one_sample_of_the_schematic(tmp_path, mult_netlist):
    decks = mult_mc.decks(SIZING)
    found = mult_mc.one_sample((decks["cell"], decks["network"], "tt", 1, tmp_path, mult_netlist))
    assert all(found[f"dvt_{pair}_mv"] != 0 for pair in mult_mc.PAIRS), "mismatch is off"
    full = found["io_fs_mid_dy_na"] - found["io_fs_mid_na"]
    ninth = found["io_ninth_mid_dy_na"] - found["io_ninth_mid_na"]
    assert full > 0
    assert 6 < full / ninth < 12

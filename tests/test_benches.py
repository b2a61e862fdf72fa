# ============================================================================
# test_benches.py    MULT bench measurements on a behavioural stand-in
# ============================================================================

import json

import numpy as np
import pytest

from conftest import CASES, SIZING, bench_deck
from daysizer import spice

VDD = spice.CORNERS["tt"]["vdd"]
OPERATING = json.loads(SIZING.read_text())["operating"]
VCFS = OPERATING["vcfs"]
NEUTRAL = dict(gain=200e-6, slope=0.0, pivot=1.2, bend=0.0, bias=0.0, tilt=0.0,
               base=1e-6, rise=0.0, skew=0.0)


def tap(level):
    return OPERATING["alpha"] * level + OPERATING["tap_offset"] * VDD


def run(tmp_path, bench, expect, **values):
    standin = tmp_path / "standin.spice"
    standin.write_text((CASES / "mult_standin.spice").read_text().format(**{**NEUTRAL, **values}))
    return spice.run(bench_deck(bench), "tt", tmp_path / "run", includes=[standin], expect=expect)


@pytest.mark.parametrize("bend", [0.0, 0.8, -0.8])
def test_weights_against_activation(tmp_path, bend):
    found = run(tmp_path, "mult_lin", ["k_eff_uav2", "weight_010"], bend=bend)
    assert found["k_eff_uav2"] == pytest.approx(200 * (1 + bend * VCFS), rel=1e-3)
    for name, fraction in (("weight_050", 0.5), ("weight_025", 0.25), ("weight_010", 0.1)):
        expected = (1 + bend * fraction * VCFS) / (1 + bend * VCFS)
        assert found[name] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("slope", [0.3, -0.3])
def test_flatness_picks_the_largest_deviation(tmp_path, slope):
    found = run(tmp_path, "mult_flat", ["flat_fs_pct", "flat_half_pct"], slope=slope, pivot=1.0)
    weights = 1 + slope * (tap(np.linspace(0.4, 1.4, 11)) - 1.0)
    expected = np.max(np.abs(weights / weights.mean() - 1)) * 100
    assert found["flat_fs_pct"] == pytest.approx(expected, rel=1e-3)
    assert found["flat_half_pct"] == pytest.approx(expected, rel=1e-3)
    low, high = (found["weight_fs_lo_us"], found["weight_fs_hi_us"])
    assert (high > low) == (slope > 0)
    assert low == pytest.approx(200 * VCFS * weights[0], rel=1e-3)


@pytest.mark.parametrize("bias, tilt", [(1e-9, 4e-9), (9e-9, -4e-9)])
def test_balance_picks_the_largest_current(tmp_path, bias, tilt):
    found = run(tmp_path, "mult_dc", ["balance_cz_na", "balance_fs_na"], bias=bias, tilt=tilt)
    ends = [abs(bias + tilt * tap(level)) * 1e9 for level in (0.4, 1.4)]
    assert found["balance_cz_na"] == pytest.approx(max(ends), rel=1e-3)
    assert found["balance_fs_na"] == pytest.approx(max(ends), rel=1e-3)
    middle = abs(bias + tilt * tap(0.9)) * 1e9
    assert found["balance_cz_mid_na"] == pytest.approx(middle, rel=1e-3)


@pytest.mark.parametrize("rise", [2e-6, -2e-6])
def test_idle_picks_the_largest_current(tmp_path, rise):
    found = run(tmp_path, "mult_idle", ["idle_ua"], base=4e-6, rise=rise)
    each = [(4e-6 + rise * tap(level)) * 1e6 for level in (0.4, 0.7, 0.9, 1.1)]
    assert found["idle_y04_ua"] == pytest.approx(each[0], rel=1e-4)
    assert found["idle_y11_ua"] == pytest.approx(each[3], rel=1e-4)
    assert found["idle_ua"] == pytest.approx(max(each), rel=1e-4)


@pytest.mark.parametrize("skew, worst", [(0.02, "margin_ml2_fs_mv"), (-0.02, "margin_ml1_fs_mv")])
def test_margin_picks_the_smallest(tmp_path, skew, worst):
    found = run(tmp_path, "mult_op", ["margin_min_mv", "vt_ml_fs_mv"], skew=skew)
    vt = found["vt_ml_fs_mv"] / 1e3
    drain = VCFS + 0.01 + max(skew, 0)
    assert found[worst] == pytest.approx((tap(0.4) - vt - drain) * 1e3, abs=0.01)
    assert found["margin_min_mv"] == pytest.approx(found[worst], abs=1e-6)
    assert found["vxp_fs_mv"] == pytest.approx((VCFS + 0.01) * 1e3, abs=0.01)
    assert found["cell_fs_ua"] == pytest.approx(1.0, rel=1e-4)

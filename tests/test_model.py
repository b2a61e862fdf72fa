# ============================================================================
# test_model.py    reference model against hand values
# ============================================================================

import importlib.util
import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from daysizer import model

FAULTS = ROOT / "tests" / "faults"

# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

# Interior point (x1, x2) = (-0.1, 0.2), worked from eq. 9 with
# sqrt(2 Iss/Kp) = h = 0.25 V (so 4 Iss/Kp = 2 h^2 = 0.125 V^2) and eq. 7
# with gamma = 4 on a support of 0.5 V.
#
# eq. 9 as a membership, d = x - Vw:  mu = 1/2 - d sqrt(0.125 - d^2) / 0.25
#   NB(-0.1): d = -0.1 + 0.25 = 0.15, sqrt(0.1025) = 0.3201562119
#             mu = 0.5 - 0.15 * 0.3201562119 / 0.25 = 0.1158125458
#   PB(0.2) = NB(-0.2): d = 0.05, sqrt(0.1225) = 0.35
#             mu = 0.5 - 0.05 * 0.35 / 0.25 = 0.36
#   NB(0.2) = 0 and PB(-0.1) = 0, both past the edge (|d| = 0.45 and 0.35)
# eq. 7:  ZE(-0.1) = (1 - 0.1/0.5)^4 = 0.8^4 = 0.4096
#         ZE(0.2)  = (1 - 0.2/0.5)^4 = 0.6^4 = 0.1296
#
# x1 sets (NB, ZE, PB) = (0.1158125458, 0.4096, 0)
# x2 sets (NB, ZE, PB) = (0,            0.1296, 0.36)
# min inference, rule 3a + b + 1:
#   c2 = min(0.1158, 0.1296) = 0.1158125458   y2 = -0.2
#   c3 = min(0.1158, 0.36)   = 0.1158125458   y3 =  0
#   c5 = min(0.4096, 0.1296) = 0.1296         y5 =  0
#   c6 = min(0.4096, 0.36)   = 0.36           y6 =  0.2
#   every other rule takes a zero membership
# eq. 2:
#   sum c y = -0.2 * 0.1158125458 + 0.2 * 0.36   = 0.0488374908
#   sum c   = 2 * 0.1158125458 + 0.1296 + 0.36   = 0.7212250916
#   F       = 0.0488374908 / 0.7212250916        = 0.0677146309 V
INTERIOR_ACTIVATIONS = (0.0, 0.1158125458, 0.1158125458, 0.0, 0.1296, 0.36, 0.0, 0.0, 0.0)

HAND_SURFACE = (
    (0.5, 0.5, 0.5),
    (-0.5, -0.5, -0.5),
    (0.5, 0.0, 0.2),
    (-0.1, 0.2, 0.0677146309),
)


def hand_value_misses(reference):
    misses = []
    for x1, x2, expected in HAND_SURFACE:
        got = reference.surface_at(x1, x2)
        if not math.isclose(got, expected, abs_tol=1e-9):
            misses.append(f"F({x1}, {x2}) = {got:.10f}, hand value {expected}")
    got = reference.activations(-0.1, 0.2)
    if not np.allclose(got, INTERIOR_ACTIVATIONS, atol=1e-9):
        misses.append(f"activations at (-0.1, 0.2) = {np.round(got, 10)}")
    return misses


def test_hand_values():
    assert hand_value_misses(model) == []


def load_copy(tmp_path, patch=None):
    package = tmp_path / "daysizer"
    package.mkdir()
    shutil.copy(ROOT / "daysizer" / "model.py", package / "model.py")
    if patch is not None:
        applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    spec = importlib.util.spec_from_file_location("model_copy", package / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_unpatched_copy_meets_hand_values(tmp_path):
    assert hand_value_misses(load_copy(tmp_path)) == []


def test_swapped_nb_pb_fails_hand_values(tmp_path):
    faulted = load_copy(tmp_path, FAULTS / "model_nb_pb_swapped.patch")
    misses = hand_value_misses(faulted)
    assert any(miss.startswith("F(0.5, 0.5) = -0.5") for miss in misses), misses
    assert any(miss.startswith("F(-0.1, 0.2)") for miss in misses), misses


# ----------------------------------------------------------------------------
# Eq. 9 at the window edge
# ----------------------------------------------------------------------------

ISS = 2e-6
KP = model.pair_kp(ISS, 0.25)


def test_pair_half_width():
    assert math.isclose(math.sqrt(2 * ISS / KP), 0.25)


@pytest.mark.parametrize("d, expected", [(-0.25, 2 * ISS), (0.25, 0.0), (0.0, ISS)])
def test_pair_at_edge_and_centre(d, expected):
    assert float(model.pair_current(0.1 + d, 0.1, ISS, KP)) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("d, expected", [
    (-0.25 - 1e-6, 2 * ISS), (0.25 + 1e-6, 0.0), (-3.0, 2 * ISS), (3.0, 0.0),
])
def test_pair_bounded_past_edge(d, expected):
    current = float(model.pair_current(0.1 + d, 0.1, ISS, KP))
    assert math.isfinite(current)
    assert current == expected


def test_pair_hand_value_inside():
    # d = 0.05 V: Iss - Kp/2 * 0.05 * sqrt(4 Iss/Kp - 0.0025) = Iss (1 - 0.28)
    assert float(model.pair_current(0.15, 0.1, ISS, KP)) == pytest.approx(0.72 * ISS, rel=1e-12)


def test_pair_is_monotonic_and_odd_about_half():
    x = np.linspace(-0.6, 0.6, 241)
    current = model.pair_current(x, 0.0, ISS, KP)
    assert np.all(np.diff(current) <= 0)
    assert np.allclose(current + current[::-1], 2 * ISS)


@pytest.mark.parametrize("iss, kp", [(0.0, KP), (ISS, -KP)])
def test_pair_rejects_bad_bias(iss, kp):
    with pytest.raises(model.ModelError):
        model.pair_current(0.0, 0.0, iss, kp)


# ----------------------------------------------------------------------------
# Eq. 7 and the rescaled triangle
# ----------------------------------------------------------------------------

def test_peaky_triangle_hand_values():
    assert model.peaky_triangle(0.0) == 1.0
    assert model.peaky_triangle(0.25) == pytest.approx(0.5**4)
    assert model.peaky_triangle(-0.1) == pytest.approx(0.4096)


@pytest.mark.parametrize("x, expected", [
    (0.1 - 0.3, (1 - 0.3 / 0.5) ** 4),
    (0.1 + 0.3, (1 - 0.3 / 0.5) ** 4),
    (0.1 - 0.5, 0.0),
    (0.1 + 0.5, 0.0),
    (0.1 - 0.7, 0.0),
    (0.1 + 0.7, 0.0),
])
def test_peaky_triangle_off_centre_both_sides(x, expected):
    assert float(model.peaky_triangle(x, x0=0.1)) == pytest.approx(expected, abs=1e-15)


def test_peaky_triangle_needs_gamma_above_one():
    with pytest.raises(model.ModelError):
        model.peaky_triangle(0.0, gamma=1.0)


def test_rescaled_triangle_hand_value():
    # alpha(0.1) = 1 - 0.65 exp(-0.04) = 0.3754868648, x / alpha = 0.2663209
    # triangle = 1 - 0.2663209 / 0.5 = 0.4673582
    assert float(model.scale_factor(0.1)) == pytest.approx(0.3754868648, rel=1e-9)
    assert float(model.rescaled_triangle(0.1)) == pytest.approx(0.4673582, abs=1e-6)
    assert float(model.rescaled_triangle(-0.1)) == pytest.approx(0.4673582, abs=1e-6)
    assert float(model.rescaled_triangle(0.4)) == 0.0


# ----------------------------------------------------------------------------
# Sets of one input
# ----------------------------------------------------------------------------

def test_sets_at_axis_ends():
    assert np.array_equal(model.memberships(-0.5), [1.0, 0.0, 0.0])
    assert np.array_equal(model.memberships(0.5), [0.0, 0.0, 1.0])


def test_conventional_zero_hand_value():
    # two pairs at -0.15 V and +0.15 V, d = +-0.15 V from each:
    # 2 * 0.15 * sqrt(0.125 - 0.0225) / 0.25 = 0.3841874542 * 2
    assert float(model.conventional_zero(0.0)) == pytest.approx(0.7683749085, abs=1e-9)
    assert float(model.conventional_zero(0.4)) == 0.0
    assert float(model.conventional_zero(-0.4)) == 0.0


def test_unknown_mode_fails():
    with pytest.raises(model.ModelError, match="unknown mode"):
        model.memberships(0.0, "gaussian")


# ----------------------------------------------------------------------------
# Min inference, eqs. 2, 11 and 12
# ----------------------------------------------------------------------------

def test_min_inference_both_orders():
    low = [0.3, 0.0, 0.0]
    high = [0.7, 0.0, 0.0]
    assert model.rule_activations(low, high)[0] == 0.3
    assert model.rule_activations(high, low)[0] == 0.3


def test_rule_order_is_three_a_plus_b():
    first = [1.0, 0.0, 0.0]      # x1 NB
    second = [0.0, 0.0, 1.0]     # x2 PB
    c = model.rule_activations(first, second)
    assert list(np.flatnonzero(c)) == [2]        # rule 3
    c = model.rule_activations(second, first)
    assert list(np.flatnonzero(c)) == [6]        # rule 7


def test_rule_activations_need_three_sets():
    with pytest.raises(model.ModelError):
        model.rule_activations([1.0, 0.0], [1.0, 0.0, 0.0])


def two_rules(k9=1.0):
    c = np.zeros(9)
    c[4] = c[8] = 1.0
    y = np.zeros(9)
    y[8] = 0.5
    k = np.ones(9)
    k[8] = k9
    return k, c, y


def test_two_equal_rules():
    k, c, y = two_rules()
    assert model.floating_node(k, c, y) == pytest.approx(0.25, abs=1e-12)


def test_two_rules_with_rule_nine_doubled():
    k, c, y = two_rules(k9=2.0)
    assert model.floating_node(k, c, y) == pytest.approx(1 / 3, abs=1e-12)


def test_node_currents_sum_to_zero():
    k, c, y = two_rules(k9=2.0)
    node = model.floating_node(k, c, y)
    currents = model.multiplier_current(k, c, 0.0, y, node)
    assert currents[8] == pytest.approx(2 * (0.5 - 1 / 3))
    assert currents.sum() == pytest.approx(0.0, abs=1e-12)


def test_equal_k_node_is_eq_two():
    c = model.activations(-0.1, 0.2)
    assert model.floating_node(3e-4, c) == pytest.approx(model.centre_of_gravity(c), abs=1e-12)


def test_multiplier_sign():
    assert model.multiplier_current(2.0, 0.3, 0.1, 1.0, 0.4) == pytest.approx(2.0 * 0.2 * 0.6)
    assert model.multiplier_current(2.0, 0.3, 0.1, 0.4, 1.0) == pytest.approx(-2.0 * 0.2 * 0.6)


def test_zero_activation_sum_fails():
    with pytest.raises(model.ModelError, match="undefined"):
        model.centre_of_gravity(np.zeros(9))
    with pytest.raises(model.ModelError, match="floats"):
        model.floating_node(1.0, np.zeros(9))


def test_surface_grid():
    points = model.surface()
    assert len(points) == 121
    assert (points[0][0], points[0][1]) == (-0.5, -0.5)
    assert (points[-1][0], points[-1][1]) == (0.5, 0.5)

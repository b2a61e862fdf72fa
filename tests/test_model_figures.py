# ============================================================================
# test_model_figures.py    figures of the model note against hand values
# ============================================================================

import numpy as np
import pytest

from daysizer import model, model_figures


@pytest.fixture(scope="module")
def lines():
    return model_figures.figures()[0]


def line_starting(lines, head):
    found = [line for line in lines if line.startswith(head)]
    assert len(found) == 1, lines
    return found[0]


@pytest.mark.parametrize("values, least, greatest", [
    ([[0.2, 0.9], [0.5, 0.7]], (0.2, -0.5, -0.5), (0.9, -0.5, -0.4)),
    ([[0.9, 0.2], [0.7, 0.5]], (0.2, -0.5, -0.4), (0.9, -0.5, -0.5)),
    ([[0.5, 0.7], [0.2, 0.9]], (0.2, -0.4, -0.5), (0.9, -0.4, -0.4)),
])
def test_extreme_both_orders(values, least, greatest):
    values = np.array(values)
    assert model_figures.extreme(values, np.argmin) == pytest.approx(least)
    assert model_figures.extreme(values, np.argmax) == pytest.approx(greatest)


def test_ze_error_at_a_tenth(lines):
    # eq. 7: 0.8^4 = 0.4096; rescaled: 1 - 2 * 0.1 / 0.3754868648 = 0.4673582
    grid = line_starting(lines, "  at the 0.1 V grid").split(":")[1].split()
    assert float(grid[model.AXIS.index(0.1)]) == pytest.approx(0.4096 - 0.4673582, abs=1e-4)
    assert float(grid[model.AXIS.index(-0.1)]) == pytest.approx(0.4096 - 0.4673582, abs=1e-4)


def test_least_activation_sum(lines):
    # x1 = -0.5 leaves NB alone at 1, so c1 = NB(-0.2) = 0.36, c2 = ZE(-0.2) = 0.1296
    line = line_starting(lines, "variable     activation sum")
    assert "least 0.4896 at (-0.5, -0.2)" in line


def test_rescaled_surface_difference(lines):
    # (-0.2, -0.3), from the sets x1: NB 0.36, ZE 0.1296 (eq. 7) or 0.103352
    # (rescaled, alpha = 0.446106); x2: NB 0.64, ZE 0.0256 (eq. 7) or 0
    # eq. 7:    (-0.5 * 0.36 - 0.2 * 0.0256 - 0.2 * 0.1296) / 0.5408 = -0.390237
    # rescaled: (-0.5 * 0.36 - 0.2 * 0.103352) / 0.463352          = -0.433084
    line = line_starting(lines, "F(rescaled) - F(variable)")
    assert "-42.8 mV at (-0.2, -0.3)" in line

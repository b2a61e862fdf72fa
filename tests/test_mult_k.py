# ============================================================================
# test_mult_k.py    MULT effective K against the hand calculation
# ============================================================================

import json

import pytest

from conftest import SIZING, bench_deck
from daysizer import spice

# hand calculation of the MULT design note, section 4: K = K0 / (1 + theta u)^2
# with K0 = 261 uA/V^2 a square and theta = 0.26 /V at tt, 27 C, and
# u = 0.575 V at the middle of the window
K0_SQUARE = 261.0
THETA = 0.26
OVERDRIVE = 0.575

ML = json.loads(SIZING.read_text())["devices"]["ml"]
SQUARES = ML["w"] / ML["l"]
K_HAND = K0_SQUARE * SQUARES / (1 + THETA * OVERDRIVE) ** 2


def test_hand_value():
    assert K0_SQUARE / (1 + THETA * OVERDRIVE) ** 2 == pytest.approx(197.5, abs=0.5)


def test_bare_device_gives_the_hand_constants(tmp_path):
    found = spice.run(bench_deck("ml_triode"), "tt", tmp_path,
                      expect=["k0_uav2", "theta_per_v", "overdrive_mid_mv"])
    assert found["k0_uav2"] / SQUARES == pytest.approx(K0_SQUARE, rel=0.03)
    assert found["theta_per_v"] == pytest.approx(THETA, abs=0.02)
    assert found["overdrive_mid_mv"] == pytest.approx(OVERDRIVE * 1e3, abs=10)


def test_effective_k_of_the_schematic(tmp_path, mult_netlist):
    found = spice.run(bench_deck("mult_lin"), "tt", tmp_path, includes=[mult_netlist],
                      expect=["k_eff_uav2", "io_fs_ua"])
    assert found["io_fs_ua"] > 0, "the cell must source current into sum when Vy+ > Vy-"
    assert found["k_eff_uav2"] == pytest.approx(K_HAND, rel=0.15)

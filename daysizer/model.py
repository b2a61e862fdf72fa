# ============================================================================
# model.py    reference model of the fuzzy controller core
# ============================================================================

import numpy as np

# ----------------------------------------------------------------------------
# Membership sets and rule table, external scale (V)
# ----------------------------------------------------------------------------

PAIR_CENTRE      = 0.25    # Vw of PB, and -Vw of NB
PAIR_HALF_WIDTH  = 0.25    # sqrt(2 Iss / Kp)
ZE_CENTRE        = 0.0
ZE_SUPPORT       = 0.5     # x2 - x0 of eq. 7
GAMMA            = 4.0
SCALE_LAMBDA     = 0.65    # alpha(x) = 1 - lambda exp(-k x^2)
SCALE_K          = 4.0     # 1/V^2
CONVENTIONAL_GAP = 0.3     # |Vw+ - Vw-| of the conventional ZE

SETS        = ("NB", "ZE", "PB")
CONSEQUENTS = (-0.5, -0.2, 0.0, -0.2, 0.0, 0.2, 0.0, 0.2, 0.5)
AXIS        = tuple(step / 10 for step in range(-5, 6))

# unit tail current of the model's pairs; memberships are ratios to 2 Iss
UNIT_ISS = 1.0


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Eq. 9: membership pair
# ----------------------------------------------------------------------------

def pair_current(vi, vw, iss, kp):
    """Output current of the membership pair, 2 Iss well below Vw, 0 well above."""
    if iss <= 0 or kp <= 0:
        raise ModelError(f"pair needs positive Iss and Kp, got {iss} and {kp}")
    d = np.asarray(vi, dtype=float) - vw
    edge = np.sqrt(2 * iss / kp)
    root = np.sqrt(np.maximum(4 * iss / kp - d**2, 0.0))
    current = iss - 0.5 * kp * d * root

    # past the edge one side of the pair carries the whole tail
    return np.where(d >= edge, 0.0, np.where(d <= -edge, 2 * iss, current))


def pair_kp(iss, half_width):
    return 2 * iss / half_width**2


def pair_membership(x, vw, half_width=PAIR_HALF_WIDTH):
    iss = UNIT_ISS
    return pair_current(x, vw, iss, pair_kp(iss, half_width)) / (2 * iss)


# ----------------------------------------------------------------------------
# Eq. 7: peaky triangle, and the rescaled triangle it stands for
# ----------------------------------------------------------------------------

def peaky_triangle(x, x0=ZE_CENTRE, support=ZE_SUPPORT, gamma=GAMMA):
    if gamma <= 1:
        raise ModelError(f"eq. 7 needs gamma > 1, got {gamma}")
    base = 1 - np.abs(np.asarray(x, dtype=float) - x0) / support
    return np.maximum(base, 0.0) ** gamma


def triangle(x, x0=ZE_CENTRE, support=ZE_SUPPORT):
    return np.maximum(1 - np.abs(np.asarray(x, dtype=float) - x0) / support, 0.0)


def scale_factor(x, lam=SCALE_LAMBDA, k=SCALE_K):
    """Input universe scaling factor alpha(x) of eq. 4."""
    return 1 - lam * np.exp(-k * np.asarray(x, dtype=float) ** 2)


def rescaled_triangle(x):
    x = np.asarray(x, dtype=float)
    return triangle(x / scale_factor(x))


# ----------------------------------------------------------------------------
# Sets of one input
# ----------------------------------------------------------------------------

def negative_big(x):
    return pair_membership(x, -PAIR_CENTRE)


def positive_big(x):
    return 1 - pair_membership(x, PAIR_CENTRE)


def conventional_zero(x):
    """Two pairs at +-CONVENTIONAL_GAP/2; the peak is below 1, as on the chip."""
    half = CONVENTIONAL_GAP / 2
    return pair_membership(x, half) - pair_membership(x, -half)


# variable universe on the chip, conventional mode, and the exact rescaling
# that eq. 7 stands in for
ZERO_SETS = {
    "variable":     peaky_triangle,
    "conventional": conventional_zero,
    "rescaled":     rescaled_triangle,
}


def memberships(x, mode="variable"):
    """NB, ZE and PB of one input, in that order."""
    if mode not in ZERO_SETS:
        raise ModelError(f"unknown mode {mode!r}, expected one of {tuple(ZERO_SETS)}")
    return np.array([negative_big(x), ZERO_SETS[mode](x), positive_big(x)], dtype=float)


# ----------------------------------------------------------------------------
# Inference and defuzzification
# ----------------------------------------------------------------------------

def rule_activations(first, second):
    """Min inference; rule i = 3a + b + 1 takes set a of x1 and set b of x2."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != (3,) or second.shape != (3,):
        raise ModelError("each input needs exactly three memberships")
    return np.minimum.outer(first, second).ravel()


def activations(x1, x2, mode="variable"):
    return rule_activations(memberships(x1, mode), memberships(x2, mode))


def centre_of_gravity(c, y=CONSEQUENTS):
    """Eq. 2."""
    c = np.asarray(c, dtype=float)
    y = np.asarray(y, dtype=float)
    total = c.sum()
    if not total > 0:
        raise ModelError(f"activation sum is {total}, the mean is undefined")
    return float(c @ y / total)


def multiplier_current(k, vc_pos, vc_neg, vy_pos, vy_neg):
    """Eq. 11."""
    return k * (vc_pos - vc_neg) * (vy_pos - vy_neg)


def floating_node(k, c, y=CONSEQUENTS):
    """Eq. 12: the node voltage at which the multiplier currents sum to zero.

    Every cell takes its consequent on Vy+ and the node on Vy-, so the sum is
    linear in the node voltage and its root is the K-weighted mean.
    """
    c = np.asarray(c, dtype=float)
    weights = np.broadcast_to(np.asarray(k, dtype=float), c.shape) * c
    total = weights.sum()
    if not total > 0:
        raise ModelError(f"summed conductance K c is {total}, the node floats")
    return float(weights @ np.asarray(y, dtype=float) / total)


def surface_at(x1, x2, mode="variable"):
    return centre_of_gravity(activations(x1, x2, mode))


def surface(mode="variable"):
    """(x1, x2, activations, F) at every grid point, x1 outer."""
    points = []
    for x1 in AXIS:
        for x2 in AXIS:
            c = activations(x1, x2, mode)
            points.append((x1, x2, c, centre_of_gravity(c)))
    return points

# ============================================================================
# pair.py    membership pair sized for the slope of eq. 9
# ============================================================================

import math

from daysizer.sizer.common import (CI_CORNERS, MID, POINTS, Predictions, bias, settle,
                                    size_group, tap)

def pair_levels(targets, vdd):
    window, pair = targets["window"], targets["pair"]
    half = window["alpha"] * pair["half_width"]
    return {"vw": tap(window, MID + pair["centre"], vdd), "half": half,
            "gm_id": 2 * math.sqrt(2) / half}


def pair_point(tables, point, devices, targets):
    """Pair at balance: in = vw, each side carries Iss."""
    vdd = POINTS[point][1]
    iss = targets["pair"]["iss"]
    levels = pair_levels(targets, vdd)
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)

    load = bias(pfet, devices["load"], iss)
    drain = vdd - load["vgs"]

    def step(source):
        side = bias(nfet, devices["input"], iss, drain - source, source)
        return levels["vw"] - side["vgs"], side

    source, side = settle(step, levels["vw"] - 0.6, f"pair source at {point}")
    tail = bias(nfet, devices["tail"], 2 * iss, source)
    output = bias(pfet, devices["load"], iss, vdd - targets["pair"]["out"])
    return {"input": side, "tail": tail, "load": load, "output": output, "source": source,
            "slope": side["gm"] / 2, **levels}


def size_pair(targets, tables):
    pair = targets["pair"]
    groups = pair["devices"]
    point = pair["corner"]
    vdd = POINTS[point][1]
    iss = pair["iss"]
    levels = pair_levels(targets, vdd)
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)

    # eq. 9 has a slope of sqrt(2) Iss / half-width at its centre, which one
    # side of the pair gives at gm/ID = 2 sqrt(2) / half-width
    load = size_group("load", groups["load"], pfet, iss)
    drain = vdd - bias(pfet, load, iss)["vgs"]
    group = dict(groups["input"], gm_id=levels["gm_id"])

    def step(source):
        entry = size_group("input", group, nfet, iss, drain - source, source)
        return levels["vw"] - bias(nfet, entry, iss, drain - source, source)["vgs"], entry

    source, entry = settle(step, levels["vw"] - 0.6, "pair input")
    tail = size_group("tail", groups["tail"], nfet, 2 * iss, source)
    devices = {"input": entry, "tail": tail, "load": load}

    predictions = Predictions("pair")
    for corner in CI_CORNERS:
        found = pair_point(tables, corner, devices, targets)
        for name, key in (("MI", "input"), ("MW", "input"), ("MT", "tail"), ("ML1", "load"),
                          ("ML2", "load"), ("MO", "output")):
            predictions.device(corner, "balance", name, found[key])
        predictions.add(corner, "balance", "k", "slope", found["slope"])
        predictions.add(corner, "balance", "current", "out", iss)
    operating = {"iss": iss, "centre_level": MID + pair["centre"], "half_width": levels["half"],
                 "kp": 2 * iss / levels["half"] ** 2, "out": pair["out"],
                 "alpha": targets["window"]["alpha"], "offset": targets["window"]["offset"]}
    return devices, operating, predictions

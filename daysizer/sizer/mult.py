# ============================================================================
# mult.py    MULT, the linear-region quad and its loops
# ============================================================================

import math

from daysizer.sizer.common import (CI_CORNERS, MID, POINTS, Predictions, SizerError, bias,
                                    check_finger, device_entry, finger, greatest, least, settle,
                                    size_group, tap)

from daysizer import gmid

def ml_conductance(table, device, level_v, vx0, vcfs):
    """Full-scale weight g = gm(Vx+) - gm(Vx-) of one side of the linear-region quad."""
    args = (device["l"], finger(device))
    high = table.lookup("gm_w", *args, level_v, vx0 + vcfs)
    low = table.lookup("gm_w", *args, level_v, vx0)
    return (high - low) * device["w"]


def ml_triode_fit(table, device, low, high, drain=0.01):
    """K0 and theta as the ml_triode bench fits them, from the tables."""
    args = (device["l"], finger(device))

    def conductance(level):
        return table.lookup("id_w", *args, level, drain) * device["w"] / drain

    def weight(level):
        return table.lookup("gm_w", *args, level, drain) * device["w"] / drain

    k_low, k_high = weight(low), weight(high)
    vt = low - conductance(low) / k_low
    ratio = math.sqrt(k_low / k_high)
    theta = (ratio - 1) / ((high - vt) - ratio * (low - vt))
    return {"k0": k_low * (1 + theta * (low - vt)) ** 2, "theta": theta, "vt": vt}


def mult_point(tables, point, devices, operating, y_level, sum_level, active):
    """Operating point of the bench state: y and sum at external levels, c at cz or full scale."""
    vdd = POINTS[point][1]
    window = {"alpha": operating["alpha"], "offset": operating["tap_offset"]}
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    vx0, vcfs = operating["vx0"], operating["vcfs"]
    vy, vsum = tap(window, y_level, vdd), tap(window, sum_level, vdd)
    ml = devices["ml"]
    args = (ml["l"], finger(ml))
    x_plus = vx0 + (vcfs if active else 0.0)

    def branch(gate, drain):
        return nfet.lookup("id_w", *args, gate, drain) * ml["w"]

    found = {}
    for name, gate, drain in (("ML1", vy, x_plus), ("ML2", vsum, x_plus),
                              ("ML3", vsum, vx0), ("ML4", vy, vx0)):
        current = branch(gate, drain)
        found[name] = {"type": ml["type"], "vgs": gate, "vds": drain, "vsb": 0.0, "id": current,
                       "gm": nfet.lookup("gm_w", *args, gate, drain) * ml["w"]}
    side_a = found["ML1"]["id"] + found["ML3"]["id"]
    side_sum = found["ML2"]["id"] + found["ML4"]["id"]

    # output cascode bias leg, then the mirror and cascode of the a side
    leg = devices["cascode_leg"]
    vcp = vdd - bias(pfet, leg, operating["cascode_bias_a"])["vgs"]
    mirror = bias(pfet, devices["mirror"], side_a)
    node_a = vdd - mirror["vgs"]

    def step(node_d1):
        cascode = bias(pfet, devices["cascode"], side_a, node_d1 - node_a, vdd - node_d1)
        return vcp + cascode["vgs"], cascode

    node_d1, cascode = settle(step, node_a + 0.2, f"output cascode at {point}")
    found["MP1"] = mirror
    found["MC1"] = cascode

    # near the top of the window sum comes within a VSD of d1 and the output
    # cascode leaves saturation; its headroom is then negative and reported
    headroom = node_d1 - vsum
    if headroom >= gmid.VDS[0]:
        found["MP2"] = bias(pfet, devices["mirror"], side_sum, vdd - node_d1)
        found["MC2"] = bias(pfet, devices["cascode"], side_sum, headroom, vdd - node_d1)

    # cascodes
    gates = {}
    for name, drain_node, source, current in (("MS1", node_a, x_plus, found["ML1"]["id"]),
                                              ("MS2", vsum, x_plus, found["ML2"]["id"]),
                                              ("MS3", node_a, vx0, found["ML3"]["id"]),
                                              ("MS4", vsum, vx0, found["ML4"]["id"])):
        entry = bias(nfet, devices["ms"], current, drain_node - source, source)
        found[name] = entry
        gates[name] = source + entry["vgs"]

    # drain loops: the tail splits in three equal parts at balance
    tail = operating["ota_tail_a"]
    third = tail / 3
    load = bias(nfet, devices["ota_load"], third)
    for side, reference, tail_name, ref_name, inputs, diode, outputs in (
            ("p", x_plus, "MTP", "MRP", ("MA1", "MA2"), "MDP", ("MO1", "MO2")),
            ("n", vx0, "MTN", "MRN", ("MA3", "MA4"), "MDN", ("MO3", "MO4"))):

        def step(node_t):
            entry = bias(pfet, devices["ota_in"], third, node_t - load["vgs"], vdd - node_t)
            return reference + entry["vgs"], entry

        node_t, entry = settle(step, (reference + vdd) / 2, f"drain loop {side} at {point}")
        found[ref_name] = entry
        cascodes = ("MS1", "MS2") if side == "p" else ("MS3", "MS4")
        for name, gate_of in zip(inputs, cascodes):
            found[name] = bias(pfet, devices["ota_in"], third, node_t - gates[gate_of],
                               vdd - node_t)
        found[tail_name] = bias(pfet, devices["ota_tail"], tail, vdd - node_t)
        found[diode] = load
        for name, gate_of in zip(outputs, cascodes):
            found[name] = bias(nfet, devices["ota_load"], third, gates[gate_of])

    cell = side_a + side_sum + 2 * tail
    return {"devices": found, "cell": cell, "vy": vy, "vsum": vsum, "vcp": vcp, "node_a": node_a,
            "headroom": headroom}


def size_mult(targets, tables):
    mult, window = targets["mult"], targets["window"]
    groups = mult["devices"]
    point = mult["corner"]
    vdd = POINTS[point][1]
    vx0, vcfs = mult["vx0"], mult["vcfs"]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    levels = {"low": window["low"], "mid": MID, "high": window["high"]}

    # ML: the least full-scale weight over the window reaches the conductance
    def step(width):
        trial = dict(groups["ml"], w=groups["ml"]["nf"] * width)
        weights = {name: ml_conductance(nfet, trial, tap(window, level, vdd), vx0, vcfs)
                   for name, level in levels.items()}
        worst, weight = least(weights)
        return check_finger("ml", width * mult["conductance"] / weight), worst

    width, worst = settle(step, 1.0, "ml width")
    # round up so that the weight is not below the target
    ml = device_entry(groups["ml"], math.ceil(width * 100 - 1e-6) / 100)

    # largest branch current: full scale at the top of the window
    top = tap(window, window["high"], vdd)
    args = (ml["l"], finger(ml))
    high = nfet.lookup("id_w", *args, top, vx0 + vcfs) * ml["w"]
    low = nfet.lookup("id_w", *args, top, vx0) * ml["w"]
    side = high + low

    leg = groups["cascode_leg"]
    cascode_leg = {"type": leg["type"], "w": leg["w"], "l": leg["l"], "nf": leg["nf"]}
    vcp = vdd - bias(pfet, cascode_leg, mult["cascode_bias"])["vgs"]

    mirror = size_group("mirror", groups["mirror"], pfet, side)
    node_a = vdd - bias(pfet, mirror, side)["vgs"]
    cascode = size_group("cascode", groups["cascode"], pfet, side, 0.3, 0.3)
    ms = size_group("ms", groups["ms"], nfet, high, node_a - vx0 - vcfs, vx0 + vcfs)
    third = mult["tail_current"] / 3
    ota_in = size_group("ota_in", groups["ota_in"], pfet, third, 0.5, 0.5)
    ota_load = size_group("ota_load", groups["ota_load"], nfet, third)
    ota_tail = size_group("ota_tail", groups["ota_tail"], pfet, mult["tail_current"], 0.3)

    devices = {"ml": ml, "ms": ms, "ota_tail": ota_tail, "ota_in": ota_in,
               "ota_load": ota_load, "mirror": mirror, "cascode": cascode}
    operating = {"vx0": vx0, "vcfs": vcfs, "ota_tail_a": mult["tail_current"],
                 "cascode_bias_a": mult["cascode_bias"], "cascode_leg_w": leg["w"],
                 "cascode_leg_l": leg["l"], "alpha": window["alpha"],
                 "tap_offset": window["offset"]}
    everything = dict(devices, cascode_leg=cascode_leg)

    predictions = Predictions("mult")
    for corner in CI_CORNERS:
        active = mult_point(tables, corner, everything, operating, MID, MID, True)
        idle = mult_point(tables, corner, everything, operating, 1.1, 1.4, False)
        mid = tap(window, MID, POINTS[corner][1])
        conductance = ml_conductance(tables.get("nfet", corner), ml, mid, vx0, vcfs)
        if "MC2" not in active["devices"]:
            raise SizerError(f"mult: the output cascode leaves saturation in the middle of the "
                             f"window at {corner}, so the active state has no prediction for it")
        for name, entry in active["devices"].items():
            predictions.device(corner, "active", name, entry)
        predictions.add(corner, "active", "current", "cell", active["cell"])
        predictions.add(corner, "idle", "current", "cell", idle["cell"])
        predictions.add(corner, "active", "k", "k", conductance / vcfs)

    study = mult_study(tables, everything, operating, window)
    weakest = ml_conductance(nfet, ml, tap(window, levels[worst], vdd), vx0, vcfs)
    study["sizing"] = {"point": point, "worst_tap": worst, "weight": weakest, "vcp": vcp}
    return devices, operating, predictions, study


def mult_study(tables, devices, operating, window):
    """Triode margin, mobility fit and cell currents at every corner and crossing."""
    ml = devices["ml"]
    vx0, vcfs = operating["vx0"], operating["vcfs"]
    found = {}
    for point, (process, vdd, temp) in POINTS.items():
        nfet = tables.get("nfet", point)
        low, high = tap(window, window["low"], vdd), tap(window, window["high"], vdd)
        # threshold as mult_op reads it, on a copy of ML at 50 mV
        vt = nfet.lookup("vth", ml["l"], finger(ml), low, 0.05)
        margin = low - vt - (vx0 + vcfs)
        fit = ml_triode_fit(nfet, ml, low, high)
        active = mult_point(tables, point, devices, operating, window["high"], window["high"], True)
        _, idle = greatest({level: mult_point(tables, point, devices, operating, level, 1.4,
                                              False)["cell"] for level in (0.4, 0.7, 0.9, 1.1)})
        found[point] = {"process": process, "vdd": vdd, "temp": temp, "low_tap": low,
                        "vt_ml": vt, "margin": margin, "k0": fit["k0"], "theta": fit["theta"],
                        "active_top": active["cell"], "idle": idle,
                        "headroom_top": active["headroom"],
                        "weight_low": ml_conductance(nfet, ml, low, vx0, vcfs),
                        "weight_high": ml_conductance(nfet, ml, high, vx0, vcfs)}
    return found

# ============================================================================
# sizer.py    gm/ID sizing of the pair, min cell and MULT
# ============================================================================

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from daysizer import gmid, sizing

ROOT = Path(__file__).resolve().parent.parent

# corners of CI and the crossings run outside it: process, vdd, temperature
POINTS = {
    "tt":      ("tt", 1.80, 27),
    "ss":      ("ss", 1.62, 85),
    "ff":      ("ff", 1.98, -40),
    "ss_cold": ("ss", 1.62, -40),
    "ff_hot":  ("ff", 1.62, 85),
}
CI_CORNERS = ("tt", "ss", "ff")

# external signals are referred to this level
MID = 0.9

DEVICE_KEYS = {"type", "l", "nf", "gm_id", "w"}


class SizerError(Exception):
    pass


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

SECTIONS = {
    "window": {"alpha", "offset", "low", "high"},
    "pair":   {"corner", "iss", "half_width", "centre", "out", "devices"},
    "min":    {"corner", "full_scale", "out", "devices"},
    "mult":   {"corner", "conductance", "vx0", "vcfs", "tail_current", "cascode_bias", "devices"},
}
GROUPS = {
    "pair": {"input": False, "tail": True, "load": True},
    "min":  {"nmirror": True, "pmirror": True},
    "mult": {"ml": False, "ms": True, "ota_tail": True, "ota_in": True, "ota_load": True,
             "mirror": True, "cascode": True, "cascode_leg": False},
}


def _value(table, key, where, kind=float, positive=True):
    if key not in table:
        raise SizerError(f"{where}: {key!r} is missing")
    value = table[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizerError(f"{where}.{key}: expected a number, found {value!r}")
        if positive and value <= 0:
            raise SizerError(f"{where}.{key}: expected a positive number, found {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizerError(f"{where}.{key}: expected a whole number of at least 1, found {value!r}")
        return value
    if not isinstance(value, str):
        raise SizerError(f"{where}.{key}: expected a name, found {value!r}")
    return value


def _group(entry, where, needs_gm_id):
    if not isinstance(entry, dict):
        raise SizerError(f"{where}: not a table")
    unknown = set(entry) - DEVICE_KEYS
    if unknown:
        raise SizerError(f"{where}: unknown keys {sorted(unknown)}")
    kind = _value(entry, "type", where, str)
    if kind not in sizing.DEVICE_TYPES:
        raise SizerError(f"{where}.type: {kind!r} is not one of {sizing.DEVICE_TYPES}")
    group = {"type": kind, "l": _value(entry, "l", where), "nf": _value(entry, "nf", where, int)}
    if group["l"] not in gmid.LENGTHS:
        raise SizerError(f"{where}.l: {group['l']} um is not a tabulated length {gmid.LENGTHS}")
    if needs_gm_id:
        group["gm_id"] = _value(entry, "gm_id", where)
    elif "w" in entry:
        group["w"] = _value(entry, "w", where)
    elif "gm_id" in entry:
        raise SizerError(f"{where}: gm_id is not used, the sizer sets this group itself")
    return group


def read_targets(path):
    path = Path(path)
    if not path.is_file():
        raise SizerError(f"{path}: targets file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise SizerError(f"{path}: not a readable TOML file ({err})") from None

    unknown = set(data) - set(SECTIONS)
    if unknown:
        raise SizerError(f"{path}: unknown sections {sorted(unknown)}")
    targets = {}
    for section, keys in SECTIONS.items():
        where = f"{path.name}: [{section}]"
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizerError(f"{where} is missing")
        extra = set(table) - keys
        if extra:
            raise SizerError(f"{where} has unknown keys {sorted(extra)}")
        entry = {}
        for key in sorted(keys - {"devices"}):
            if key == "corner":
                entry[key] = _value(table, key, where, str)
                if entry[key] not in CI_CORNERS:
                    raise SizerError(f"{where}.corner: {entry[key]!r} is not one of {CI_CORNERS}")
            else:
                entry[key] = _value(table, key, where, positive=key != "centre")
        if "devices" in keys:
            devices = table.get("devices")
            if not isinstance(devices, dict):
                raise SizerError(f"{where}: no devices table")
            names = GROUPS[section]
            if set(devices) != set(names):
                raise SizerError(f"{where}: device groups {sorted(devices)} differ from "
                                 f"{sorted(names)}")
            entry["devices"] = {name: _group(devices[name], f"{where}.devices.{name}", needs)
                                for name, needs in names.items()}
        targets[section] = entry

    window = targets["window"]
    if not 0 < window["alpha"] <= 1 or not window["low"] < MID < window["high"]:
        raise SizerError(f"{path.name}: [window] needs 0 < alpha <= 1 and low < {MID} V < high")
    return targets


# ----------------------------------------------------------------------------
# Picking a corner or a point
# ----------------------------------------------------------------------------

def least(figures):
    """(name, value) of the smallest figure; the first name wins a tie."""
    if not figures:
        raise SizerError("nothing to pick the least of")
    name = min(figures, key=lambda key: figures[key])
    return name, figures[name]


def greatest(figures):
    if not figures:
        raise SizerError("nothing to pick the greatest of")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

class Tables:
    """gm/ID tables by device type and point, loaded once."""

    def __init__(self, root=gmid.TABLES):
        self.root = Path(root)
        self._loaded = {}

    def get(self, kind, point):
        process, _, temp = POINTS[point]
        key = (kind, process, temp)
        if key not in self._loaded:
            self._loaded[key] = gmid.load(f"{kind}_01v8", process, temp, self.root)
        return self._loaded[key]


def finger(device):
    return device["w"] / device["nf"]


def settle(step, start, what):
    """Fixed point of a node voltage; step(v) returns (new v, payload)."""
    value = start
    for _ in range(100):
        moved, payload = step(value)
        if abs(moved - value) < 1e-5:
            return moved, payload
        # half steps, because body effect makes the plain iteration overshoot
        value = (value + moved) / 2
    raise SizerError(f"{what}: the operating point did not settle")


def gate_voltage(table, quantity, target, length, width, vds=None, vsb=0.0):
    """VGS at which a quantity reaches its target; a diode when vds is None."""
    if vds is not None:
        return table.vgs_for(quantity, target, length, width, vds, vsb)

    def step(vgs):
        return table.vgs_for(quantity, target, length, width, vgs, vsb), None

    return settle(step, 0.6, f"diode at {quantity} = {target:.4g}")[0]


def bias(table, device, current, vds=None, vsb=0.0):
    """Operating point of a device at a drain current."""
    vgs = gate_voltage(table, "id_w", current / device["w"], device["l"], finger(device), vds, vsb)
    drain = vgs if vds is None else vds
    args = (device["l"], finger(device), vgs, drain, vsb)
    gm_id = table.lookup("gm_id", *args)
    return {"type": device["type"], "vgs": vgs, "vds": drain, "vsb": vsb, "id": current,
            "gm": gm_id * current, "gm_id": gm_id, "vth": table.lookup("vth", *args), "vdsat": table.lookup("vdsat", *args)}


def check_finger(name, width):
    if not gmid.WIDTHS[0] <= width <= gmid.WIDTHS[-1]:
        raise SizerError(f"{name}: fingers of {width:.3f} um are outside the tables "
                         f"({gmid.WIDTHS[0]} to {gmid.WIDTHS[-1]} um); change nf or l")
    return width


def size_group(name, group, table, current, vds=None, vsb=0.0):
    """Width of a group that reaches its gm/ID at a current, in whole fingers."""

    # the finger width moves ID/W a little, so it is iterated
    def step(width):
        vgs = gate_voltage(table, "gm_id", group["gm_id"], group["l"], width, vds, vsb)
        density = table.lookup("id_w", group["l"], width, vgs, vgs if vds is None else vds, vsb)
        return check_finger(name, current / density / group["nf"]), None

    width, _ = settle(step, 1.0, f"{name} width")
    return device_entry(group, max(round(width, 2), gmid.WIDTHS[0]))


def device_entry(group, finger_width):
    return {"type": group["type"], "w": round(group["nf"] * finger_width, 2), "l": group["l"],
            "nf": group["nf"]}


def tap(window, level, vdd):
    return window["alpha"] * level + window["offset"] * vdd


# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

class Predictions:
    """Figures that the operating-point check holds against ngspice."""

    def __init__(self, cell):
        self.cell = cell
        self.rows = []

    def add(self, corner, state, kind, name, value, **extra):
        if kind not in ("id", "gm", "k", "current"):
            raise SizerError(f"unknown prediction kind {kind!r}")
        self.rows.append({"corner": corner, "state": state, "kind": kind, "name": name,
                          "value": float(value), **extra})

    def device(self, corner, state, name, point):
        self.add(corner, state, "id", name, point["id"], type=point["type"])
        self.add(corner, state, "gm", name, point["gm"], type=point["type"])


# ----------------------------------------------------------------------------
# Membership pair
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Current-mode min cell
# ----------------------------------------------------------------------------

def min_point(tables, point, devices, full_scale, out):
    """ia at half of full scale and ib at full scale, so every branch conducts."""
    vdd = POINTS[point][1]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    low, high = full_scale / 2, full_scale
    nmirror, pmirror = devices["nmirror"], devices["pmirror"]

    diode_a = bias(nfet, nmirror, low)
    diode_b = bias(nfet, nmirror, high)
    diode_p = bias(pfet, pmirror, high)
    diode_d = bias(nfet, nmirror, high - low)
    node_p = vdd - diode_p["vgs"]
    node_d = diode_d["vgs"]
    return {
        "NA1": diode_a,
        "NA2": bias(nfet, nmirror, low, node_d),
        "NB1": diode_b,
        "NB2": bias(nfet, nmirror, high, node_p),
        "P1": diode_p,
        "P2": bias(pfet, pmirror, high, vdd - node_d),
        "P3": bias(pfet, pmirror, high, vdd - out),
        "ND1": diode_d,
        "ND2": bias(nfet, nmirror, high - low, out),
    }


def size_min(targets, tables):
    cell = targets["min"]
    groups = cell["devices"]
    point = cell["corner"]
    full_scale = cell["full_scale"]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    devices = {"nmirror": size_group("nmirror", groups["nmirror"], nfet, full_scale),
               "pmirror": size_group("pmirror", groups["pmirror"], pfet, full_scale)}

    predictions = Predictions("min")
    for corner in CI_CORNERS:
        found = min_point(tables, corner, devices, full_scale, cell["out"])
        for name, entry in found.items():
            predictions.device(corner, "b_above_a", name, entry)
        predictions.add(corner, "b_above_a", "current", "out", full_scale / 2)
        predictions.add(corner, "a_above_b", "current", "out", full_scale / 2)
    operating = {"full_scale": full_scale, "out": cell["out"]}
    return devices, operating, predictions


# ----------------------------------------------------------------------------
# MULT
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

def write_sizing(path, cell, devices, operating, source):
    data = {"cell": cell, "about": f"written by daysizer.sizer from {source}; do not edit",
            "devices": devices, "operating": operating}
    path.write_text(json.dumps(data, indent=2) + "\n")


def write_predictions(path, predictions):
    path.write_text(json.dumps({"cell": predictions.cell, "rows": predictions.rows}, indent=1) + "\n")


def report(targets, results, study):
    lines = ["# Sizing report", "",
             "Written by daysizer.sizer from the gm/ID tables and sizing/targets.toml. Currents",
             "in uA, transconductances in uS, K in uA/V^2, voltages in V.", ""]
    for cell, (devices, operating, predictions) in results.items():
        lines += [f"## {cell}", "", f"Sized at {targets[cell]['corner']}.", "",
                  "| group | type | W (um) | L (um) | fingers |", "|---|---|---|---|---|"]
        for name, entry in devices.items():
            lines.append(f"| {name} | {entry['type']} | {entry['w']:.2f} | {entry['l']:g} | {entry['nf']} |")
        lines += ["", "Operating values: " + ", ".join(f"{key} = {value:.4g}"
                                                       for key, value in operating.items()) + ".", ""]
        lines += ["| corner | state | device | ID | gm | gm/ID |", "|---|---|---|---|---|---|"]
        rows = {}
        for row in predictions.rows:
            rows.setdefault((row["corner"], row["state"], row["name"]), {})[row["kind"]] = row["value"]
        for (corner, state, name), kinds in rows.items():
            if "id" in kinds:
                lines.append(f"| {corner} | {state} | {name} | {kinds['id'] * 1e6:.3f} | "
                             f"{kinds['gm'] * 1e6:.3f} | {kinds['gm'] / kinds['id']:.1f} |")
        lines += ["", "| corner | state | figure | predicted |", "|---|---|---|---|"]
        for (corner, state, name), kinds in rows.items():
            for kind, value in kinds.items():
                if kind in ("k", "current"):
                    scale = 1e6
                    lines.append(f"| {corner} | {state} | {name} ({kind}) | {value * scale:.3f} |")
        lines.append("")

    lines += ["## MULT at every corner and crossing", "",
              "Triode margin of ML at the lowest tap and full scale (finding 1), mobility fit",
              "of ML as the ml_triode bench makes it (finding 8), full-scale weight at the",
              "lowest and highest taps, and the cell current with full scale at the top of the",
              "window and idle at the taps of (0.5, 0.5) (finding 6).", "",
              "| point | VDD | T (C) | lowest tap | Vt(ML) | margin (mV) | K0 (uA/V^2) | theta (1/V) "
              "| weight low / high (uS) | cell active (uA) | cell idle (uA) | MC2 VSD at top (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point, row in study.items():
        if point == "sizing":
            continue
        lines.append(f"| {point} | {row['vdd']:.2f} | {row['temp']} | {row['low_tap']:.3f} | "
                     f"{row['vt_ml']:.3f} | {row['margin'] * 1e3:.1f} | {row['k0'] * 1e6:.0f} | "
                     f"{row['theta']:.3f} | {row['weight_low'] * 1e6:.1f} / "
                     f"{row['weight_high'] * 1e6:.1f} | {row['active_top'] * 1e6:.2f} | "
                     f"{row['idle'] * 1e6:.2f} | {row['headroom_top'] * 1e3:.0f} |")
    sized = study["sizing"]
    lines += ["", f"ML was sized at {sized['point']} on its least weight over the window, at the "
              f"{sized['worst_tap']} tap, where the drawn width gives "
              f"{sized['weight'] * 1e6:.2f} uS against the {targets['mult']['conductance'] * 1e6:g} uS "
              f"of the targets. The output cascode bias sits at {sized['vcp']:.3f} V there.", ""]
    return "\n".join(lines)


def run(targets_path, out_dir, tables_root=gmid.TABLES):
    targets = read_targets(targets_path)
    tables = Tables(tables_root)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)

    results = {"pair": size_pair(targets, tables), "min": size_min(targets, tables)}
    *mult, study = size_mult(targets, tables)
    results["mult"] = tuple(mult)

    source = Path(targets_path).name
    for cell, (devices, operating, predictions) in results.items():
        write_sizing(out_dir / f"{cell}.json", cell, devices, operating, source)
        write_predictions(out_dir / f"{cell}.predicted.json", predictions)
    (out_dir / "report.md").write_text(report(targets, results, study))
    return results, study


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daysizer.sizer")
    parser.add_argument("targets")
    parser.add_argument("out_dir")
    parser.add_argument("--tables", default=str(gmid.TABLES))
    args = parser.parse_args(argv)
    try:
        run(args.targets, args.out_dir, args.tables)
    except (SizerError, gmid.GmidError, sizing.SizingError) as err:
        print(f"sizer: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

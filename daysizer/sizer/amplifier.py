# ============================================================================
# amplifier.py    two-stage Miller output amplifier of both forms
# ============================================================================

import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy import signal

from daysizer import cells, gmid
from daysizer.sizer.common import (MID, POINTS, Predictions, SizerError, Tables, _group, _value,
                                   check_finger, device_entry, finger, gate_voltage, settle,
                                   size_group, write_predictions, write_sizing)
from daysizer.sizer.common import command, kit_matching, read_toml, section_table
from daysizer.sizer.common import area_rollup

CONFIGURATIONS = ("amp_planned", "amp_pass", "amp_invert")
# the differential difference amplifiers: the pass form's output amplifier
# and the inverting stage that makes y- of each consequent
DIFFERENCE = ("amp_pass", "amp_invert")
LEVELS = (0.4, 0.9, 1.4)
# the source of a pair driven at one gate follows it by about half, since
# the partner's gate holds its own side
HALF = 0.5

COMMON_KEYS = {"window", "bias_current", "load", "layout_factor", "thevenin", "resistor_w",
               "tap_ratio", "vb_resistance", "vb_decoupling", "step"}
SHARED_KEYS = {"corner", "tau", "pole_ratio", "compensation", "zero_factor", "node_conductance",
               "devices"}
SECTIONS = {
    "amp_planned": SHARED_KEYS | {"fold_extra", "cascode_room"},
    "amp_pass":    SHARED_KEYS | {"beta", "vcm", "node_capacitance"},
    "amp_invert":  SHARED_KEYS | {"vcm", "node_capacitance", "bias_current", "load",
                                  "load_conductance", "swing"},
}
# group: (its gm/ID is a target, its width is fixed)
DIFFERENCE_GROUPS = {"nbias": (True, False), "pair": (False, True), "load": (True, False),
                     "driver": (True, False), "pout": (True, False)}
GROUPS = {
    "amp_planned": {"nbias": (True, False), "pair": (False, True), "pfold": (True, False),
                    "cascode": (True, False), "pcascode": (False, False),
                    "load": (True, False), "driver": (True, False), "pout": (True, False)},
    "amp_pass":    DIFFERENCE_GROUPS,
    "amp_invert":  DIFFERENCE_GROUPS,
}
# instances of each sized group, as the template draws them; pair a takes
# s+ and s-, pair b the reference and the feedback
DIFFERENCE_INSTANCES = {"nbias": ("MB", "MNO"), "pout": ("MPO",), "tail": ("MTA", "MTB"),
                        "pair": ("MAP", "MAN", "MBP", "MBN"), "load": ("MLA", "MLB"),
                        "driver": ("MD",), "source": ("MS",)}
INSTANCES = {
    "amp_planned": {"nbias": ("MB", "MNF", "MNO", "MNC"), "tail": ("MT",),
                    "pair": ("MIN", "MIP"), "pfold": ("MPF",), "fold": ("MFA", "MFB"),
                    "cascode": ("MCA", "MCB"), "pcascode": ("MPC",), "load": ("MLA", "MLB"),
                    "driver": ("MD",), "pout": ("MPO",), "source": ("MS",)},
    "amp_pass":    DIFFERENCE_INSTANCES,
    "amp_invert":  DIFFERENCE_INSTANCES,
}

# ----------------------------------------------------------------------------
# Kit facts of the passive devices
# ----------------------------------------------------------------------------

# sky130_fd_pr__res_xhigh_po: body sheet resistance by corner, contact head,
# length and width reduction. The kit's body is a voltage-dependent resistor,
# which ngspice turns into a behavioural source that drops the model's
# temperature coefficients, so the simulated resistance follows the corner only.
SHEET = {"tt": 2000.0, "ss": 2300.0, "ff": 1700.0}
HEAD = 188.2
RES_DL = 0.0592
RES_DW = 0.056
# poly to substrate, fF/um2 over W x (L + 2.08), half at each end
POLY_CAP = 0.106e-15
# sky130_fd_pr__cap_mim_m3_1: fF/um2 and the growth of each side, by corner
MIM_AREA = {"tt": 2.0e-15, "ss": 2.23e-15, "ff": 1.78e-15}
MIM_DW = {"tt": 0.15, "ss": 0.245, "ff": 0.055}
MIM_MIN = 2.0

# gate-drain overlap of the kit's models, F/um; the tables leave it out
OVERLAP = {"nfet": 0.245e-15, "pfet": 0.0525e-15}


def resistor_length(value, width):
    """Drawn length of an xhigh-poly resistor of a nominal value."""
    head = 2 * HEAD / (width - RES_DW + 1.41)
    return round((value - head) * (width - RES_DW) / SHEET["tt"] + RES_DL, 2)


def resistance(length, width, point):
    head = 2 * HEAD / (width - RES_DW + 1.41)
    return SHEET[POINTS[point][0]] * (length - RES_DL) / (width - RES_DW) + head


def resistor_end_cap(length, width):
    return 0.5 * POLY_CAP * (width - RES_DW) * (length + 2.08)


def mim_side(value):
    side = math.sqrt(value / MIM_AREA["tt"]) - MIM_DW["tt"]
    return round(max(side, MIM_MIN), 2)


def mim_cap(side, point):
    process = POINTS[point][0]
    return MIM_AREA[process] * (side + MIM_DW[process]) ** 2


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def read_targets(path):
    path = Path(path)
    data = read_toml(path)
    unknown = set(data) - {"common", *SECTIONS}
    if unknown:
        raise SizerError(f"{path}: unknown sections {sorted(unknown)}")

    common, where = section_table(data, "common", COMMON_KEYS, path)
    targets = {"common": {key: _value(common, key, where, str if key == "window" else float)
                          for key in sorted(COMMON_KEYS)}}

    for section, keys in SECTIONS.items():
        table, where = section_table(data, section, keys, path)
        entry = {}
        for key in sorted(keys - {"devices"}):
            entry[key] = _value(table, key, where, str if key == "corner" else float)
        if entry["corner"] not in POINTS:
            raise SizerError(f"{where}.corner: {entry['corner']!r} is not one of {tuple(POINTS)}")
        devices = table.get("devices")
        if not isinstance(devices, dict) or set(devices) != set(GROUPS[section]):
            found = sorted(devices) if isinstance(devices, dict) else None
            raise SizerError(f"{where}: device groups {found} differ from "
                             f"{sorted(GROUPS[section])}")
        entry["devices"] = {}
        for name, (needs_gm_id, fixed) in GROUPS[section].items():
            group = _group(devices[name], f"{where}.devices.{name}", needs_gm_id)
            if fixed and "w" not in group:
                raise SizerError(f"{where}.devices.{name}: a fixed width w is needed")
            entry["devices"][name] = group
        targets[section] = entry

    window_path = path.parent / targets["common"]["window"]
    if not window_path.is_file():
        raise SizerError(f"{window_path}: window targets not found")
    try:
        window = tomllib.loads(window_path.read_text()).get("window")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise SizerError(f"{window_path}: not a readable TOML file ({err})") from None
    if not isinstance(window, dict):
        raise SizerError(f"{window_path.name}: [window] is missing")
    targets["window"] = {key: _value(window, key, f"{window_path.name}: [window]")
                         for key in ("alpha", "offset")}
    return targets


# ----------------------------------------------------------------------------
# Device states
# ----------------------------------------------------------------------------

def state(table, device, vgs, vds, vsb=0.0, current=None):
    """Operating values of a device at its terminal voltages (magnitudes)."""
    args = (device["l"], finger(device), vgs, vds, vsb)
    density = table.lookup("id_w", *args)
    current = density * device["w"] if current is None else current
    found = {"type": device["type"], "vgs": vgs, "vds": vds, "vsb": vsb, "id": current,
             "gm": table.lookup("gm_id", *args) * current,
             "gds": table.lookup("gds_id", *args) * current,
             "vdsat": table.lookup("vdsat", *args), "vth": table.lookup("vth", *args)}
    for name in ("cgg", "cgs", "cgd", "cdd"):
        found[name] = table.lookup(f"{name}_w", *args) * device["w"]
    found["headroom"] = vds - found["vdsat"]
    step = 0.05 if vsb + 0.05 <= gmid.VSB[-1] else -0.05
    shifted = table.lookup("vth", device["l"], finger(device), vgs, vds, vsb + step)
    found["body"] = abs((abs(shifted) - abs(found["vth"])) / step)
    return found


def at_current(table, device, current, vds=None, vsb=0.0):
    vgs = gate(table, device, current, vds, vsb)
    return state(table, device, vgs, vgs if vds is None else vds, vsb, current)


def gate(table, device, current, vds=None, vsb=0.0):
    return gate_voltage(table, "id_w", current / device["w"], device["l"], finger(device), vds, vsb)


def member(name, diode, current):
    """Mirror output that repeats the finger of its diode."""
    fingers = max(1, round(current / (diode["id"] / diode["device"]["nf"])))
    entry = dict(diode["device"], nf=fingers)
    entry["w"] = round(fingers * finger(diode["device"]), 2)
    check_finger(name, finger(entry))
    return entry


def mirror_current(table, device, vgs, vds, vsb=0.0):
    return table.lookup("id_w", device["l"], finger(device), vgs, vds, vsb) * device["w"]


def pair_current(table, device, gm, vds, vsb):
    """Drain current at which a fixed-width device reaches a transconductance."""
    grid = np.arange(0.2, 1.6, 0.002)
    args = (device["l"], finger(device))
    values = np.asarray(table.lookup("gm_w", *args, grid, vds, vsb)) * device["w"]
    if not values[0] < gm < values[-1]:
        raise SizerError(f"pair: gm = {gm * 1e6:.1f} uS is outside the reach of W = "
                         f"{device['w']} um")
    vgs = float(np.interp(gm, np.maximum.accumulate(values), grid))
    return table.lookup("id_w", *args, vgs, vds, vsb) * device["w"]


# ----------------------------------------------------------------------------
# Operating point of a sized amplifier
# ----------------------------------------------------------------------------

def input_level(sized, point, level):
    """Internal level of the feedback input with out at an external level."""
    vdd = POINTS[point][1]
    operating = sized["operating"]
    if sized["cell"] == "amp_planned":
        return operating["beta"] * level + operating["tap_offset"] * vdd
    return difference_inputs(sized, level)["fb"]


def difference_inputs(sized, level):
    """Gates of both pairs of a difference amplifier at an external level.

    The pass form reads s+/- = Vcm +/- beta/2 (y - 0.9) against its feedback
    tap; the inverting stage takes y+ on pair a and drives y- = 2 Vcm - y+,
    which is its own output, into pair b.
    """
    operating = sized["operating"]
    vcm = operating["vcm"]
    if sized["cell"] == "amp_pass":
        half = operating["beta"] / 2 * (level - MID)
        return {"sp": vcm + half, "sn": vcm - half, "ref": vcm, "fb": vcm + 2 * half,
                "out": level}
    shift = operating["swing"] * (level - MID)
    return {"sp": vcm, "sn": vcm + shift, "ref": vcm, "fb": vcm - shift, "out": vcm - shift}


def reference_level(sized, point):
    """Reference node of the feedback divider: VB or the pass network's VR."""
    operating = sized["operating"]
    if sized["cell"] == "amp_planned":
        return operating["vb_ratio"] * POINTS[point][1]
    return operating["vr"]


def planned_point(tables, sized, point, level):
    devices, operating = sized["devices"], sized["operating"]
    vdd = POINTS[point][1]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    vcm = input_level(sized, point, level)
    ib = operating["bias_current"]
    found = {}

    # bias diodes and legs
    found["MB"] = at_current(nfet, devices["nbias"], ib)
    vgs_n = found["MB"]["vgs"]
    found["MPF"] = at_current(pfet, devices["pfold"], ib)
    found["MPO"] = at_current(pfet, devices["pout"], ib)
    found["MPC"] = at_current(pfet, devices["pcascode"], ib)
    for leg, diode in (("MNF", "MPF"), ("MNO", "MPO"), ("MNC", "MPC")):
        found[leg] = state(nfet, devices["nbias"], vgs_n, vdd - found[diode]["vgs"], 0.0, ib)
    vcp = vdd - found["MPC"]["vgs"]

    # output stage: the source sets the current, the driver follows
    vsd = vdd - level
    current = mirror_current(pfet, devices["source"], found["MPO"]["vgs"], vsd)
    found["MS"] = state(pfet, devices["source"], found["MPO"]["vgs"], vsd, 0.0, current)
    found["MD"] = at_current(nfet, devices["driver"], current, level)
    out1 = found["MD"]["vgs"]

    # input pair, fold and cascodes, solved for the fold node
    def fold_step(node_fold):
        def tail_step(node_tail):
            tail = mirror_current(nfet, devices["tail"], vgs_n, node_tail)
            vgs = gate(nfet, devices["pair"], tail / 2, node_fold - node_tail, node_tail)
            return vcm - vgs, tail

        node_tail, tail = settle(tail_step, 0.2, f"tail node at {point}")
        fold = mirror_current(pfet, devices["fold"], found["MPF"]["vgs"], vdd - node_fold)
        branch = fold - tail / 2
        if branch <= 0:
            raise SizerError(f"amp_planned: the fold carries less than the pair at {point}")
        diode = gate(nfet, devices["load"], branch)
        vsg = gate(pfet, devices["cascode"], branch, node_fold - diode, vdd - node_fold)
        return vcp + vsg, (node_tail, tail, fold, branch)

    node_fold, (node_tail, tail, fold, branch) = settle(fold_step, vdd - 0.3,
                                                        f"fold node at {point}")
    pair = at_current(nfet, devices["pair"], tail / 2, node_fold - node_tail, node_tail)
    diode = at_current(nfet, devices["load"], branch)
    found["MT"] = state(nfet, devices["tail"], vgs_n, node_tail, 0.0, tail)
    found["MIN"] = pair
    found["MIP"] = dict(pair)
    for name in ("MFA", "MFB"):
        found[name] = state(pfet, devices["fold"], found["MPF"]["vgs"], vdd - node_fold, 0.0, fold)
    found["MLA"] = diode
    found["MLB"] = state(nfet, devices["load"], diode["vgs"], out1, 0.0, branch)
    found["MCA"] = at_current(pfet, devices["cascode"], branch, node_fold - diode["vgs"],
                              vdd - node_fold)
    found["MCB"] = at_current(pfet, devices["cascode"], branch, node_fold - out1, vdd - node_fold)

    # three bias legs, the fold sources, the output stage and the bias itself
    return {"devices": found, "supply": 4 * ib + 2 * fold + current}


def pair_point(table, device, tail_device, vgs_tail, vdd, gates, drains):
    """Both devices of a pair in their own well and its tail, at two gate voltages."""

    def unbalance(node):
        return sum(mirror_current(table, device, node - gate, node - drain)
                   for gate, drain in zip(gates, drains))

    def tail(node):
        return mirror_current(table, tail_device, vgs_tail, vdd - node)

    # the tables start at 10 mV of VDS
    low, high = max(max(gates) + 0.2, max(drains) + 0.011), vdd - 0.011
    if unbalance(high) < tail(high):
        raise SizerError(f"pair: the tail cannot reach its current below {vdd} V")
    for _ in range(24):
        middle = (low + high) / 2
        low, high = (middle, high) if unbalance(middle) < tail(middle) else (low, middle)
    node = (low + high) / 2
    current = tail(node)
    found = [state(table, device, node - gate, node - drain, 0.0) for gate, drain in
             zip(gates, drains)]
    scale = current / sum(entry["id"] for entry in found)
    found = [state(table, device, node - gate, node - drain, 0.0, entry["id"] * scale)
             for entry, gate, drain in zip(found, gates, drains)]
    return node, current, found


def difference_point(tables, sized, point, level):
    devices, operating = sized["devices"], sized["operating"]
    vdd = POINTS[point][1]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    gates = difference_inputs(sized, level)
    ib = operating["bias_current"]
    found = {}

    found["MB"] = at_current(nfet, devices["nbias"], ib)
    found["MPO"] = at_current(pfet, devices["pout"], ib)
    found["MNO"] = state(nfet, devices["nbias"], found["MB"]["vgs"], vdd - found["MPO"]["vgs"],
                         0.0, ib)
    vgs_p = found["MPO"]["vgs"]

    out = gates["out"]
    vsd = vdd - out
    current = mirror_current(pfet, devices["source"], vgs_p, vsd)
    found["MS"] = state(pfet, devices["source"], vgs_p, vsd, 0.0, current)
    found["MD"] = at_current(nfet, devices["driver"], current, out)
    out1 = found["MD"]["vgs"]

    # the inverting devices of both pairs feed the load diode, whose voltage
    # moves their currents only through VDS, so two passes settle it
    diode = 0.6
    for _ in range(2):
        total = 0.0
        for positive, negative in (("sp", "sn"), ("ref", "fb")):
            _, _, (_, inverting) = pair_point(pfet, devices["pair"], devices["tail"], vgs_p, vdd,
                                              (gates[positive], gates[negative]), (out1, diode))
            total += inverting["id"]
        diode = gate(nfet, devices["load"], total)
    supply = 2 * ib + current
    for pair, (positive, negative) in (("A", ("sp", "sn")), ("B", ("ref", "fb"))):
        node, tail, (plus, minus) = pair_point(pfet, devices["pair"], devices["tail"], vgs_p, vdd,
                                               (gates[positive], gates[negative]), (out1, diode))
        found[f"MT{pair}"] = state(pfet, devices["tail"], vgs_p, vdd - node, 0.0, tail)
        found[f"M{pair}P"], found[f"M{pair}N"] = plus, minus
        supply += tail
    found["MLA"] = at_current(nfet, devices["load"], total)
    found["MLB"] = state(nfet, devices["load"], found["MLA"]["vgs"], out1, 0.0, total)

    # one bias leg, both tails, the output stage and the bias itself
    return {"devices": found, "supply": supply}


def operating_point(tables, sized, point, level):
    if sized["cell"] == "amp_planned":
        return planned_point(tables, sized, point, level)
    return difference_point(tables, sized, point, level)


# ----------------------------------------------------------------------------
# Small-signal model
# ----------------------------------------------------------------------------

def network(sized, point):
    """Feedback network values at a point: resistors, capacitors and loads."""
    operating = sized["operating"]
    width = operating["resistor_w"]
    parts = {"load": operating["load_capacitance"] if sized["cell"] == "amp_invert" else
             mim_cap(operating["load_side"], point),
             "cc": mim_cap(operating["cc_side"], point),
             "rz": resistance(operating["rz_l"], width, point)}
    if sized["cell"] == "amp_invert":
        return parts
    top, bottom = operating["rtop_l"], operating["rbot_l"]
    parts.update({"rtop": resistance(top, width, point), "rbot": resistance(bottom, width, point),
                  "ctop": mim_cap(operating["ctop_side"], point),
                  "cbot": mim_cap(operating["cbot_side"], point),
                  "ends": {name: resistor_end_cap(length, width)
                           for name, length in (("top", top), ("bottom", bottom))}})
    return parts


def input_capacitance(entry, device, follows=None):
    """Gate load of one input in closed loop, where the source follows the gate
    short of the body effect, or by the given part where the partner's gate
    holds it."""
    part = 1 / (1 + entry["body"]) if follows is None else follows
    return entry["cgg"] - part * entry["cgs"] + OVERLAP[device["type"]] * device["w"]


def driven_capacitance(entry, device):
    """Gate load of an input of pair a, driven against its partner so that
    the source stands still."""
    return entry["cgg"] + OVERLAP[device["type"]] * device["w"]


def model(tables, sized, point, level):
    """Loop gain and closed-loop figures of the linearised amplifier."""
    found = operating_point(tables, sized, point, level)
    devices = found["devices"]
    parts = network(sized, point)
    operating = sized["operating"]
    beta = operating["beta"]
    driver, source = devices["MD"], devices["MS"]
    load_in, load_out = devices["MLA"], devices["MLB"]
    extra = []

    if sized["cell"] == "amp_planned":
        pair = devices["MIP"]
        fold, cascode = devices["MFB"], devices["MCB"]
        upper = cascode["gm"] / (cascode["gds"] * (fold["gds"] + pair["gds"]))
        first = 1 / (load_out["gds"] + 1 / upper)
        node1 = driver["cgg"] + load_out["cdd"] + cascode["cdd"]
        fold_cap = pair["cdd"] + fold["cdd"] + cascode["cgg"] - cascode["cgd"]
        extra.append((cascode["gm"] / fold_cap, None))
        mirror_cap = load_in["cgg"] + load_out["cgg"] + devices["MCA"]["cdd"]
        tail = devices["MT"]
        gm_in = pair["gm"]
    else:
        # the loop enters at the feedback device of pair b
        pair = devices["MBN"]
        first = 1 / (devices["MAP"]["gds"] + devices["MBP"]["gds"] + load_out["gds"])
        node1 = driver["cgg"] + load_out["cdd"] + devices["MAP"]["cdd"] + devices["MBP"]["cdd"]
        mirror_cap = load_in["cgg"] + load_out["cgg"] + devices["MAN"]["cdd"] + \
            devices["MBN"]["cdd"]
        tail = devices["MTB"]
        gm_in = 2 * pair["gm"] * devices["MBP"]["gm"] / (pair["gm"] + devices["MBP"]["gm"])
    mirror = load_in["gm"] / mirror_cap
    extra.append((mirror, 2 * mirror))

    # driven at one input, half of the signal passes the source node of the
    # pair, whose gate-source capacitances set a doublet like the mirror's
    partner = devices["MIN"] if sized["cell"] == "amp_planned" else devices["MBP"]
    source_node = (pair["gm"] + partner["gm"]) / (pair["cgs"] + partner["cgs"] + tail["cdd"])
    extra.append((source_node, 2 * source_node))

    # the planned amplifier's non-inverting input hangs on the summing node's
    # resistance, so it follows the source node through its gate-source
    # capacitance; pair a of the difference amplifiers is outside the loop
    if sized["cell"] == "amp_planned":
        node_cap = operating["cells_capacitance"] + \
            input_capacitance(pair, sized["devices"]["pair"])
        extra.append((1 / (operating["node_resistance"] * (node_cap + pair["cgs"] / 2)),
                      1 / (operating["node_resistance"] * node_cap)))

    if sized["cell"] == "amp_invert":
        network_load = 0.0
        divider = {"error": 0.0, "tau": 1.0, "kick": 0.0, "recovery": 1.0}
        outside = operating["load_conductance"]
    else:
        if sized["cell"] == "amp_planned":
            tap = tap_capacitance(devices["MIN"], sized["devices"]["pair"], parts)
        else:
            tap = tap_capacitance(devices["MBN"], sized["devices"]["pair"], parts, HALF)
        total = parts["ctop"] + parts["cbot"] + tap
        network_load = parts["ctop"] * (total - parts["ctop"]) / total + parts["ends"]["top"]
        # the tap kicks the reference node through Cbot, and out carries the
        # kick times (1 - beta) / beta until the decoupling recovers it
        divider = {"error": beta * total / parts["ctop"] - 1,
                   "tau": parts["rtop"] * parts["ctop"],
                   "kick": (1 - beta) * parts["cbot"] / (parts["cbot"] +
                                                         operating["vb_decoupling"]),
                   "recovery": operating["vb_resistance"] * (parts["cbot"] +
                                                             operating["vb_decoupling"])}
        # the divider loads out of the difference amplifier, whose output
        # stage is the weaker; the planned amplifier's figures leave it out
        outside = 0.0 if sized["cell"] == "amp_planned" else 1 / (parts["rtop"] + parts["rbot"])
    node2 = parts["load"] + driver["cdd"] + source["cdd"] + network_load
    second = 1 / (driver["gds"] + source["gds"] + outside)
    gain1, gain2 = gm_in * first, driver["gm"] * second
    cc, rz, gm2 = parts["cc"], parts["rz"], driver["gm"]

    dominant = 1 / (first * (node1 + cc * (1 + gain2)) + second * (node2 + cc))
    second_pole = gm2 * cc / (node1 * node2 + cc * (node1 + node2))
    zero = 1 / (cc * (rz - 1 / gm2))
    loop = {"gain": beta * gain1 * gain2,
            "zeros": [zero] + [factor for _, factor in extra if factor is not None],
            "poles": [dominant, second_pole, 1 / (rz * node1)] + [pole for pole, _ in extra]}
    ugf, margin = crossing(loop, f"{sized['cell']} at {point}")
    return {"point": found, "parts": parts, "gain_db": 20 * math.log10(gain1 * gain2),
            "gain1": gain1, "gain2": gain2, "ugf": ugf, "margin": margin,
            "closed": closed_loop(loop, beta), "node1": node1, "node2": node2,
            "poles": loop["poles"], "zero": zero, "divider": divider}


# ----------------------------------------------------------------------------
# Linear systems as factors
# ----------------------------------------------------------------------------

# A system is its DC gain and two lists of corners in rad/s, each a factor
# (1 + s / corner) above or below; a corner may be complex or negative (a
# right half-plane root). Polynomials are formed with s in rad/ns only. In
# rad/s their coefficients span some sixty decades, and scipy's step
# simulation can overflow on them.
NS = 1e-9
# step responses run over this window, in ns, and the linear model must end
# within this part of its final value
WINDOW_NS = 600.0
SETTLED = 1e-3


def frequency_response(system, omega):
    """Complex value of a system at the angular frequencies omega (rad/s)."""
    s = 1j * np.asarray(omega, dtype=float)
    value = np.full(s.shape, system["gain"], dtype=complex)
    for corner in system["zeros"]:
        value = value * (1 + s / corner)
    for corner in system["poles"]:
        value = value / (1 + s / corner)
    return value


def crossing(loop, where):
    """Unity-gain frequency (Hz) and phase margin (deg) of a loop gain."""
    frequencies = np.logspace(3, 10, 4000)
    value = frequency_response(loop, 2 * np.pi * frequencies)
    if not np.all(np.isfinite(value)):
        raise SizerError(f"{where}: the loop gain is not finite")
    magnitude = np.abs(value)
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0 or below[0] == 0:
        raise SizerError(f"{where}: no unity-gain crossing")
    index = below[0]
    ugf = float(np.interp(0, -np.log(magnitude[index - 1:index + 1]),
                          frequencies[index - 1:index + 1]))
    phase = np.degrees(np.unwrap(np.angle(value)))
    return ugf, 180 + float(np.interp(ugf, frequencies, phase))


def factors(corners):
    """Polynomial in s (rad/ns) of the factors (1 + s / corner)."""
    polynomial = np.array([1.0])
    for corner in corners:
        polynomial = np.polymul(polynomial, [1 / (corner * NS), 1])
    return polynomial


def closed_loop(loop, beta):
    """Closed-loop system of a loop gain with feedback factor beta."""
    numerator = factors(loop["zeros"])
    denominator = np.polyadd(factors(loop["poles"]), loop["gain"] * numerator)
    poles = -np.roots(denominator) / NS
    gain = loop["gain"] / (beta * (1 + loop["gain"]))
    return {"gain": gain, "zeros": list(loop["zeros"]), "poles": list(poles)}


def tap_capacitance(entry, device, parts, follows=None):
    return input_capacitance(entry, device, follows) + parts["ends"]["top"] + \
        parts["ends"]["bottom"]


def step_figures(closed, node_tau, step, divider):
    """Time constant, 1% settling and the error left at 100 ns of a step.

    The capacitive ratio of the divider misses the resistive one where the
    tap capacitance has moved from its value at the compensation point, and
    out then carries that part of the step, decaying with Rtop Ctop. The kick
    of the reference node decays with its own decoupling.
    """
    if not step > 0:
        raise SizerError(f"step response: the step must be positive, found {step!r}")
    time = np.linspace(0, WINDOW_NS, 6001)
    mismatch = 1 + divider["error"] * np.exp(-time / (divider["tau"] / NS)) \
        - divider["kick"] * np.exp(-time / (divider["recovery"] / NS))
    small = step_response(closed, time) * mismatch
    final = small[-1]
    tau = float(np.interp(0.632 * final, np.maximum.accumulate(small), time))
    if node_tau > 0:
        closed = dict(closed, poles=list(closed["poles"]) + [1 / node_tau])
    response = step_response(closed, time) * mismatch

    # the figures take the last sample as the final value; the divider's slow
    # tail may leave it off the true one, but only by a part of the 1% band
    if abs(response[-1] / closed["gain"] - 1) > 0.01:
        raise SizerError(f"step response: the divider has not settled to 1% within "
                         f"{WINDOW_NS:.0f} ns")
    error = np.abs(response / response[-1] - 1) * step
    outside = np.flatnonzero(error > 0.01 * step)
    settling = float(time[outside[-1] + 1])
    residue = float(np.interp(100, time, error))
    return {"tau": tau * NS, "settling": settling * NS, "residue": residue}


def step_response(system, time):
    """Unit step response of a stable system over time (ns)."""
    zeros = np.asarray(system["zeros"], dtype=complex) * NS
    poles = np.asarray(system["poles"], dtype=complex) * NS
    values = np.concatenate([zeros, poles, [system["gain"]]])
    if not np.all(np.isfinite(values)) or not np.all(values != 0):
        raise SizerError("step response: a gain or corner is zero or not a number")
    if zeros.size >= poles.size:
        raise SizerError(f"step response: {zeros.size} zeros against {poles.size} poles")
    if np.any(poles.real <= 0):
        unstable = ", ".join(f"{-pole:.3g}" for pole in poles if pole.real <= 0)
        raise SizerError(f"step response: unstable, poles at {unstable} rad/ns")
    gain = system["gain"] * np.prod(poles) / np.prod(zeros)
    _, found = signal.step(signal.ZerosPolesGain(-zeros, -poles, gain.real), T=time)
    if not np.all(np.isfinite(found)):
        raise SizerError("step response: the simulation of the linear model is not finite")
    if abs(found[-1] / system["gain"] - 1) > SETTLED:
        raise SizerError(f"step response: the linear model has not settled within "
                         f"{time[-1]:.0f} ns")
    return found


def pelgrom(device):
    """Threshold sigma of one device from the kit's matching term."""
    area = device["w"] * device["l"]
    sigma = kit_matching()[device["type"]] / math.sqrt(area)
    if device["type"] == "nfet":
        length, width = device["l"], device["w"]
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * \
            (0.001 * 56 / (width * length) + 0.999)
    return sigma


def offset_sigma(sized, found):
    """Input offset sigma; the kit draws threshold mismatch only.

    A difference amplifier holds s+ - s- against its feedback, so the
    threshold of each of its four input devices counts in full.
    """
    devices = found["devices"]
    sizes = sized["devices"]
    if sized["cell"] == "amp_planned":
        gm = devices["MIP"]["gm"]
        terms = [(1.0, sizes["pair"]), (devices["MLB"]["gm"] / gm, sizes["load"]),
                 (devices["MFB"]["gm"] / gm, sizes["fold"])]
        return math.sqrt(sum(2 * (weight * pelgrom(device)) ** 2 for weight, device in terms))
    gm = devices["MBN"]["gm"]
    terms = [(1.0, sizes["pair"]), (1.0, sizes["pair"]),
             (devices["MLB"]["gm"] / (2 * gm), sizes["load"])]
    return math.sqrt(sum(2 * (weight * pelgrom(device)) ** 2 for weight, device in terms))


def tail_error(sized, found):
    """Sigma of the difference read by pair b per unit of tail mismatch.

    Unequal tails scale the differential current of one pair against the
    other, so a relative tail error e moves the input that balances by
    e times the differential current over the transconductance of the pair.
    """
    devices = found["devices"]
    tail = devices["MTA"]
    mismatch = math.sqrt(2) * pelgrom(sized["devices"]["tail"]) * tail["gm"] / tail["id"]
    plus, minus = devices["MBP"], devices["MBN"]
    slope = 2 * plus["gm"] * minus["gm"] / (plus["gm"] + minus["gm"])
    return mismatch * abs(plus["id"] - minus["id"]) / slope


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

def area(sized, factor):
    """Roll-up of the amplifier's devices and its compensation."""
    operating = sized["operating"]
    instances = {group: len(names) for group, names in INSTANCES[sized["cell"]].items()}
    return area_rollup(sized["devices"], instances,
                       [("RZ", operating["resistor_w"], operating["rz_l"], 1)],
                       [("CC", operating["cc_side"], 1)], factor)


def network_area(sized, factor):
    """Roll-up of the feedback divider and its capacitors."""
    operating = sized["operating"]
    width = operating["resistor_w"]
    return area_rollup({}, {}, [("RT", width, operating["rtop_l"], 1),
                                ("RB", width, operating["rbot_l"], 1)],
                       [("CT", operating["ctop_side"], 1), ("CB", operating["cbot_side"], 1)],
                       factor)


def load_area(sized):
    return area_rollup({}, {}, capacitors=[("load", sized["operating"]["load_side"], 1)])


def kind_total(rollup, kind):
    return sum(row["um2"] for row in rollup["rows"] if row["kind"] == kind)


def squares(sized):
    operating = sized["operating"]
    width = operating["resistor_w"] - RES_DW
    return sum((operating[key] - RES_DL) / width for key in ("rtop_l", "rbot_l"))


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def node_capacitance(tables, sized_mult, point, alpha, offset):
    """Capacitance that nine MULT cells hang on the summing node."""
    devices = sized_mult["devices"]
    operating = sized_mult["operating"]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    vdd = POINTS[point][1]
    level = alpha * MID + offset * vdd
    ml, ms, cascode = devices["ml"], devices["ms"], devices["cascode"]
    drain = operating["vx0"] + operating["vcfs"] / 2
    gates = 2 * nfet.lookup("cgg_w", ml["l"], finger(ml), level, drain) * ml["w"]
    ms_vgs = nfet.vgs_for("id_w", 1e-6 / ms["w"], ms["l"], finger(ms), level - drain, drain)
    drains = 2 * (nfet.lookup("cdd_w", ms["l"], finger(ms), ms_vgs, level - drain, drain)
                  + OVERLAP["nfet"]) * ms["w"]
    # the output cascode at about 0.9 V of gate drive and 0.3 V above its source
    top = (pfet.lookup("cdd_w", cascode["l"], finger(cascode), 0.9, max(vdd - 0.3 - level, 0.05),
                       0.3) + OVERLAP["pfet"]) * cascode["w"]
    return 9 * (gates + drains + top)


def feedback(common, beta, tap_cap):
    """Compensated divider: conductance ratio and capacitance ratio equal."""
    thevenin = common["thevenin"]
    width = common["resistor_w"]
    top, bottom = thevenin / beta, thevenin / (1 - beta)
    top_l, bottom_l = resistor_length(top, width), resistor_length(bottom, width)
    ends = resistor_end_cap(top_l, width) + resistor_end_cap(bottom_l, width)
    tap = tap_cap + ends
    total = common["tap_ratio"] * tap
    return {"rtop_l": top_l, "rbot_l": bottom_l, "ctop_side": mim_side(beta * total),
            "cbot_side": mim_side((1 - beta) * total - tap), "tap_capacitance": tap}


def size_amplifier(cell, targets, tables, mult_sizing):
    config, common, window = targets[cell], targets["common"], targets["window"]
    groups = config["devices"]
    point = config["corner"]
    vdd = POINTS[point][1]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    ib = config.get("bias_current", common["bias_current"])
    planned = cell == "amp_planned"
    inverter = cell == "amp_invert"
    beta = window["alpha"] if planned else 1.0 if inverter else config["beta"]
    input_table = nfet if groups["pair"]["type"] == "nfet" else pfet
    if planned != (groups["pair"]["type"] == "nfet"):
        raise SizerError(f"{cell}: the planned form takes an NMOS pair and the pass form a PMOS pair")

    def diode(name, table):
        device = size_group(name, groups[name], table, ib)
        return {"device": device, "id": ib}

    nbias = diode("nbias", nfet)
    pout = diode("pout", pfet)
    devices = {"nbias": nbias["device"], "pout": pout["device"]}
    pair = device_entry(groups["pair"], groups["pair"]["w"] / groups["pair"]["nf"])
    check_finger("pair", finger(pair))
    devices["pair"] = pair

    # first stage from the closed-loop time constant, with the source of the
    # pair a gate drive away from the inputs in the middle of the window
    gm1 = config["compensation"] / (beta * config["tau"])
    if planned:
        level = window["alpha"] * MID + window["offset"] * vdd
        half = pair_current(input_table, pair, gm1, 0.5, level - 0.65)
        devices["tail"] = member("tail", nbias, 2 * half)
        half = devices["tail"]["nf"] * ib / nbias["device"]["nf"] / 2
        pfold = diode("pfold", pfet)
        devices["pfold"] = pfold["device"]
        devices["fold"] = member("fold", pfold, half + config["fold_extra"])
        branch = devices["fold"]["nf"] * ib / pfold["device"]["nf"] - half
        devices["cascode"] = size_group("cascode", groups["cascode"], pfet, branch, 0.3, 0.3)
        devices["load"] = size_group("load", groups["load"], nfet, branch)
    else:
        # each pair sits in its own well, so its body follows its source
        half = pair_current(input_table, pair, gm1, 0.5, 0.0)
        devices["tail"] = member("tail", pout, 2 * half)
        half = devices["tail"]["nf"] * ib / pout["device"]["nf"] / 2
        devices["load"] = size_group("load", groups["load"], nfet, 2 * half)

    # output stage from the second pole; the first node holds the driver's
    # gate and about a third more for the drains of the first stage
    crossing = 1 / config["tau"]
    cc = config["compensation"]
    load = config["load"] if inverter else mim_cap(mim_side(common["load"]), point)
    out_level = config["vcm"] if inverter else MID
    node1, node2 = 0.0, load
    # the inverting stage sources the current of one full rule at the edge of
    # the window, twice over so that its driver stays in control
    least = 2 * config["load_conductance"] * config["swing"] * (LEVELS[-1] - MID) \
        if inverter else 0.0
    for _ in range(4):
        gm2 = config["pole_ratio"] * crossing * (node1 * node2 + cc * (node1 + node2)) / cc
        gm2 = max(gm2, least * groups["driver"]["gm_id"])
        devices["source"] = member("source", pout, gm2 / groups["driver"]["gm_id"])
        current = devices["source"]["nf"] * ib / pout["device"]["nf"]
        devices["driver"] = size_group("driver", groups["driver"], nfet, current, out_level)
        entry = at_current(nfet, devices["driver"], current, out_level)
        node1 = 1.3 * entry["cgg"]
        node2 = load + 2 * entry["cdd"]
    rz = config["zero_factor"] / entry["gm"]

    # cascode bias diode: the fold sources keep their saturation voltage and
    # the room of the targets
    if planned:
        fold_state = at_current(pfet, devices["fold"], half + config["fold_extra"])
        cascode_state = at_current(pfet, devices["cascode"], branch, 0.3, 0.3)
        wanted = cascode_state["vgs"] + fold_state["vdsat"] + config["cascode_room"]
        group = groups["pcascode"]

        def diode_gate(width):
            trial = device_entry(group, width)
            return at_current(pfet, trial, ib)["vgs"]

        narrow, wide = gmid.WIDTHS[0], gmid.WIDTHS[-1]
        if not diode_gate(wide) < wanted < diode_gate(narrow):
            raise SizerError(f"pcascode: no finger width gives {wanted:.3f} V at L = {group['l']}")
        for _ in range(30):
            middle = (narrow + wide) / 2
            narrow, wide = (middle, wide) if diode_gate(middle) > wanted else (narrow, middle)
        devices["pcascode"] = device_entry(group, round((narrow + wide) / 2, 2))
        check_finger("pcascode", finger(devices["pcascode"]))

    operating = {"bias_current": ib, "beta": beta, "resistor_w": common["resistor_w"],
                 "cc_side": mim_side(config["compensation"]),
                 "rz_l": resistor_length(rz, common["resistor_w"]),
                 "step": common["step"], "node_resistance": 1 / config["node_conductance"]}
    if inverter:
        operating.update({"vcm": config["vcm"], "swing": config["swing"],
                          "load_capacitance": config["load"],
                          "load_resistance": 1 / config["load_conductance"],
                          "load_conductance": config["load_conductance"]})
    else:
        operating.update({"load_side": mim_side(common["load"]),
                          "vb_resistance": common["vb_resistance"],
                          "vb_decoupling": common["vb_decoupling"]})
    if planned:
        operating["tap_offset"] = window["offset"]
        operating["vb_ratio"] = round(window["offset"] / (1 - window["alpha"]), 6)
    elif not inverter:
        operating["vcm"] = config["vcm"]
        operating["vr"] = round((config["vcm"] - beta * MID) / (1 - beta), 6)

    sized = {"cell": cell, "devices": devices, "operating": operating}
    # the divider is compensated at tt, so that the MIM corners move its
    # capacitive ratio by about the same amount either way
    if not inverter:
        nominal = operating_point(tables, sized, "tt", MID)
        if planned:
            tap_gate = input_capacitance(nominal["devices"]["MIN"], pair)
        else:
            tap_gate = input_capacitance(nominal["devices"]["MBN"], pair, HALF)
        operating.update(feedback(common, beta, tap_gate))
    found = operating_point(tables, sized, point, MID)
    if planned:
        cells = node_capacitance(tables, mult_sizing, point, window["alpha"], window["offset"])
        own = input_capacitance(found["devices"]["MIP"], pair)
    elif inverter:
        cells = config["node_capacitance"]
        own = input_capacitance(found["devices"]["MAN"], pair, HALF)
    else:
        cells = config["node_capacitance"]
        own = driven_capacitance(found["devices"]["MAP"], pair)
    operating["cells_capacitance"] = cells
    operating["node_capacitance"] = cells + own
    return sized


# ----------------------------------------------------------------------------
# Predicted figures
# ----------------------------------------------------------------------------

def predict(tables, sized, common):
    """Figures of every point and output level, as the study rows take them."""
    operating = sized["operating"]
    beta = operating["beta"]
    node_tau = operating["node_resistance"] * operating["node_capacitance"]
    step = operating["step"]
    points = {}
    for point in POINTS:
        by_level = {level: model(tables, sized, point, level) for level in LEVELS}
        middle = by_level[MID]
        rise = step_figures(by_level[LEVELS[-1]]["closed"], node_tau, step,
                            by_level[LEVELS[-1]]["divider"])
        fall = step_figures(middle["closed"], node_tau, step, middle["divider"])
        headroom = {}
        for level, found in by_level.items():
            for name, entry in found["point"]["devices"].items():
                headroom[name] = min(headroom.get(name, math.inf), entry["headroom"])
        sigma = offset_sigma(sized, middle["point"])
        entry = {}
        if sized["cell"] in DIFFERENCE:
            top = by_level[LEVELS[-1]]["point"]
            high = math.hypot(offset_sigma(sized, top), tail_error(sized, top))
            entry["offset_high_out_mv"] = high / beta * 1e3
        points[point] = entry
        entry.update({
            "gain_db": {str(level): found["gain_db"] for level, found in by_level.items()},
            "ugf_mhz": middle["ugf"] / 1e6, "margin_deg": middle["margin"],
            "tau_ns": fall["tau"] * 1e9,
            "settling_rise_ns": rise["settling"] * 1e9, "settling_fall_ns": fall["settling"] * 1e9,
            "residue_rise_mv": rise["residue"] * 1e3, "residue_fall_mv": fall["residue"] * 1e3,
            "supply_ua": max(found["point"]["supply"] for found in by_level.values()) * 1e6,
            "offset_input_mv": sigma * 1e3, "offset_out_mv": sigma / beta * 1e3,
            "headroom_v": headroom,
            "gm1_us": middle["point"]["devices"][
                "MIP" if sized["cell"] == "amp_planned" else "MBN"]["gm"] * 1e6,
            "cc_ff": middle["parts"]["cc"] * 1e15,
            "node1_ff": middle["node1"] * 1e15, "node2_ff": middle["node2"] * 1e15,
        })
    factor = common["layout_factor"]
    own = area(sized, factor)
    if sized["cell"] == "amp_invert":
        return {"cell": sized["cell"], "beta": beta, "points": points,
                "area_um2": own["total_um2"], "area_rows": own["rows"],
                "node_tau_ns": node_tau * 1e9,
                "tap_capacitance_ff": (operating["node_capacitance"] -
                                       operating["cells_capacitance"]) * 1e15}
    network = network_area(sized, factor)
    load = load_area(sized)
    total = resistance(operating["rtop_l"], operating["resistor_w"], "ff") + \
        resistance(operating["rbot_l"], operating["resistor_w"], "ff")
    divider = max(abs(level - reference_level(sized, "ff")) for level in LEVELS) / total
    return {"cell": sized["cell"], "beta": beta, "points": points,
            "area_um2": own["total_um2"], "area_rows": own["rows"],
            "network_area_um2": network["total_um2"], "network_area_rows": network["rows"],
            "network_resistor_um2": kind_total(network, "resistor"),
            "network_capacitor_um2": kind_total(network, "mim"),
            "load_area_um2": load["total_um2"], "load_area_rows": load["rows"],
            "squares": squares(sized), "network_current_ua": divider * 1e6,
            "node_tau_ns": node_tau * 1e9}


def predictions(tables, sized):
    found = Predictions(sized["cell"])
    for corner in ("tt", "ss", "ff"):
        middle = operating_point(tables, sized, corner, MID)
        for name, entry in middle["devices"].items():
            found.device(corner, "mid", name, entry)
        found.add(corner, "mid", "current", "supply", middle["supply"])
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(targets_path, out_dir, tables_root=gmid.TABLES):
    targets = read_targets(targets_path)
    out_dir = Path(out_dir)
    mult_path = out_dir / "mult.json"
    if not mult_path.is_file():
        raise SizerError(f"{mult_path}: MULT sizes not found; run make sizing first")
    mult_sizing = cells.load("mult", mult_path)
    tables = Tables(tables_root)
    source = Path(targets_path).name
    results = {}
    for cell in CONFIGURATIONS:
        sized = size_amplifier(cell, targets, tables, mult_sizing)
        study = predict(tables, sized, targets["common"])
        write_sizing(out_dir / f"{cell}.json", cell, sized["devices"], sized["operating"], source)
        write_predictions(out_dir / f"{cell}.predicted.json", predictions(tables, sized))
        (out_dir / f"{cell}.study.json").write_text(json.dumps(study, indent=1) + "\n")
        results[cell] = (sized, study)
    return results


def print_summary(results):
    for cell, (sized, study) in results.items():
        ss = study["points"]["ss"]
        print(f"{cell}: gain {ss['gain_db']['1.4']:.1f} dB at 1.4 V, ugf {ss['ugf_mhz']:.1f} MHz, "
              f"margin {ss['margin_deg']:.1f} deg, tau {ss['tau_ns']:.2f} ns, "
              f"supply {study['points']['ff']['supply_ua']:.1f} uA at ff, "
              f"offset {ss['offset_out_mv']:.2f} mV at out, area {study['area_um2']:.0f} um2")


def main(argv=None):
    return command("daysizer.sizer.amplifier", "amplifier", run, argv, report=print_summary)


if __name__ == "__main__":
    sys.exit(main())

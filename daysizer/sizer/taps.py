# ============================================================================
# taps.py    level amplifier, tap stage and reference of DEFUZZ
# ============================================================================

import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from daysizer import gmid
from daysizer.sizer import dividers
from daysizer.sizer.amplifier import (OVERLAP, at_current, mim_cap, mim_side, mirror_current,
                                      resistance, resistor_length, state)
from daysizer.sizer.common import (CI_CORNERS, POINTS, Predictions, SizerError, Tables, _group,
                                   check_finger, finger, settle, size_group, write_predictions,
                                   write_sizing)
from daysizer.sizer.common import MODELS, command, kit_matching, read_sections, read_toml
from daysizer.sizer.passcell import threshold_sigma

SECTIONS = {
    "levels":    {"vcm", "vr", "alpha", "string_current", "string_w"},
    "amplifier": {"corner", "bias_current", "tail_current", "output_current", "unity",
                  "zero_factor", "out_level", "load", "gate_load", "resistor_w",
                  "readout_scale", "devices"},
    "tap":       {"unit_resistance", "resistor_w", "feedback_factor"},
    "copy":      {"plus_unity", "plus_zero_factor", "minus_unity", "minus_zero_factor"},
    "servo":     {"unity", "zero_factor", "gate_level"},
    "readout":   {"pair_current", "devices"},
}
# group: its gm/ID is a target
GROUPS = {"nbias": False, "pbias": False, "pair": False, "load": False, "driver": True}

# order of the string's taps from vss up
LEVELS = ("vb", "rlo", "vcm", "rhi", "vp")
NOMINAL_VDD = 1.8
CONSEQUENTS = (0.4, 0.9, 1.4)

# full-scale conductance of a pass device at 1.8 V, the rule's, against which
# a tap's output resistance is read; it scales as 1/VDD, with vr
PASS_CONDUCTANCE = 25e-6


def pass_conductance(vdd):
    return PASS_CONDUCTANCE * NOMINAL_VDD / vdd

# charge kicks into a tap output, each a current pulse of this width
KICKS = (2e-15, 12e-15)
KICK_WIDTH = 1e-9
RECOVERY_BAND = 0.1e-3

# what a follower must source and sink, at two output levels given at 1.8 V
DRIVE = {"source": 3e-6, "sink": 12e-6}
DRIVE_LEVELS = (("low", 0.2), ("high", 0.45))

# uses of the level amplifier whose loops are checked
USES = ("follower", "inverting", "booster")
# loops of the copy in the readout's loop, each on its own level amplifier,
# with out at the top of its range
COPY_USES = {"copy_follower": "plus", "copy_inverting": "minus"}
COPY_LEVEL = 1.4


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def read_targets(path):
    path = Path(path)
    data = read_toml(path)
    targets = read_sections(data, SECTIONS, path, others=())
    amplifier = targets["amplifier"]
    where = f"{path.name}: [amplifier]"
    if amplifier["corner"] not in POINTS:
        raise SizerError(f"{where}.corner: {amplifier['corner']!r} is not one of {tuple(POINTS)}")
    devices = data["amplifier"].get("devices")
    if not isinstance(devices, dict) or set(devices) != set(GROUPS):
        found = sorted(devices) if isinstance(devices, dict) else None
        raise SizerError(f"{where}.devices: groups {found} differ from {sorted(GROUPS)}")
    amplifier["devices"] = {}
    for name, needs_gm_id in GROUPS.items():
        group = _group(devices[name], f"{where}.devices.{name}", needs_gm_id)
        if not needs_gm_id and "w" not in group:
            raise SizerError(f"{where}.devices.{name}: a fixed width w is needed")
        amplifier["devices"][name] = group
    readout = data["readout"].get("devices")
    if not isinstance(readout, dict) or set(readout) != {"pair"}:
        raise SizerError(f"{path.name}: [readout.devices] must hold the pair alone")
    targets["readout"]["pair"] = _group(readout["pair"], f"{path.name}: [readout.devices].pair",
                                        False)
    if "w" not in targets["readout"]["pair"]:
        raise SizerError(f"{path.name}: [readout.devices].pair: a fixed width w is needed")

    levels = targets["levels"]
    alpha = levels["alpha"]
    units = 1 / alpha if alpha < 1 else 0
    if abs(units - round(units)) > 1e-9 or round(units) < 2:
        raise SizerError(f"{path.name}: [levels].alpha = {alpha} is not 1 over a whole number "
                         "of units")
    if targets["tap"]["resistor_w"] not in dividers.WIDTHS or \
            levels["string_w"] not in dividers.WIDTHS:
        raise SizerError(f"{path.name}: resistor widths must be one of {dividers.WIDTHS}")
    if amplifier["tail_current"] > amplifier["bias_current"] or \
            amplifier["output_current"] < amplifier["tail_current"]:
        raise SizerError(f"{where}: the tail must carry no more than the bias diode and "
                         "the output stage no less than the tail")
    fractions = level_fractions(levels)
    ordered = [fractions[name] for name in LEVELS]
    if not all(0 < low < high < 1 for low, high in zip(ordered, ordered[1:])):
        raise SizerError(f"{path.name}: levels {fractions} do not rise from vb to vp "
                         "inside the supply")
    return targets


# ----------------------------------------------------------------------------
# Levels and string
# ----------------------------------------------------------------------------

def level_values(levels, vdd=NOMINAL_VDD):
    """Ideal levels at a supply; every one is proportional to VDD."""
    alpha, vcm, vr = levels["alpha"], levels["vcm"], levels["vr"]
    scale = vdd / NOMINAL_VDD
    mid = NOMINAL_VDD / 2
    values = {"vcm": vcm, "rlo": vcm - vr / 2, "rhi": vcm + vr / 2,
              "vb": (vcm - mid * alpha) / (1 - alpha), "vp": (vcm + mid * alpha) / (1 + alpha)}
    return {name: value * scale for name, value in values.items()}


def level_fractions(levels):
    return {name: value / NOMINAL_VDD for name, value in level_values(levels).items()}


def size_string(levels):
    """Lengths of the string's segments from vss up to vdd."""
    total = NOMINAL_VDD / levels["string_current"]
    fractions = level_fractions(levels)
    edges = [0.0] + [fractions[name] for name in LEVELS] + [1.0]
    width = levels["string_w"]
    return [round(dividers.length_for(width, (high - low) * total, "tt", tc=False), 2)
            for low, high in zip(edges, edges[1:])]


def string_levels(lengths, width, point):
    """Levels of the string at a point as the simulator sees its resistors."""
    parts = [dividers.resistance(width, length, point, tc=False) for length in lengths]
    vdd = POINTS[point][1]
    total = sum(parts)
    found, below = {}, 0.0
    for name, part in zip(LEVELS, parts):
        below += part
        found[name] = vdd * below / total
    return found, vdd / total


# ----------------------------------------------------------------------------
# Level amplifier operating point
# ----------------------------------------------------------------------------

def mirror_member(name, diode, current, diode_current):
    """Output of the bias mirror that repeats the diode's finger."""
    fingers = max(1, round(current / (diode_current / diode["nf"])))
    entry = dict(diode, nf=fingers, w=round(fingers * finger(diode), 2))
    check_finger(name, finger(entry))
    return entry


def amp_point(tables, sized, point, level, out=None):
    """Every device of one level amplifier with both inputs at a level."""
    devices, operating = sized["devices"], sized["operating"]
    vdd = POINTS[point][1]
    out = level if out is None else out
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    found = {}

    found["MNB"] = at_current(nfet, devices["nbias"], operating["bias_current"])
    found["MPB"] = at_current(pfet, devices["pbias"], operating["bias_current"])
    vsg = found["MPB"]["vgs"]
    source_current = mirror_current(pfet, devices["source"], vsg, vdd - out)
    found["MS"] = state(pfet, devices["source"], vsg, vdd - out, 0.0, source_current)
    found["MD"] = at_current(nfet, devices["driver"], source_current, out)
    found["MD"]["overlap"] = OVERLAP["nfet"] * devices["driver"]["w"]
    first = found["MD"]["vgs"]

    def step(node):
        tail = mirror_current(pfet, devices["tail"], vsg, vdd - node)
        diode = at_current(nfet, devices["load"], tail / 2)
        pair = at_current(pfet, devices["pair"], tail / 2, max(node - diode["vgs"], 0.05))
        return level + pair["vgs"], (tail, diode, pair)

    node, (tail, diode, pair) = settle(step, level + 0.8, f"common source at {point}")
    found["MT"] = state(pfet, devices["tail"], vsg, vdd - node, 0.0, tail)
    found["MP1"] = pair
    found["MP2"] = state(pfet, devices["pair"], pair["vgs"], node - first, 0.0, tail / 2)
    found["ML1"] = diode
    found["ML2"] = state(nfet, devices["load"], diode["vgs"], first, 0.0, tail / 2)
    return {"devices": found, "source": node, "first": first,
            "supply": tail + source_current, "bias_supply": operating["bias_current"]}


# ----------------------------------------------------------------------------
# Small-signal model
# ----------------------------------------------------------------------------

NODES = ("src", "da", "o1", "oz", "out", "fb", "inp")

# The kit's BSIM4 cards use the 40/60 charge partition (xpart = 0), so in
# saturation the drain charge follows vgs with 0.4 of cgs. Its current lags
# gm and puts a right-half-plane zero near gm / (0.4 cgs), about 50 MHz for
# the pair, which costs the loops 7 deg to 25 deg at their crossing.
DRAIN_SHARE = 0.4

# inp on an ideal source
HELD = 1.0


def small_signal(found, parts, use):
    """Conductance and capacitance matrices of one amplifier in its use.

    The inverting input is the gate of MP1. With the loop open it is driven
    by a unit source (the column drive); closed, it is the node fb, which is
    out itself for the follower and the booster and the feedback divider's
    tap for the inverting stage. The gate of MP2 is inp, which the network
    of its source (a string or a divider) holds.
    """
    d = found["devices"]
    source = use.get("source") or {"nodes": (), "g": [("inp", None, HELD)], "c": []}
    names = NODES + tuple(source["nodes"])
    index = {name: number for number, name in enumerate(names)}
    size = len(names)
    g = np.zeros((size, size))
    c = np.zeros((size, size))
    drive = np.zeros(size)
    drive_cap = np.zeros(size)

    def admit(matrix, a, b, value):
        for node in (a, b):
            if node is not None:
                matrix[index[node], index[node]] += value
        if a is not None and b is not None:
            matrix[index[a], index[b]] -= value
            matrix[index[b], index[a]] -= value

    def transfer(matrix, column, out_node, control, reference, value):
        """Current value (v(control) - v(reference)) leaving out_node to ground."""
        for node, sign in ((control, 1), (reference, -1)):
            if node is None:
                continue
            if node == "drive":
                column[index[out_node]] -= sign * value
            else:
                matrix[index[out_node], index[node]] += sign * value

    def channel(drain, gate, source, device, pfet):
        """Drain current of a device in saturation, lagging by its drain charge."""
        share = DRAIN_SHARE * device["cgs"]
        sign = -1 if pfet else 1
        control, reference = (source, gate) if pfet else (gate, source)
        for node, polarity in ((drain, sign), (source, -sign)):
            if node is not None:
                transfer(g, drive, node, control, reference, polarity * device["gm"])
                transfer(c, drive_cap, node, control, reference, -polarity * share)

    p1, p2, l1, l2 = d["MP1"], d["MP2"], d["ML1"], d["ML2"]
    gate = "drive" if use["open"] else "fb"

    # pair in its own well, so the gate's charge to the body also lands on src
    for device, drain, control in ((p1, "da", gate), (p2, "o1", "inp")):
        channel(drain, control, "src", device, True)
        admit(g, "src", drain, device["gds"])
        if control == "drive":
            admit(c, "src", None, device["cgg"] - device["cgd"])
            drive_cap[index["src"]] += device["cgg"] - device["cgd"]
        else:
            admit(c, "src", control, device["cgg"] - device["cgd"])
        admit(c, "src", drain, device["cdd"])
    admit(g, "src", None, d["MT"]["gds"])
    admit(c, "src", None, d["MT"]["cdd"])

    # mirror, second stage and compensation
    channel("da", "da", None, l1, False)
    admit(g, "da", None, l1["gds"])
    channel("o1", "da", None, l2, False)
    admit(g, "o1", None, l2["gds"])
    channel("out", "o1", None, d["MD"], False)
    admit(g, "out", None, d["MD"]["gds"] + d["MS"]["gds"])
    admit(g, "oz", "out", 1 / parts["rz"])
    admit(c, "da", None, l1["cgg"] + l2["cgg"])
    admit(c, "o1", None, d["MD"]["cgs"] + l2["cdd"])
    admit(c, "o1", "out", d["MD"]["cgd"] + d["MD"]["overlap"])
    admit(c, "o1", "oz", parts["cc"])
    admit(c, "out", None, use["load"] + d["MD"]["cdd"] + d["MS"]["cdd"])

    # source of the non-inverting input
    for a, b, value in source["g"]:
        admit(g, a, b, value)
    for a, b, value in source["c"]:
        admit(c, a, b, value)

    # return path to the inverting input
    if use["kind"] == "inverting":
        admit(g, "fb", None, 1 / parts["r1"])
        admit(g, "fb", "out", 1 / parts["r2"])
        admit(c, "fb", "out", parts["cf"])
        admit(c, "fb", None, parts["ends"])
    else:
        admit(g, "fb", "out", 1e3)
    if use["open"]:
        # the open loop leaves MP1's gate on the drive; fb keeps its load
        admit(c, "fb", None, p1["cgg"] - p1["cgd"])
    return g, c, drive, drive_cap, index


def loop_gain(found, parts, use, frequencies):
    """Loop gain at each frequency, broken at the gate of MP1."""
    g, c, drive, drive_cap, index = small_signal(found, parts, dict(use, open=True))
    fb = index["fb"]
    values = []
    for frequency in frequencies:
        omega = 2j * math.pi * frequency
        matrix = g + omega * c
        rhs = drive + omega * drive_cap
        voltages = np.linalg.solve(matrix, rhs)
        values.append(-voltages[fb])
    return np.array(values)


def loop_figures(found, parts, use):
    frequencies = np.logspace(0, 10, 2001)
    gain = loop_gain(found, parts, use, frequencies)
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise SizerError(f"{use['kind']} loop: no unity crossing between 1 Hz and 10 GHz")
    above = np.flatnonzero(magnitude < 1)[0]
    low, high = frequencies[above - 1], frequencies[above]
    unity = brentq(lambda f: abs(loop_gain(found, parts, use, [f])[0]) - 1, low, high,
                   xtol=1.0)
    phase = math.degrees(np.angle(loop_gain(found, parts, use, [unity])[0]))
    margin = 180 + phase
    if margin > 180:
        margin -= 360
    return {"dc_db": 20 * math.log10(magnitude[0]), "unity": unity, "margin": margin}


def kick(found, parts, use, charge):
    """Peak deviation and recovery time of out after a charge pulse into it."""
    g, c, _, _, index = small_signal(found, parts, dict(use, open=False))
    size = len(index)
    out = index["out"]
    injected = np.zeros(size)
    injected[out] = charge / KICK_WIDTH
    inverse = np.linalg.inv(c)
    system = -inverse @ g
    step = 0.05e-9
    propagate = expm(system * step)
    forced = np.linalg.solve(system, (propagate - np.eye(size)) @ (inverse @ injected))
    voltages = np.zeros(size)
    trace = []
    for count in range(int(5e-6 / step)):
        voltages = propagate @ voltages + (forced if count * step < KICK_WIDTH else 0)
        trace.append(voltages[out])
    trace = np.abs(np.array(trace))
    peak = float(trace.max())
    outside = np.flatnonzero(trace > RECOVERY_BAND)
    if outside.size and outside[-1] == trace.size - 1:
        raise SizerError(f"{use['kind']} kick of {charge * 1e15:g} fC: not back within "
                         f"{RECOVERY_BAND * 1e3} mV in 5 us")
    back = (outside[-1] + 1) * step if outside.size else 0.0
    return {"peak": peak, "recovery": back}


def drive_error(tables, sized, point, found):
    """Follower error while it sources and sinks its load currents.

    The driver's current moves by the load, so o1 moves by the change of the
    driver's vgs. The error is the difference of da and o1 over the first
    stage's gain, which also holds the amplifier's systematic offset with
    no load.
    """
    d = found["devices"]
    nfet = tables.get("nfet", point)
    driver = sized["devices"]["driver"]
    first = d["MP1"]["gm"] / (d["MP2"]["gds"] + d["ML2"]["gds"])
    errors = {}
    for kind, sign in (("source", -1), ("sink", 1)):
        current = d["MD"]["id"] + sign * DRIVE[kind]
        o1 = at_current(nfet, driver, current, d["MD"]["vds"])["vgs"]
        errors[kind] = abs(d["ML1"]["vgs"] - o1) / first
    return errors


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------

def tap_parts(sized, point, found, copy=None):
    """Passives of a tap stage, on a compensation of the copy's where copy is plus or minus."""
    operating = sized["operating"]
    width = operating["resistor_w"]
    unit = dividers.resistance(operating["tap_w"], operating["unit_l"], point, tc=False)
    units = round(1 / operating["alpha"])
    ends = 2 * dividers.end_capacitance(operating["tap_w"], operating["unit_l"], point)
    prefix = f"copy_{copy}_" if copy else ""
    return {"rz": resistance(operating[prefix + "rz_l"], width, point),
            "cc": mim_cap(operating[prefix + "cc_side"], point),
            "cf": mim_cap(operating["cf_side"], point),
            "unit": unit, "r1": units * unit, "r2": unit, "ends": ends}


def input_capacitance(found, parts):
    """Load of the inverting input on its feedback node, with the source half held."""
    pair = found["devices"]["MP1"]
    return pair["cgs"] / 2 + pair["cgd"] + parts["ends"]


def string_source(sized, point, name, half_gate):
    """The reference string as the source of a gate on one of its taps.

    Every tap is a node with the end capacitance of the segments on either
    side. The followers of vb, rlo and rhi each load their tap with half
    their pair's gate capacitance, since their common source sits midway
    between the tap and the held output.
    """
    operating = sized["operating"]
    width = operating["string_w"]
    lengths = [operating[f"string_{level}_l"] for level in LEVELS + ("top",)]
    nodes = [f"string_{level}" for level in LEVELS]
    ends = [None] + nodes + [None]
    g, c = [("inp", f"string_{name}", HELD)], []
    for low, high, length in zip(ends, ends[1:], lengths):
        g.append((low, high, 1 / dividers.resistance(width, length, point, tc=False)))
        cap = dividers.end_capacitance(width, length, point)
        c += [(node, None, cap) for node in (low, high) if node is not None]
    c += [(f"string_{level}", None, half_gate) for level in ("vb", "rlo", "rhi")]
    return {"nodes": tuple(nodes), "g": g, "c": c}


def uses(sized, parts, point, found):
    """Loops as the loop benches close them, and taps as the kick bench drives them.

    The follower runs from the vcm tap of the string and the inverting stage
    from vp; the booster's rhi is a follower output and counts as held. The
    kick bench puts no load on yp and ym, and the follower of yp runs from
    the divider between y and the vb follower.
    """
    operating = sized["operating"]
    units = round(1 / operating["alpha"])
    pair = found["devices"]["MP2"]
    half_gate = (pair["cgg"] - pair["cgd"]) / 2
    divider = {"nodes": (), "g": [("inp", None, units / ((units - 1) * parts["unit"]))],
               "c": [("inp", None, parts["ends"])]}
    vp = string_source(sized, point, "vp", half_gate)
    return {
        "follower": {"kind": "follower", "load": operating["load"],
                     "source": string_source(sized, point, "vcm", half_gate)},
        "inverting": {"kind": "inverting", "load": operating["load"], "source": vp},
        "booster": {"kind": "booster", "load": operating["gate_load"], "source": None},
        "kick_plus": {"kind": "follower", "load": 0.0, "source": divider},
        "kick_minus": {"kind": "inverting", "load": 0.0, "source": vp},
    }


# ----------------------------------------------------------------------------
# Copy of the tap stage in the readout's loop
# ----------------------------------------------------------------------------

def copy_of(sized):
    """The sized tap with the copy's tail and load in place of the tap's."""
    devices = dict(sized["devices"], tail=sized["devices"]["fb_tail"],
                   load=sized["devices"]["fb_load"])
    return dict(sized, devices=devices)


def copy_levels(operating, vdd):
    """Inputs and outputs of the copy's two amplifiers with out at COPY_LEVEL."""
    ideal = level_values(operating, vdd)
    alpha = operating["alpha"]
    return {"plus": alpha * COPY_LEVEL + (1 - alpha) * ideal["vb"],
            "vp": ideal["vp"], "minus": (1 + alpha) * ideal["vp"] - alpha * COPY_LEVEL}


def pair_load(tables, sized, point):
    """Gate of one readout pair device with the other gate held.

    The common source moves by half the gate's swing, so half the
    gate-to-channel capacitance loads the copy's output, and all of the
    gate-to-drain.
    """
    pair = sized["devices"]["readout_pair"]
    device = at_current(tables.get("pfet", point), pair, sized["operating"]["readout_current"])
    return (device["cgg"] - device["cgd"]) / 2 + device["cgd"]


def copy_loops(tables, sized, point):
    """Loop figures of the copy's follower and inverting stage on the readout's pairs."""
    levels = copy_levels(sized["operating"], POINTS[point][1])
    load = pair_load(tables, sized, point)
    figures = {}
    for name, side in COPY_USES.items():
        found = copy_point(tables, sized, point, side, levels)
        parts = tap_parts(sized, point, found, copy=side)
        closed = uses(sized, parts, point, found)
        use = closed["kick_plus" if side == "plus" else "inverting"]
        figures[name] = loop_figures(found, parts, dict(use, load=load))
    return figures, load


def copy_point(tables, sized, point, side, levels):
    """Operating point of the copy's follower (plus) or inverting stage (minus)."""
    if side == "plus":
        return amp_point(tables, copy_of(sized), point, levels["plus"])
    return amp_point(tables, copy_of(sized), point, levels["vp"], out=levels["minus"])


# ----------------------------------------------------------------------------
# Level amplifiers of the servo bias
# ----------------------------------------------------------------------------

def servo_point(tables, sized, point, gate_level):
    """Operating point of a servo level amplifier: inputs at rhi, output on the follower's gate."""
    vdd = POINTS[point][1]
    rhi = level_values(sized["operating"], vdd)["rhi"]
    return amp_point(tables, sized, point, rhi, out=gate_level * vdd / NOMINAL_VDD)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def input_offset(found, devices, matching):
    """Sigma of the input offset from the pair and the mirror load."""
    pair, load = found["devices"]["MP1"], found["devices"]["ML1"]
    referred = threshold_sigma(devices["load"], matching) * load["gm"] / pair["gm"]
    return math.sqrt(2 * threshold_sigma(devices["pair"], matching) ** 2 + 2 * referred ** 2)


def ratio_sigma(sized):
    """Sigma of alpha as a ratio of unit counts, for the divider and for R2/R1."""
    operating = sized["operating"]
    unit = dividers.unit_mismatch(operating["tap_w"], operating["unit_l"])
    units = round(1 / operating["alpha"])
    alpha = operating["alpha"]
    divider = alpha * (1 - alpha) * unit * math.sqrt(1 + 1 / (units - 1))
    inverting = alpha * unit * math.sqrt(1 + 1 / units)
    return divider, inverting


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def compensation(found, unity, zero_factor, devices, resistor_w):
    """Miller capacitor side for a unity-gain frequency and a zero resistor of zero_factor / gm6."""
    cc = found["devices"]["MP1"]["gm"] / (2 * math.pi * unity) - \
        OVERLAP["nfet"] * devices["driver"]["w"] - found["devices"]["MD"]["cgd"]
    return (mim_side(max(cc, 0.0)),
            resistor_length(zero_factor / found["devices"]["MD"]["gm"], resistor_w))


def size_tap(targets, tables):
    amplifier, levels, tap = targets["amplifier"], targets["levels"], targets["tap"]
    groups = amplifier["devices"]
    point = amplifier["corner"]
    vdd = POINTS[point][1]
    nfet = tables.get("nfet", point)

    devices = {name: dict(groups[name]) for name in ("nbias", "pbias", "pair", "load")}
    for name, entry in devices.items():
        check_finger(name, finger(entry))
    ib = amplifier["bias_current"]
    devices["tail"] = mirror_member("tail", devices["pbias"], amplifier["tail_current"], ib)
    # the copy in the readout's loop repeats the tail's and the load's fingers
    scale = amplifier["readout_scale"]
    if abs(scale - round(scale)) > 1e-9:
        raise SizerError(f"[amplifier].readout_scale = {scale} is not a whole number")
    scale = round(scale)
    devices["fb_tail"] = mirror_member("fb_tail", devices["pbias"],
                                       scale * amplifier["tail_current"], ib)
    devices["fb_load"] = dict(devices["load"], nf=scale * devices["load"]["nf"],
                              w=round(scale * devices["load"]["w"], 2))
    devices["readout_pair"] = dict(targets["readout"]["pair"])
    devices["source"] = mirror_member("source", devices["pbias"], amplifier["output_current"], ib)
    output = devices["source"]["nf"] * ib / devices["pbias"]["nf"]
    out_level = amplifier["out_level"] * vdd / NOMINAL_VDD
    devices["driver"] = size_group("driver", groups["driver"], nfet, output, out_level)

    units = round(1 / levels["alpha"])
    unit_l = round(dividers.length_for(tap["resistor_w"], tap["unit_resistance"], "tt",
                                       tc=False), 2)
    operating = {"bias_current": ib, "alpha": levels["alpha"], "vcm": levels["vcm"],
                 "vr": levels["vr"], "load": amplifier["load"], "gate_load": amplifier["gate_load"],
                 "resistor_w": amplifier["resistor_w"], "tap_w": tap["resistor_w"],
                 "unit_l": unit_l, "units": units, "string_w": levels["string_w"],
                 "cc_side": 10.0, "rz_l": 10.0, "cf_side": 10.0,
                 "readout_current": targets["readout"]["pair_current"]}
    sized = {"cell": "tap", "devices": devices, "operating": operating}

    # compensation from the unity-gain frequency at the sizing corner
    found = amp_point(tables, sized, point, level_values(levels, vdd)["vcm"])
    operating["cc_side"], operating["rz_l"] = compensation(
        found, amplifier["unity"], amplifier["zero_factor"], devices, amplifier["resistor_w"])
    parts = tap_parts(sized, point, found)
    operating["cf_side"] = mim_side(tap["feedback_factor"] * input_capacitance(found, parts))

    # each of the copy's amplifiers from its own gm1 and gm6
    inputs = copy_levels(operating, vdd)
    for side in COPY_USES.values():
        found = copy_point(tables, sized, point, side, inputs)
        operating[f"copy_{side}_cc_side"], operating[f"copy_{side}_rz_l"] = compensation(
            found, targets["copy"][f"{side}_unity"], targets["copy"][f"{side}_zero_factor"],
            devices, amplifier["resistor_w"])

    # the servo bias's level amplifiers from gm1 and gm6 at rhi
    servo = targets["servo"]
    found = servo_point(tables, sized, point, servo["gate_level"])
    operating["servo_cc_side"], operating["servo_rz_l"] = compensation(
        found, servo["unity"], servo["zero_factor"], devices, amplifier["resistor_w"])
    operating["servo_gate_level"] = servo["gate_level"]

    lengths = size_string(levels)
    for name, length in zip(LEVELS + ("top",), lengths):
        operating[f"string_{name}_l"] = length
    return sized


# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

def predict(tables, sized, matching):
    operating, devices = sized["operating"], sized["devices"]
    alpha = operating["alpha"]
    lengths = [operating[f"string_{name}_l"] for name in LEVELS + ("top",)]
    divider_sigma, inverting_sigma = ratio_sigma(sized)
    figures = {"points": {}}
    for point in POINTS:
        vdd = POINTS[point][1]
        ideal = level_values(operating, vdd)
        string, string_current = string_levels(lengths, operating["string_w"], point)
        found = amp_point(tables, sized, point, ideal["vcm"])
        parts = tap_parts(sized, point, found)
        d = found["devices"]
        gain = d["MP1"]["gm"] / (d["MP1"]["gds"] + d["ML1"]["gds"]) * \
            d["MD"]["gm"] / (d["MD"]["gds"] + d["MS"]["gds"])
        ro = 1 / (d["MD"]["gds"] + d["MS"]["gds"])
        beta_inverting = parts["r1"] / (parts["r1"] + parts["r2"])
        ro_inverting = 1 / (1 / ro + 1 / (parts["r1"] + parts["r2"]))
        rout_plus = ro / (1 + gain)
        # the divider loads the output, and with it the gain around the loop
        rout_minus = ro_inverting / (1 + gain * ro_inverting / ro * beta_inverting)
        closed = uses(sized, parts, point, found)
        loops = {name: loop_figures(found, parts, closed[name]) for name in USES}
        copy, readout_load = copy_loops(tables, sized, point)
        loops.update(copy)
        sigma = input_offset(found, devices, matching)
        middle = vdd / 2
        plus_sigma = math.hypot(sigma, divider_sigma * (middle - ideal["vb"]))
        minus_sigma = math.hypot((1 + alpha) * sigma, inverting_sigma * (middle - ideal["vp"]))
        kicks = {}
        for charge in KICKS:
            tag = f"{charge * 1e15:g}fc"
            kicks[f"plus_{tag}"] = kick(found, parts, closed["kick_plus"], charge)
            kicks[f"minus_{tag}"] = kick(found, parts, closed["kick_minus"], charge)
        ends = {tag: amp_point(tables, sized, point, level * vdd / NOMINAL_VDD)
                for tag, level in DRIVE_LEVELS}
        low, high = ends["low"], ends["high"]
        resistor_current = max(abs(y - ideal["vb"]) for y in CONSEQUENTS) / \
            (round(1 / alpha) * parts["unit"])
        figures["points"][point] = {
            "vdd": vdd, "levels": string, "ideal_levels": ideal,
            "level_error_mv": {name: (string[name] - ideal[name]) * 1e3 for name in LEVELS},
            "gain_db": 20 * math.log10(gain),
            "loops": {name: {"dc_db": entry["dc_db"], "unity_mhz": entry["unity"] / 1e6,
                             "margin_deg": entry["margin"]} for name, entry in loops.items()},
            "rout_plus_ohm": rout_plus, "rout_minus_ohm": rout_minus,
            "rout_plus_pct": rout_plus * pass_conductance(vdd) * 100,
            "rout_minus_pct": rout_minus * pass_conductance(vdd) * 100,
            "rout_ratio": rout_minus / rout_plus,
            "offset_input_mv": sigma * 1e3, "offset_plus_mv": plus_sigma * 1e3,
            "offset_minus_mv": minus_sigma * 1e3,
            "offset_difference_mv": math.hypot(plus_sigma, minus_sigma) * 1e3,
            "kicks": {name: {"peak_mv": entry["peak"] * 1e3, "recovery_ns": entry["recovery"] * 1e9}
                      for name, entry in kicks.items()},
            "amplifier_supply_ua": found["supply"] * 1e6,
            "tap_supply_ua": 2 * found["supply"] * 1e6,
            "reference_supply_ua": (3 * found["supply"] + found["bias_supply"]
                                    + string_current) * 1e6,
            "string_current_ua": string_current * 1e6,
            "resistor_current_ua": resistor_current * 1e6,
            "drive_mv": {tag: {kind: error * 1e3 for kind, error in
                               drive_error(tables, sized, point, entry).items()}
                         for tag, entry in ends.items()},
            "common_source_v": {"low": low["source"], "high": high["source"]},
            "tail_headroom_v": vdd - high["source"] - d["MT"]["vdsat"],
            "first_stage_v": found["first"],
            "gm1_us": d["MP1"]["gm"] * 1e6, "gm6_us": d["MD"]["gm"] * 1e6,
            "cc_ff": parts["cc"] * 1e15, "cf_ff": parts["cf"] * 1e15,
            "input_ff": input_capacitance(found, parts) * 1e15,
            "copy_cc_ff": {side: mim_cap(operating[f"copy_{side}_cc_side"], point) * 1e15
                           for side in COPY_USES.values()},
            "readout_load_ff": readout_load * 1e15,
        }
    gate = sum(devices[name]["w"] * devices[name]["l"] for name in ("pair", "load"))
    figures["pair_gate_um2"] = devices["pair"]["w"] * devices["pair"]["l"]
    figures["offset_gate_um2"] = 2 * gate
    figures["vth_pair_mv"] = threshold_sigma(devices["pair"], matching) * 1e3
    figures["vth_load_mv"] = threshold_sigma(devices["load"], matching) * 1e3
    figures["divider_alpha_sigma"] = divider_sigma
    figures["inverting_alpha_sigma"] = inverting_sigma
    return figures


def predictions(tables, sized):
    found = Predictions("tap")
    for corner in CI_CORNERS:
        level = level_values(sized["operating"], POINTS[corner][1])["vcm"]
        point = amp_point(tables, sized, corner, level)
        for name, entry in point["devices"].items():
            found.device(corner, "mid", name, entry)
        found.add(corner, "mid", "current", "supply", point["supply"])
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(targets_path, out_dir, tables_root=gmid.TABLES, models_path=MODELS):
    targets = read_targets(targets_path)
    tables = Tables(tables_root)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    sized = size_tap(targets, tables)
    study = predict(tables, sized, kit_matching(models_path))
    write_sizing(out_dir / "tap.json", "tap", sized["devices"], sized["operating"],
                 Path(targets_path).name)
    write_predictions(out_dir / "tap.predicted.json", predictions(tables, sized))
    (out_dir / "tap.study.json").write_text(json.dumps(study, indent=1) + "\n")
    return sized, study


def print_summary(results):
    sized, study = results
    for point in CI_CORNERS:
        entry = study["points"][point]
        loops = ", ".join(f"{name} {value['unity_mhz']:.1f} MHz {value['margin_deg']:.0f} deg"
                          for name, value in entry["loops"].items())
        print(f"tap {point}: gain {entry['gain_db']:.1f} dB, {loops}, Rout "
              f"{entry['rout_plus_pct']:.3f}% / {entry['rout_minus_pct']:.3f}%, offset "
              f"{entry['offset_input_mv']:.2f} mV, supply {entry['amplifier_supply_ua']:.2f} uA")


def main(argv=None):
    return command("daysizer.sizer.taps", "tap", run, argv, report=print_summary)


if __name__ == "__main__":
    sys.exit(main())

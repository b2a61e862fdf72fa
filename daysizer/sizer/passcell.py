# ============================================================================
# passcell.py    pass-conductance rule of DEFUZZ, sized from the tables
# ============================================================================

import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from daysizer import gmid, model, surface
from daysizer.sizer.common import (CI_CORNERS, POINTS, Predictions, SizerError, Tables, _group,
                                    _value, bias, check_finger, greatest, settle,
                                    write_predictions, write_sizing)
from daysizer.sizer.common import MODELS, area_rollup, command, kit_matching, read_toml
from daysizer.sizer.common import section_table

ROOT    = Path(__file__).resolve().parent.parent.parent
SURFACE = ROOT / "tests" / "cases" / "surface_points.csv"

SECTIONS = {
    "rule":  {"corner", "conductance", "vr", "vcm", "alpha", "margin", "amplifier_input"},
    "servo": {"tail_current", "output_current", "capacitor"},
}
GROUPS = ("pass", "servo_in", "servo_load", "servo_gain", "servo_tail", "servo_source")
FIXED  = GROUPS[1:]

# instances of each group in one rule, as the template draws them
INSTANCES  = {"pass": ("PP", "PM", "R"), "servo_in": ("I1", "I2"), "servo_load": ("L1", "L2"),
              "servo_gain": ("G",), "servo_tail": ("T",), "servo_source": ("S",)}
CAPACITORS = ("C",)
GROUP_OF   = {name: group for group, names in INSTANCES.items() for name in names}
RULES      = 9

# tabulated VDS used between source and drain, and the window over which a
# conductance is read as the benches read it
KNOTS = (0.01, 0.025, 0.05, 0.1, 0.15)
STEP  = 0.005

LINEARITY_LEVELS = (0.1, 0.25, 0.5)
CHIP_TEST        = model.CONSEQUENTS

# an idle replica carries only the leakage of its activation source, taken as
# this fraction of full scale
IDLE = 1e-4

# threshold matching constants of the kit in V um. The kit carries no
# mobility or oxide term for these devices, whose deltox lines are commented out.

# MIM capacitor of the kit in F/um2, on the drawn side grown by its edge in um
MIM_DENSITY = 2.0e-15
MIM_EDGE    = 0.15

# the servo's output stage keeps this much above its saturation voltage
SOURCE_MARGIN = 0.05

# the loop gain is read at this frequency, where the break in the loop
# bench is already open
LOOP_LOW = 1e4

# a falling rule has settled F to 1% of the step once its weight is this
# fraction of the full weight beside one rule at full scale, y9 - y1 being 1 V
FALL_LEVEL = 0.005


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def read_targets(path):
    path = Path(path)
    data = read_toml(path)

    unknown = set(data) - set(SECTIONS) - {"devices"}
    if unknown:
        raise SizerError(f"{path.name}: unknown sections {sorted(unknown)}")
    targets = {}
    for section, keys in SECTIONS.items():
        table, where = section_table(data, section, keys, path)
        entry = {}
        for key in sorted(keys):
            if key == "corner":
                entry[key] = _value(table, key, where, str)
                if entry[key] not in POINTS:
                    raise SizerError(f"{where}.corner: {entry[key]!r} is not one of "
                                     f"{tuple(POINTS)}")
            else:
                entry[key] = _value(table, key, where)
        targets[section] = entry

    devices = data.get("devices")
    where = f"{path.name}: [devices]"
    if not isinstance(devices, dict):
        raise SizerError(f"{where} is missing")
    if set(devices) != set(GROUPS):
        raise SizerError(f"{where}: device groups {sorted(devices)} differ from {sorted(GROUPS)}")
    targets["devices"] = {name: _group(devices[name], f"{where}.{name}", False)
                          for name in GROUPS}
    for name in FIXED:
        if "w" not in targets["devices"][name]:
            raise SizerError(f"{where}.{name}: needs its width w")
    if "w" in targets["devices"]["pass"]:
        raise SizerError(f"{where}.pass: w is set by the sizer from the gate headroom")

    rule = targets["rule"]
    if not 0.02 <= rule["vr"] <= 0.05:
        raise SizerError(f"{path.name}: [rule].vr must lie within 20 mV to 50 mV")
    if rule["alpha"] > KNOTS[-1] or rule["vcm"] < rule["alpha"] * 0.5 + rule["vr"]:
        raise SizerError(f"{path.name}: [rule] taps leave the range the pass devices are read over")
    return targets


# ----------------------------------------------------------------------------
# Pass device
# ----------------------------------------------------------------------------

class Channel:
    """A linear-region nfet read from the tables at its own VGS, VDS and VSB.

    The current between two terminals is read with the lower one as source, so
    source and drain may swap and a device at y = s carries nothing. Between the
    tabulated VDS the chord conductance ID/VDS is interpolated as a quadratic in
    its logarithm, which holds the weak-inversion form within 0.2% below 50 mV;
    plain interpolation of ID there is 5% off, and integrating the 10 mV
    conductance along the channel misses the model's own VDS dependence by 5%
    over a 50 mV replica.
    """

    def __init__(self, table, device):
        self.table = table
        self.device = device

    def current(self, gate, start, end):
        """Current through the channel from start to end; arrays broadcast."""
        gate, start, end = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                                 for value in (gate, start, end)))
        source = np.minimum(start, end)
        drain = np.abs(start - end)
        if np.any(drain > KNOTS[-1]):
            raise SizerError(f"a pass device sees {drain.max():.3f} V, beyond the "
                             f"{KNOTS[-1]} V read here")
        first = np.where(drain <= KNOTS[2], 0, np.where(drain <= KNOTS[3], 1, 2))
        knots = np.asarray(KNOTS)[first[..., None] + np.arange(3)]
        vgs = np.clip(gate - source, gmid.VGS[0], gmid.VGS[-1])[..., None]
        device = self.device
        density = self.table.lookup("id_w", device["l"], device["w"] / device["nf"],
                                    vgs + 0 * knots, knots, source[..., None] + 0 * knots)
        chord = np.log(np.maximum(density, gmid.ID_FLOOR) / knots)
        value = np.zeros(drain.shape)
        for j in range(3):
            term = chord[..., j]
            for k in range(3):
                if k != j:
                    term = term * (drain - knots[..., k]) / (knots[..., j] - knots[..., k])
            value = value + term
        current = np.exp(value) * drain * device["w"] * np.sign(start - end)
        return float(current) if current.ndim == 0 else current

    def conductance(self, gate, level):
        """Conductance over a window of STEP centred on a level, as the benches read it."""
        return self.current(gate, level + STEP / 2, level - STEP / 2) / STEP

    def gate_for(self, current, low, high):
        """Gate at which the replica from low to high carries the current."""
        top = gmid.VGS[-1] + low
        if self.current(top, high, low) < current:
            raise SizerError(f"replica of W/L {self.device['w']}/{self.device['l']} cannot carry "
                             f"{current:.3g} A at {self.table}")
        return brentq(lambda gate: self.current(gate, high, low) - current, low, top, xtol=1e-7)


def settle_node(channel, gates, taps):
    """Node at which the pass devices of one side carry no net current."""
    gates, taps = np.asarray(gates, dtype=float), np.asarray(taps, dtype=float)

    def balance(node):
        return float(np.sum(channel.current(gates, taps, node)))

    return brentq(balance, taps.min(), taps.max() + 1e-9, xtol=1e-10)


# ----------------------------------------------------------------------------
# Nine-rule network
# ----------------------------------------------------------------------------

class Network:
    """The nine differential pass pairs at one point, each gate from its replica."""

    def __init__(self, tables, point, device, rule):
        self.rule = rule
        self.channel = Channel(tables.get("nfet", point), device)
        self.low = rule["vcm"] - rule["vr"] / 2
        self.high = rule["vcm"] + rule["vr"] / 2
        self.full_scale = rule["conductance"] * rule["vr"]
        self.replica = self.channel
        self._gates = {}

    def gate(self, activation):
        key = round(float(activation), 9)
        if key not in self._gates:
            self._gates[key] = self.replica.gate_for(key * self.full_scale, self.low, self.high)
        return self._gates[key]

    def weight(self, activation):
        """Conductance of a pass device at the centre of the window."""
        return float(self.channel.conductance(self.gate(activation), self.rule["vcm"]))

    def output(self, activations, consequents=CHIP_TEST):
        """F at the external scale, (s+ - s-) / 2 alpha."""
        active = [(a, y) for a, y in zip(activations, consequents) if a > 0]
        if not active:
            raise SizerError("no active rule, the summing nodes float")
        gates = [self.gate(a) for a, _ in active]
        levels = np.array([y for _, y in active])
        vcm, alpha = self.rule["vcm"], self.rule["alpha"]
        plus = settle_node(self.channel, gates, vcm + alpha * levels)
        minus = settle_node(self.channel, gates, vcm - alpha * levels)
        return (plus - minus) / (2 * alpha)


def surface_error(network, points):
    """Largest |F - ideal| over the points, with its place and every F."""
    found = []
    for x1, x2, activations, ideal in points:
        found.append({"x1": x1, "x2": x2, "ideal": ideal, "f": network.output(activations)})
    worst = max(found, key=lambda entry: abs(entry["f"] - entry["ideal"]))
    return worst, found


def linearity(network):
    """Weight at a fraction of full scale over that fraction of the full weight, less one."""
    full = network.weight(1.0)
    return {level: network.weight(level) / (level * full) - 1 for level in LINEARITY_LEVELS}


# ----------------------------------------------------------------------------
# Pass device width from the gate headroom
# ----------------------------------------------------------------------------

def servo_top(tables, point, devices, servo):
    """Highest gate at which the servo's output source keeps saturation."""
    vdd = POINTS[point][1]
    pfet = tables.get("pfet", point)
    source = bias(pfet, devices["servo_source"], servo["output_current"], 0.3)
    return vdd - source["vdsat"] - SOURCE_MARGIN


def full_scale_gate(tables, point, device, rule):
    return Network(tables, point, device, rule).gate(1.0)


def size_pass(tables, devices, targets):
    """Width at which the full-scale gate sits the margin under the servo's top
    at the sizing point and its crossing at the same supply."""
    rule, servo = targets["rule"], targets["servo"]
    group = targets["devices"]["pass"]
    sizing_points = [point for point in POINTS if POINTS[point][:2] == POINTS[rule["corner"]][:2]]

    def shortfall(width, point):
        trial = {"type": group["type"], "w": width * group["nf"], "l": group["l"], "nf": group["nf"]}
        top = servo_top(tables, point, devices, servo)
        try:
            return top - rule["margin"] - full_scale_gate(tables, point, trial, rule)
        except SizerError:
            return -1.0

    low, high = gmid.WIDTHS[0], gmid.WIDTHS[-1]
    widths = {}
    for point in sizing_points:
        if shortfall(high, point) < 0:
            raise SizerError(f"pass: even {high} um fingers need a gate above the servo's range "
                             f"at {point}")
        widths[point] = low if shortfall(low, point) > 0 else brentq(
            lambda width: shortfall(width, point), low, high, xtol=1e-4)
    binding, width = greatest(widths)
    # round up, so that the gate stays under its target
    finger = check_finger("pass", math.ceil(width * 100 - 1e-6) / 100)
    return ({"type": group["type"], "w": round(finger * group["nf"], 2), "l": group["l"],
             "nf": group["nf"]}, binding)


# ----------------------------------------------------------------------------
# Servo operating point
# ----------------------------------------------------------------------------

def servo_point(tables, point, devices, rule, servo, gate):
    """Every device of one rule with the replica at the given gate."""
    vdd = POINTS[point][1]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    half = servo["tail_current"] / 2
    low, high = rule["vcm"] - rule["vr"] / 2, rule["vcm"] + rule["vr"] / 2

    diode = bias(nfet, devices["servo_load"], half)
    stage = bias(nfet, devices["servo_gain"], servo["output_current"], gate)

    def step(tail):
        entry = bias(pfet, devices["servo_in"], half, tail - diode["vgs"])
        return high + entry["vgs"], entry

    tail, input_diode = settle(step, high + 0.8, f"servo tail at {point}")
    found = {
        "R":  replica_point(nfet, devices["pass"], gate, low, high),
        "T":  bias(pfet, devices["servo_tail"], servo["tail_current"], vdd - tail),
        "I1": input_diode,
        "I2": bias(pfet, devices["servo_in"], half, tail - stage["vgs"]),
        "L1": diode,
        "L2": bias(nfet, devices["servo_load"], half, stage["vgs"]),
        "G":  stage,
        "S":  bias(pfet, devices["servo_source"], servo["output_current"], vdd - gate),
    }
    return found, tail


def replica_point(table, device, gate, low, high):
    args = (device["l"], device["w"] / device["nf"], gate - low, high - low, low)
    current = table.lookup("id_w", *args) * device["w"]
    gm_id = table.lookup("gm_id", *args)
    return {"type": device["type"], "vgs": gate - low, "vds": high - low, "vsb": low,
            "id": current, "gm": gm_id * current, "gm_id": gm_id,
            "gds": table.lookup("gds_id", *args) * current}


# ----------------------------------------------------------------------------
# Mismatch by hand
# ----------------------------------------------------------------------------

def threshold_sigma(device, matching):
    """Sigma of one device's threshold from the kit's matching constant."""
    w, l = device["w"], device["l"]
    sigma = matching[device["type"]] / math.sqrt(w * l)
    if device["type"] == "nfet":
        # the nfet_01v8 model scales its whole threshold term, mismatch included
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def servo_offset_sigma(tables, point, devices, servo, matching):
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    half = servo["tail_current"] / 2
    inputs = bias(pfet, devices["servo_in"], half, 0.4)
    loads = bias(nfet, devices["servo_load"], half)
    referred = threshold_sigma(devices["servo_load"], matching) * loads["gm"] / inputs["gm"]
    return math.sqrt(2 * threshold_sigma(devices["servo_in"], matching) ** 2 + 2 * referred ** 2)


def conductance_spread(network, activation, offset_sigma, pass_sigma):
    """Relative sigma of one pass device's conductance at an activation, split in the
    part common to the pair (replica and servo) and the device's own part."""
    gate = network.gate(activation)
    vcm = network.rule["vcm"]
    channel = network.channel
    shift = 1e-3
    nominal = float(channel.conductance(gate, vcm))
    per_volt = (float(channel.conductance(gate + shift, vcm)) - nominal) / shift / nominal

    # the servo's offset raises the replica's drain and lowers the gate
    moved = channel.gate_for(activation * network.full_scale, network.low, network.high + shift)
    per_offset = (float(channel.conductance(moved, vcm)) - nominal) / shift / nominal

    common = math.hypot(per_volt * pass_sigma, per_offset * offset_sigma)
    own = abs(per_volt) * pass_sigma
    return {"common": common, "own": own, "device": math.hypot(common, own),
            "per_volt": per_volt, "per_offset": per_offset}


def spread_at_equal(spread, consequents=CHIP_TEST):
    """Sigma of F at equal activations; each rule's pair halves its own part."""
    count = len(consequents)
    mean = sum(consequents) / count
    lever = math.sqrt(sum((y - mean) ** 2 for y in consequents)) / count
    return lever * math.hypot(spread["common"], spread["own"] / math.sqrt(2))


# ----------------------------------------------------------------------------
# Node, servo speed, supply and area
# ----------------------------------------------------------------------------

def node_capacitance(table, device, gate, idle_count, vcm, allowance):
    args = (device["l"], device["w"] / device["nf"])
    active = table.lookup("cdd_w", *args, gate - vcm, KNOTS[0], vcm) * device["w"]
    idle = table.lookup("cdd_w", *args, 0.0, KNOTS[0], vcm) * device["w"]
    return active + idle_count * idle + allowance


def gate_capacitance(table, device, gate, vcm):
    args = (device["l"], device["w"] / device["nf"], gate - vcm, KNOTS[0], vcm)
    return table.lookup("cgg_w", *args) * device["w"]


def capacitor_value(side):
    return MIM_DENSITY * (side + MIM_EDGE) ** 2


def servo_settling(tables, point, network, devices, servo):
    """1% settling of a rule stepped from off to full scale and back.

    On the rise the gate slews from where an idle replica sits to the supply,
    because the activation node runs high while the replica is off and the
    amplifier winds up. The first stage must then lift its output node back to
    the second stage's gate voltage with the small error the replica shows at
    a full gate, and the gate comes down from the supply with that error. The
    ringing of the loop where its phase margin is small is left out.
    """
    rule = network.rule
    vdd = POINTS[point][1]
    nfet = tables.get("nfet", point)
    gate = network.gate(1.0)
    found, _ = servo_point(tables, point, devices, rule, servo, gate)
    replica, stage = found["R"], found["G"]
    compensation = capacitor_value(servo["capacitor"])
    load = 3 * gate_capacitance(nfet, devices["pass"], gate, rule["vcm"]) + compensation
    slew = load * (vdd - network.gate(IDLE)) / servo["output_current"]

    # drain of the replica with the gate at the supply, and the first stage's pull
    def carried(drain):
        return network.channel.current(vdd, network.low + drain, network.low) - network.full_scale

    drain = brentq(carried, 1e-4, rule["vr"], xtol=1e-7)
    error = rule["vr"] - drain
    pull = servo["tail_current"] * math.tanh(error * found["I2"]["gm_id"] / 2)
    node = compensation + sum(device_capacitance(tables, point, devices, name, found[name], quantity)
                              for name, quantity in (("G", "cgg_w"), ("L2", "cdd_w"),
                                                     ("I2", "cdd_w")))
    windup = node * stage["vgs"] / pull

    loop = compensation * replica["gds"] / (found["I2"]["gm"] * replica["gm"])

    # from the supply the gate comes down with the error that the replica shows
    # there, which shrinks with the gate, so the descent is an exponential on the
    # chord; it ends once the weight is within 2%, which settles F to 1%
    excess = vdd - gate
    allowed = 0.02 * rule["vr"] * replica["gds"] / replica["gm"]
    chord = compensation * excess / (found["I2"]["gm"] * error)
    descent = chord * math.log(max(excess / allowed, 1.0))

    # on the fall edge the replica pulls its drain to rlo, so the first stage
    # pulls the gate down through the capacitor with the whole of vr
    fall_pull = servo["tail_current"] * math.tanh(rule["vr"] * found["I2"]["gm_id"] / 2)
    fall = compensation * (gate - network.gate(FALL_LEVEL)) / fall_pull
    return {"slew": slew, "windup": windup, "loop": loop, "descent": descent, "load": load,
            "compensation": compensation, "error": error, "fall": fall}


def servo_loop(tables, point, network, devices, servo, activation):
    """Loop gain, unity-gain frequency and phase margin of the servo by hand.

    The first stage integrates on the capacitor into the second stage, the
    replica turns the gate into a drain current, and the activation node turns
    that back into a voltage on its own capacitance and the replica's drain
    conductance. The split second-stage pole, its right-half-plane zero and
    the doublet of the mirror loads come on top.
    """
    rule = network.rule
    nfet = tables.get("nfet", point)
    gate = network.gate(activation)
    found, _ = servo_point(tables, point, devices, rule, servo, gate)
    replica, stage, entry = found["R"], found["G"], found["I2"]
    compensation = capacitor_value(servo["capacitor"])

    def output(name):
        return device_quantity(tables, point, devices, name, found[name], "gds_id") * \
            found[name]["id"]

    def capacitance(name, quantity):
        return device_capacitance(tables, point, devices, name, found[name], quantity)

    # gains
    first = entry["gm"] / (output("I2") + output("L2"))
    second = stage["gm"] / (output("G") + output("S"))
    direct = first * second * replica["gm"] / replica["gds"]
    dominant = entry["gm"] / (compensation * first * second)

    # poles and zeros
    activation_node = capacitance("I2", "cgs_w") / 2 + capacitance("R", "cdd_w")
    gate_node = (3 * gate_capacitance(nfet, devices["pass"], gate, rule["vcm"])
                 + capacitance("S", "cdd_w") + capacitance("G", "cdd_w"))
    first_node = capacitance("G", "cgg_w") + capacitance("I2", "cdd_w") + capacitance("L2", "cdd_w")
    split = stage["gm"] * compensation / (gate_node * first_node
                                          + compensation * (gate_node + first_node))
    poles = (replica["gds"] / activation_node, split)
    zero = stage["gm"] / compensation
    mirror = found["L1"]["gm"] / (capacitance("L1", "cgg_w") + capacitance("L2", "cgg_w"))

    def gain(omega):
        value = direct / (1 + 1j * omega / dominant) * (1 - 1j * omega / zero)
        value = value * (1 + 1j * omega / (2 * mirror)) / (1 + 1j * omega / mirror)
        for pole in poles:
            value = value / (1 + 1j * omega / pole)
        return value

    low, high = 1e3, 1e11
    at_low, at_high = abs(gain(low)), abs(gain(high))
    if not (math.isfinite(at_low) and math.isfinite(at_high)):
        raise SizerError(f"servo loop at {point}: the loop gain is not finite")
    if at_low < 1 or at_high > 1:
        raise SizerError(f"servo loop at {point}: no unity crossing between 1 krad/s and "
                         "100 Grad/s")
    crossing = brentq(lambda omega: math.log(abs(gain(omega))), low, high, xtol=1e-3)
    margin = 180 + math.degrees(np.angle(gain(crossing)))
    if margin > 180:
        margin -= 360
    return {"dc_gain": 20 * math.log10(direct),
            "gain_low": 20 * math.log10(abs(gain(2 * math.pi * LOOP_LOW))),
            "unity": crossing / (2 * math.pi),
            "margin": margin, "activation_pole": poles[0] / (2 * math.pi),
            "gate_pole": poles[1] / (2 * math.pi), "mirror_pole": mirror / (2 * math.pi),
            "activation_node": activation_node}


def device_quantity(tables, point, devices, name, entry, quantity):
    return device_capacitance(tables, point, devices, name, entry, quantity) / \
        devices[GROUP_OF[name]]["w"]


def device_capacitance(tables, point, devices, name, entry, quantity):
    device = devices[GROUP_OF[name]]
    table = tables.get(device["type"], point)
    args = (device["l"], device["w"] / device["nf"], entry["vgs"], max(entry["vds"], KNOTS[0]),
            entry["vsb"])
    return table.lookup(quantity, *args) * device["w"]


def rule_area(devices, servo, copies=RULES):
    """Roll-up of the nine rules, every instance of each group counted."""
    instances = {group: copies * len(names) for group, names in INSTANCES.items()}
    return area_rollup(devices, instances,
                       capacitors=[(name, servo["capacitor"], copies) for name in CAPACITORS])


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def size_passcell(targets, tables, points, matching):
    rule, servo = targets["rule"], targets["servo"]
    devices = {name: dict(targets["devices"][name]) for name in FIXED}
    for name in FIXED:
        check_finger(name, devices[name]["w"] / devices[name]["nf"])
    devices["pass"], binding = size_pass(tables, devices, targets)
    devices = {name: devices[name] for name in GROUPS}
    pass_device = devices["pass"]

    operating = {"conductance": rule["conductance"], "full_scale": rule["conductance"] * rule["vr"],
                 "vr": rule["vr"], "vcm": rule["vcm"], "alpha": rule["alpha"],
                 "rlo": rule["vcm"] - rule["vr"] / 2, "rhi": rule["vcm"] + rule["vr"] / 2,
                 "tail_current": servo["tail_current"],
                 "output_current": servo["output_current"], "capacitor": servo["capacitor"]}
    operating = {key: float(f"{value:.6g}") for key, value in operating.items()}

    sigma_pass = threshold_sigma(pass_device, matching)
    study = {"sizing": {"binding": binding, "pass": pass_device},
             "mismatch": {"matching": matching, "vth_pass": sigma_pass,
                          "vth_in": threshold_sigma(devices["servo_in"], matching),
                          "vth_load": threshold_sigma(devices["servo_load"], matching)},
             "points": {}}
    predictions = Predictions("passcell")
    for point in POINTS:
        vdd = POINTS[point][1]
        network = Network(tables, point, pass_device, rule)
        nfet = tables.get("nfet", point)
        gate = network.gate(1.0)
        top = servo_top(tables, point, devices, servo)
        worst, found = surface_error(network, points)
        found_servo, tail = servo_point(tables, point, devices, rule, servo, gate)
        offset = servo_offset_sigma(tables, point, devices, servo, matching)
        spreads = {str(level): conductance_spread(network, level, offset, sigma_pass)
                   for level in (1 / 9, 1.0)}
        capacitance = node_capacitance(nfet, pass_device, gate, 8, rule["vcm"],
                                       rule["amplifier_input"])
        speed = servo_settling(tables, point, network, devices, servo)
        tau = capacitance / network.weight(1.0)
        study["points"][point] = {
            "vdd": vdd, "gate_full": gate, "servo_top": top, "headroom": top - gate,
            "tail": tail, "tail_vdsat": found_servo["T"]["vdsat"],
            "weight_full": network.weight(1.0),
            "linearity": {str(level): value for level, value in linearity(network).items()},
            "weight_ninth": network.weight(1 / 9) / (network.weight(1.0) / 9) - 1,
            "surface_worst": worst, "surface": found,
            "gates": {str(level): network.gate(level) for level in (0.0016, 0.0256, 1 / 9, 1.0)},
            "node_capacitance": capacitance, "node_tau": tau,
            "servo_slew": speed["slew"], "servo_windup": speed["windup"],
            "servo_loop": speed["loop"], "servo_error_at_supply": speed["error"],
            "gate_load": speed["load"],
            "servo_descent": speed["descent"],
            "settling": speed["slew"] + speed["windup"] + speed["descent"] + math.log(100) * tau,
            "fall": speed["fall"] + math.log(100) * tau,
            "idle_conductance": network.weight(IDLE),
            "loop": {str(level): servo_loop(tables, point, network, devices, servo, level)
                     for level in (1 / 9, 1.0)},
            "servo_offset": offset, "spread": spreads,
            "spread_equal": spread_at_equal(spreads[str(1 / 9)]),
            "supply": 9 * (found_servo["T"]["id"] + found_servo["S"]["id"]),
        }
        if point in CI_CORNERS:
            for name, entry in found_servo.items():
                predictions.device(point, "full", name, entry)
            predictions.add(point, "full", "k", "pass", network.weight(1.0))
            predictions.add(point, "full", "current", "servo",
                            found_servo["T"]["id"] + found_servo["S"]["id"])
    rules = rule_area(devices, servo)
    study["area"] = rules["total_um2"]
    study["area_rows"] = rules["rows"]
    study["amplifier_input"] = rule["amplifier_input"]
    return devices, operating, predictions, study


def run(targets_path, out_dir, tables_root=gmid.TABLES, points_path=SURFACE, models_path=MODELS):
    targets = read_targets(targets_path)
    tables = Tables(tables_root)
    points = surface.read(points_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    devices, operating, predictions, study = size_passcell(targets, tables, points,
                                                           kit_matching(models_path))
    write_sizing(out_dir / "passcell.json", "passcell", devices, operating,
                 Path(targets_path).name)
    write_predictions(out_dir / "passcell.predicted.json", predictions)
    (out_dir / "passcell.study.json").write_text(json.dumps(study, indent=1) + "\n")
    return devices, operating, study


def main(argv=None):
    return command("daysizer.sizer.passcell", "passcell", run, argv, errors=(surface.SurfaceError,))


if __name__ == "__main__":
    sys.exit(main())

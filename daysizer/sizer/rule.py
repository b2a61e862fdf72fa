# ============================================================================
# rule.py    DEFUZZ rule cell with its single-pole servo
# ============================================================================

import json
import math
import sys
from pathlib import Path

from daysizer import gmid, surface
from daysizer.sizer.common import (CI_CORNERS, POINTS, SizerError, Tables, _group, area_rollup,
                                   bias, check_finger, command, kit_matching, read_sections,
                                   read_toml, write_sizing)
from daysizer.sizer.dividers import length_for, resistance
from daysizer.sizer.passcell import Channel, Network, surface_error, threshold_sigma

ROOT    = Path(__file__).resolve().parent.parent.parent
SURFACE = ROOT / "tests" / "cases" / "surface_points.csv"

SECTIONS = {
    "rule":  {"corner", "conductance", "vr", "vcm", "alpha"},
    "servo": {"bias_current", "gs_resistance", "zero_resistance", "resistor_w"},
}
GROUPS = ("pass", "replica", "gate_cap", "cascode", "booster_tail", "booster_in", "booster_sink",
          "booster_cascode", "booster_load", "booster_cap", "floor", "bias_copy", "cascode_bias",
          "level", "level_sink", "level_bias", "level_cap", "floor_source", "floor_ndiode",
          "floor_ncopy", "floor_pdiode", "source", "bias_diode")

# instances as the template draws them: one rule, and the servo bias once a block
RULE_INSTANCES = {"pass": 2, "replica": 1, "gate_cap": 1, "cascode": 1, "booster_tail": 1,
                  "booster_in": 2, "booster_sink": 2, "booster_cascode": 2, "booster_load": 2,
                  "booster_cap": 1, "floor": 1}
BIAS_INSTANCES = {"bias_copy": 2, "booster_sink": 1, "cascode_bias": 1, "level": 2,
                  "level_sink": 2, "level_bias": 2, "level_cap": 2, "floor_source": 1,
                  "floor_ndiode": 1, "floor_ncopy": 1, "floor_pdiode": 1}
RULES = 9

LEVELS = {"hundredth": 0.01, "ninth": 1 / 9, "full": 1.0}
NOMINAL_VDD = 1.8

# weak-inversion slope factor of the hand settling figures
SLOPE = 1.4
BOLTZMANN_Q = 8.617e-5


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def read_targets(path):
    path = Path(path)
    data = read_toml(path)
    targets = read_sections(data, SECTIONS, path)
    if targets["rule"]["corner"] not in POINTS:
        raise SizerError(f"{path.name}: [rule].corner {targets['rule']['corner']!r} is not one "
                         f"of {tuple(POINTS)}")

    devices = data.get("devices")
    where = f"{path.name}: [devices]"
    if not isinstance(devices, dict):
        raise SizerError(f"{where} is missing")
    if set(devices) != set(GROUPS):
        raise SizerError(f"{where}: device groups {sorted(devices)} differ from {sorted(GROUPS)}")
    targets["devices"] = {}
    for name in GROUPS:
        group = _group(devices[name], f"{where}.{name}", False)
        if "w" not in group:
            raise SizerError(f"{where}.{name}: needs its width w")
        check_finger(name, group["w"] / group["nf"])
        targets["devices"][name] = group

    rule = targets["rule"]
    if not 0.02 <= rule["vr"] <= 0.05:
        raise SizerError(f"{path.name}: [rule].vr must lie within 20 mV to 50 mV")
    if rule["vcm"] - rule["vr"] / 2 - rule["alpha"] * 0.5 <= 0.1:
        raise SizerError(f"{path.name}: [rule] taps come within 0.1 V of vss")
    return targets


# ----------------------------------------------------------------------------
# Mirror ratios and levels
# ----------------------------------------------------------------------------

def ratio(copy, diode):
    return (copy["w"] / copy["l"]) / (diode["w"] / diode["l"])


def currents(targets):
    """Booster and bias-leg currents from the vbp leg by W/L ratio."""
    devices = targets["devices"]
    bias = targets["servo"]["bias_current"]
    tail = bias * ratio(devices["booster_tail"], devices["bias_diode"])
    # the sinks repeat the diode of their own leg
    sink = bias * ratio(devices["bias_copy"], devices["bias_diode"])
    floor_leg = bias * ratio(devices["floor_source"], devices["bias_diode"])
    if sink <= tail / 2:
        raise SizerError("rule: the booster's sinks must carry more than half its tail")
    # a rule draws the tail and the two load branches; the sinks return both
    return {"booster_tail": tail, "booster_sink": sink, "booster": tail + 2 * (sink - tail / 2),
            "bias_legs": 2 * sink + floor_leg, "floor_leg": floor_leg}


def floor_current(tables, point, devices, bias_current):
    """Floor current through the two mirror ratios, read from the tables at each
    device's own gate voltage; in weak inversion the 0.42 um devices carry well
    over their W/L ratio."""
    vdd = POINTS[point][1]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)

    def carried(table, entry, vgs, vds):
        return table.lookup("id_w", entry["l"], entry["w"] / entry["nf"], vgs, vds, 0.0) * \
            entry["w"]

    gate = bias(pfet, devices["bias_diode"], bias_current)["vgs"]
    leg = carried(pfet, devices["floor_source"], gate, vdd / 2)
    gate = bias(nfet, devices["floor_ndiode"], leg)["vgs"]
    middle = carried(nfet, devices["floor_ncopy"], gate, vdd / 2)
    gate = bias(pfet, devices["floor_pdiode"], middle)["vgs"]
    return carried(pfet, devices["floor"], gate, vdd / 2)


def scaled_rule(rule, vdd):
    """Levels at a supply; the full-scale current stays, so G follows 1/VDD."""
    scale = vdd / NOMINAL_VDD
    full_scale = rule["conductance"] * rule["vr"]
    vr = rule["vr"] * scale
    return {"conductance": full_scale / vr, "vr": vr, "vcm": rule["vcm"] * scale,
            "alpha": rule["alpha"], "full_scale": full_scale}


class RuleNetwork(Network):
    """The nine pass pairs, each gate from a replica of its own width."""

    def __init__(self, tables, point, pass_device, replica_device, rule):
        super().__init__(tables, point, pass_device, rule)
        self.replica = Channel(tables.get("nfet", point), replica_device)


# ----------------------------------------------------------------------------
# Servo by hand
# ----------------------------------------------------------------------------

def replica_slope(network, gate):
    """d(replica current)/d(gate) across vr."""
    step = 1e-3
    channel = network.replica
    low, high = network.low, network.high
    return (channel.current(gate + step, high, low) - channel.current(gate - step, high, low)) \
        / (2 * step)


def drain_capacitance(table, entry, vgs, vds, vsb=0.0):
    vds = min(max(vds, gmid.VDS[0]), gmid.VDS[-1])
    return table.lookup("cdd_w", entry["l"], entry["w"] / entry["nf"], vgs, vds, vsb) * entry["w"]


def gate_load(table, entry, vgs, vds, vsb=0.0):
    vgs = min(max(vgs, gmid.VGS[0]), gmid.VGS[-1])
    vds = min(max(vds, gmid.VDS[0]), gmid.VDS[-1])
    return table.lookup("cgg_w", entry["l"], entry["w"] / entry["nf"], vgs, vds, vsb) * entry["w"]


def gate_capacitance(tables, point, devices, rule, gate):
    """Capacitance of the integrating node: three pass gates, the gate capacitor,
    and the cascode, floor and activation drains."""
    vdd = POINTS[point][1]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    vcm = rule["vcm"]
    gates = 3 * gate_load(nfet, devices["pass"], gate - vcm, gmid.VDS[0], vcm)
    capacitor = gate_load(nfet, devices["gate_cap"], gate, gmid.VDS[0])
    cascode = drain_capacitance(nfet, devices["cascode"], 0.5, gate - vcm, vcm)
    floor = drain_capacitance(pfet, devices["floor"], 0.3, vdd - gate)
    source = drain_capacitance(pfet, devices["source"], 0.8, vdd - gate)
    return gates + capacitor + cascode + floor + source


def drain_node(tables, point, devices, rule, current):
    """Conductance and capacitance at the replica drain rd, seen from the loop."""
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    vdd = POINTS[point][1]
    rhi = rule["vcm"] + rule["vr"] / 2
    cascode = bias(nfet, devices["cascode"], current, vsb=rhi)
    # the booster's input near its balance: 0.6 V of VSG, its drain at the fold
    booster = gate_load(pfet, devices["booster_in"], 0.6, vdd - 1.0 - 0.4, 0.0)
    capacitance = booster + drain_capacitance(nfet, devices["pass"], 0.5, rule["vr"], rule["vcm"]) \
        + gate_load(nfet, devices["cascode"], cascode["vgs"], 0.3, rhi) / 2
    return cascode["gm"], capacitance


def thermal(point):
    return BOLTZMANN_Q * (POINTS[point][2] + 273.15)


def servo(tables, point, devices, rule, network, floor, gs):
    """Loop crossing, margin and the hand settling figures of the single-pole servo.

    The gate integrates the activation against the replica current; the loop's
    second pole is the replica drain, held by the cascode and the resistor to
    rhi. The booster's own loop is left out, so the margin is an upper estimate.
    """
    full_scale = rule["full_scale"]
    slope_voltage = SLOPE * thermal(point)
    idle_gate = network.replica.gate_for(floor, network.low, network.high)
    found = {"idle_gate": idle_gate}
    for name, level in LEVELS.items():
        gate = network.gate(level)
        capacitance = gate_capacitance(tables, point, devices, rule, gate)
        slope = replica_slope(network, gate)
        tau = capacitance / slope
        unity = slope / capacitance
        cascode_gm, node = drain_node(tables, point, devices, rule, level * full_scale)
        drain_conductance = float(network.channel.conductance(gate, network.high))
        pole = (cascode_gm + drain_conductance + 1 / gs) / node
        found[name] = {"gate": gate, "capacitance": capacitance, "slope": slope,
                       "unity_mhz": unity / (2 * math.pi) / 1e6,
                       "drain_pole_mhz": pole / (2 * math.pi) / 1e6,
                       "margin_deg": 90 - math.degrees(math.atan(unity / pole)),
                       "rise_ns": 1e9 * (capacitance * (gate - idle_gate) / (level * full_scale)
                                         + math.log(100) * tau)}

    # the falling gate is discharged by the replica alone, whose current
    # falls exponentially, so the last 1% takes C n UT / (I / 100)
    full = found["full"]
    found["fall_ns"] = 1e9 * (full["capacitance"] * slope_voltage / (0.01 * full_scale))
    return found


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def conductance_sigma(network, devices, matching, level):
    """Relative sigma of one pass device's conductance at a level: the booster's
    offset moves vr, and the pass device and the replica move their thresholds."""
    vr = network.high - network.low
    pair = math.sqrt(2) * threshold_sigma(devices["booster_in"], matching)
    gate = network.gate(level)
    shift = 1e-3
    nominal = float(network.channel.conductance(gate, network.rule["vcm"]))
    per_volt = (float(network.channel.conductance(gate + shift, network.rule["vcm"]))
                - nominal) / shift / nominal
    threshold = math.hypot(threshold_sigma(devices["pass"], matching),
                           threshold_sigma(devices["replica"], matching))
    return 100 * math.hypot(pair / vr, per_volt * threshold)


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

def area(devices, operating):
    resistor = [("GS", operating["resistor_w"], operating["gs_l"], 1),
                ("RZ", operating["resistor_w"], operating["rz_l"], 1)]
    rule = area_rollup({name: devices[name] for name in RULE_INSTANCES}, RULE_INSTANCES,
                       resistor)
    shared = area_rollup({name: devices[name] for name in BIAS_INSTANCES}, BIAS_INSTANCES)
    return {"rule_rows": rule["rows"], "rule_um2": rule["total_um2"],
            "bias_rows": shared["rows"], "bias_um2": shared["total_um2"],
            "rules_um2": RULES * rule["total_um2"] + shared["total_um2"]}


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def servo_top(tables, point, devices, full_scale):
    """Highest gate at which the activation source keeps 50 mV over its VDSAT."""
    source = bias(tables.get("pfet", point), devices["source"], full_scale, 0.3)
    return POINTS[point][1] - source["vdsat"] - 0.05


def size_rule(targets, tables, points, matching):
    rule, servo_targets = targets["rule"], targets["servo"]
    devices = {name: dict(targets["devices"][name]) for name in GROUPS}
    flows = currents(targets)
    floor = floor_current(tables, rule["corner"], devices, servo_targets["bias_current"])
    width = servo_targets["resistor_w"]
    gs_l = round(length_for(width, servo_targets["gs_resistance"]), 2)
    rz_l = round(length_for(width, servo_targets["zero_resistance"]), 2)

    operating = {"conductance": rule["conductance"],
                 "full_scale": rule["conductance"] * rule["vr"], "vr": rule["vr"],
                 "vcm": rule["vcm"], "alpha": rule["alpha"],
                 "rlo": rule["vcm"] - rule["vr"] / 2, "rhi": rule["vcm"] + rule["vr"] / 2,
                 "resistor_w": width, "gs_l": gs_l, "rz_l": rz_l,
                 "gs_resistance": servo_targets["gs_resistance"],
                 "booster_current": flows["booster"],
                 "bias_current": servo_targets["bias_current"], "floor_current": floor}
    operating = {key: float(f"{value:.6g}") for key, value in operating.items()}

    study = {"currents": flows, "points": {}}
    for point in CI_CORNERS:
        vdd = POINTS[point][1]
        scaled = scaled_rule(rule, vdd)
        network = RuleNetwork(tables, point, devices["pass"], devices["replica"], scaled)
        full = network.weight(1.0)
        nominal = scaled["conductance"]
        worst, _ = surface_error(network, points)
        floor = floor_current(tables, point, devices, servo_targets["bias_current"])
        hand = servo(tables, point, devices, scaled, network, floor,
                     resistance(width, gs_l, point))
        idle = float(network.channel.conductance(hand["idle_gate"], scaled["vcm"]))
        study["points"][point] = {
            "vdd": vdd, "vcm": scaled["vcm"], "vr": scaled["vr"], "nominal_conductance": nominal,
            "conductance_full": full,
            "error_pct": {name: 100 * (network.weight(level) / (level * nominal) - 1)
                          for name, level in LEVELS.items()},
            "idle_pct": 100 * idle / nominal,
            "gate_full": network.gate(1.0),
            "servo_top": servo_top(tables, point, devices, scaled["full_scale"]),
            "sigma_pct": {name: conductance_sigma(network, devices, matching, level)
                          for name, level in (("ninth", 1 / 9), ("full", 1.0))},
            "gs_resistance": resistance(width, gs_l, point),
            "surface_worst_mv": 1e3 * abs(worst["f"] - worst["ideal"]),
            "surface_worst_at": [worst["x1"], worst["x2"]],
            "servo": hand,
            "floor_current": floor,
            "supply_ua": 1e6 * (flows["booster"] + floor),
        }
    study["area"] = area(devices, operating)
    return devices, operating, study


def run(targets_path, out_dir, tables_root=gmid.TABLES, points_path=SURFACE, models_path=None):
    targets = read_targets(targets_path)
    tables = Tables(tables_root)
    points = surface.read(points_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    matching = kit_matching() if models_path is None else kit_matching(models_path)
    devices, operating, study = size_rule(targets, tables, points, matching)
    write_sizing(out_dir / "rule.json", "rule", devices, operating, Path(targets_path).name)
    (out_dir / "rule.study.json").write_text(json.dumps(study, indent=1) + "\n")
    return devices, operating, study


def main(argv=None):
    return command("daysizer.sizer.rule", "rule", run, argv, errors=(surface.SurfaceError,))


if __name__ == "__main__":
    sys.exit(main())

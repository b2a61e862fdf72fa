# ============================================================================
# czgen.py    CZGEN, bias and activation zero of DEFUZZ
# ============================================================================

import json
import math
import sys
from pathlib import Path

from daysizer import gmid
from daysizer.sizer.common import (CI_CORNERS, MID, POINTS, Predictions, SizerError, Tables,
                                    _group, _value, bias, device_entry, finger, settle,
                                    size_group, write_predictions, write_sizing)
from daysizer.sizer.common import area_rollup, command, kit_matching, read_toml
from daysizer.sizer.dividers import (end_capacitance, length_for, load_mult, resistance,
                                     unit_mismatch)
from daysizer.sizer.mult import mult_point

# instances of each group, as the template draws them; the NMOS diode at ib
# is a stand-in of the benches and not part of the cell
INSTANCES = {"nbias": ("MNB",), "sink_tail": ("MNT",), "sink_cascode": ("MNC",),
             "tail": ("MPT",), "leg": ("MPC",), "amplifier": ("MPA",), "zero": ("MPZ",)}
RESISTORS = ("RZ",)

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

KEYS = {"corner", "ibias", "amplifier_bias", "cells", "resistor_width", "sink_tail",
        "sink_cascode", "devices"}


def read_targets(path):
    path = Path(path)
    data = read_toml(path)
    table = data.get("czgen")
    if set(data) != {"czgen"} or not isinstance(table, dict):
        raise SizerError(f"{path}: expected exactly one section [czgen]")
    where = f"{path.name}: [czgen]"
    if set(table) != KEYS:
        raise SizerError(f"{where} has keys {sorted(table)}, expected {sorted(KEYS)}")
    targets = {key: _value(table, key, where, int if key in ("cells", "sink_tail", "sink_cascode")
                           else float) for key in KEYS - {"corner", "devices"}}
    targets["corner"] = _value(table, "corner", where, str)
    if targets["corner"] not in CI_CORNERS:
        raise SizerError(f"{where}.corner: {targets['corner']!r} is not one of {CI_CORNERS}")
    devices = table["devices"]
    if not isinstance(devices, dict) or set(devices) != {"nbias", "standin"}:
        raise SizerError(f"{where}: device groups must be nbias and standin")
    targets["devices"] = {"nbias": _group(devices["nbias"], f"{where}.devices.nbias", True),
                          "standin": _group(devices["standin"], f"{where}.devices.standin", False)}
    if "w" not in targets["devices"]["standin"]:
        raise SizerError(f"{where}.devices.standin: needs a drawn w")
    return targets


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def drive(table, device, vgs, vds, vsb=0.0):
    """Device at a fixed gate and drain voltage, as a mirror output sees them."""
    # the tables stop at 1.8 V, so a drain at 1.98 V is read there
    args = (device["l"], finger(device), vgs, min(vds, gmid.VDS[-1]), vsb)
    current = table.lookup("id_w", *args) * device["w"]
    gm_id = table.lookup("gm_id", *args)
    return {"type": device["type"], "vgs": vgs, "vds": vds, "vsb": vsb, "id": current,
            "gm": gm_id * current, "gm_id": gm_id, "gds": table.lookup("gds_id", *args) * current,
            "vth": table.lookup("vth", *args), "vdsat": table.lookup("vdsat", *args)}


def czgen_point(tables, point, devices, operating, tc=True):
    vdd = POINTS[point][1]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    found = {"MNB": bias(nfet, devices["nbias"], operating["ibias"])}
    gate = found["MNB"]["vgs"]

    # each sink feeds a PMOS diode, so its drain sits a VSG below vdd
    def diode_leg(sink, diode, what):
        def step(node):
            leg = drive(nfet, devices[sink], gate, node)
            return vdd - bias(pfet, devices[diode], leg["id"])["vgs"], leg

        node, leg = settle(step, vdd / 2, what)
        return node, leg, bias(pfet, devices[diode], leg["id"])

    vbp, found["MNT"], found["MPT"] = diode_leg("sink_tail", "tail", f"vbp at {point}")
    vcp, found["MNC"], found["MPC"] = diode_leg("sink_cascode", "leg", f"vcp at {point}")
    source = vdd - vbp

    def amplifier(node):
        entry = drive(pfet, devices["amplifier"], source, vdd - node)
        return bias(nfet, devices["standin"], entry["id"])["vgs"], entry

    node_ib, found["MPA"] = settle(amplifier, 0.7, f"amplifier bias at {point}")
    width, length = operating["zero_w"], operating["zero_l"]
    resistor = resistance(width, length, point, tc)

    def zero(node):
        entry = drive(pfet, devices["zero"], source, vdd - node)
        return entry["id"] * resistor, entry

    cz, found["MPZ"] = settle(zero, operating["vx0"], f"cz at {point}")
    supply = operating["ibias"] + sum(found[name]["id"] for name in ("MPT", "MPC", "MPA", "MPZ"))
    headroom = {name: entry["vds"] - entry["vdsat"] for name, entry in found.items()}
    output = 1 / (1 / resistor + found["MPZ"]["gds"])
    return {"devices": found, "vbp": vbp, "vcp": vcp, "ib": node_ib, "cz": cz,
            "resistor": resistor, "output": output, "supply": supply, "headroom": headroom}


def mirror_spread(entry, first, second):
    """Relative sigma of the current ratio of two mirror devices from their thresholds."""
    mismatch = kit_matching()[entry["type"]]
    return entry["gm_id"] * mismatch * math.sqrt(1 / (first["w"] * first["l"])
                                                 + 1 / (second["w"] * second["l"]))


def area(devices, operating):
    """Roll-up of the cell, every device group and the cz resistor."""
    instances = {group: len(names) for group, names in INSTANCES.items()}
    counted = {group: device for group, device in devices.items() if group != "standin"}
    return area_rollup(counted, instances, [(name, operating["zero_w"], operating["zero_l"], 1)
                                            for name in RESISTORS])


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def size_czgen(targets, block, mult, tables):
    point = targets["corner"]
    vdd = POINTS[point][1]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    groups = targets["devices"]
    levels = block["mult"]
    ibias, tail, cascode = targets["ibias"], levels["tail_current"], levels["cascode_bias"]

    # the sinks are whole fingers of the bias diode
    nbias = size_group("nbias", groups["nbias"], nfet, ibias)
    unit = ibias / nbias["nf"]
    counts = {"sink_tail": tail / unit, "sink_cascode": cascode / unit}
    for name, count in counts.items():
        if abs(count - targets[name]) > 1e-6:
            raise SizerError(f"czgen: {name} needs {count:.3f} fingers of {unit * 1e6:.3f} uA, "
                             f"not {targets[name]}")
    mult_tail = mult["devices"]["ota_tail"]
    leg = mult["devices"]["cascode_leg"]
    amplifier = dict(mult_tail, w=round(mult_tail["w"] * targets["amplifier_bias"] / tail, 2),
                     nf=2)
    devices = {
        "nbias": nbias,
        "sink_tail": device_entry(dict(groups["nbias"], nf=targets["sink_tail"]), finger(nbias)),
        "sink_cascode": device_entry(dict(groups["nbias"], nf=targets["sink_cascode"]),
                                     finger(nbias)),
        "tail": dict(mult_tail),
        "leg": dict(leg),
        "amplifier": amplifier,
        "zero": dict(mult_tail),
    }
    everything = dict(devices, standin=dict(groups["standin"]))

    # cz resistor carries the tail replica's current at the sizing corner
    width = targets["resistor_width"]
    operating = {"ibias": ibias, "vx0": levels["vx0"], "tail_current": tail,
                 "cascode_bias": cascode, "amplifier_bias": targets["amplifier_bias"],
                 "zero_w": width, "zero_l": 1.0, "standin_w": groups["standin"]["w"],
                 "standin_l": groups["standin"]["l"], "standin_nf": groups["standin"]["nf"]}
    # the amplifier source sits at another VSD than the tail diode, so its
    # width is scaled until it gives the amplifier's bias at the sizing corner
    for _ in range(3):
        probe = czgen_point(tables, point, everything, operating)
        scale = targets["amplifier_bias"] / probe["devices"]["MPA"]["id"]
        amplifier["w"] = round(amplifier["w"] * scale, 2)
    probe = czgen_point(tables, point, everything, operating)
    zero = drive(pfet, devices["zero"], vdd - probe["vbp"], vdd - levels["vx0"])
    # round up so that cz does not fall below Vx0 at the sizing corner
    length = length_for(width, levels["vx0"] / zero["id"], point)
    operating["zero_l"] = math.ceil(length * 100) / 100

    # the predictions hold what ngspice gives, without the resistor's temperature coefficient
    predictions = Predictions("czgen")
    found, simulated = {}, {}
    for name in POINTS:
        found[name] = czgen_point(tables, name, everything, operating)
        entry = simulated[name] = czgen_point(tables, name, everything, operating, tc=False)
        if name in CI_CORNERS:
            for device, figures in entry["devices"].items():
                predictions.device(name, "bias", device, figures)
            predictions.add(name, "bias", "current", "supply", entry["supply"])

    study = czgen_study(tables, everything, operating, found, simulated, mult, targets["cells"])
    return devices, operating, predictions, study


def czgen_study(tables, devices, operating, found, simulated, mult, count):
    width, length = operating["zero_w"], operating["zero_l"]
    ms_operating = mult["operating"]
    points = {}
    for point, entry in found.items():
        vdd = POINTS[point][1]
        pfet = tables.get("pfet", point)
        state = mult_point(tables, point, mult["devices"], ms_operating, MID, MID, False)

        # loads: the zero-side reference gate of each cell, the tails and the cascodes
        reference = state["devices"]["MRN"]
        ota_in = mult["devices"]["ota_in"]
        zero_load = count * pfet.lookup("cgg_w", ota_in["l"], finger(ota_in), reference["vgs"],
                                    reference["vds"]) * ota_in["w"]
        zero_load += 2 * end_capacitance(width, length, point)
        tail = state["devices"]["MTN"]
        tail_device = mult["devices"]["ota_tail"]
        at_cells = drive(pfet, tail_device, vdd - entry["vbp"], tail["vds"])
        tail_load = 2 * count * pfet.lookup("cgg_w", tail_device["l"], finger(tail_device),
                                     vdd - entry["vbp"], tail["vds"]) * tail_device["w"]
        cascode = state["devices"]["MC1"]
        cascode_device = mult["devices"]["cascode"]
        cascode_load = 2 * count * pfet.lookup("cgg_w", cascode_device["l"], finger(cascode_device),
                                        cascode["vgs"], cascode["vds"], cascode["vsb"]) \
            * cascode_device["w"]
        devices_at = entry["devices"]
        kit = simulated[point]
        points[point] = {
            "vdd": vdd, "temp": POINTS[point][2], "cz": entry["cz"], "resistor": entry["resistor"],
            "output": entry["output"], "zero_load": zero_load, "cz_kit": kit["cz"],
            "output_kit": kit["output"], "zero_tau_kit": kit["output"] * zero_load,
            "supply_kit": kit["supply"],
            "headroom_kit": kit["headroom"],
            "currents_kit": {name: figures["id"] for name, figures in kit["devices"].items()},
            "gm_kit": {name: figures["gm"] for name, figures in kit["devices"].items()},
            "zero_tau": entry["output"] * zero_load,
            "vbp": entry["vbp"], "vcp": entry["vcp"], "ib": entry["ib"],
            "vcp_cells": state["vcp"],
            "tail_at_cells": at_cells["id"],
            "vbp_tau": tail_load / devices_at["MPT"]["gm"],
            "vcp_tau": cascode_load / devices_at["MPC"]["gm"],
            "amplifier_bias": devices_at["MPA"]["id"], "supply": entry["supply"],
            "headroom": entry["headroom"],
            "currents": {name: figures["id"] for name, figures in devices_at.items()},
            "gm": {name: figures["gm"] for name, figures in devices_at.items()},
        }

    # mismatch of cz, from the two mirrors and the resistor
    spread, sigma = {}, {}
    for point in CI_CORNERS:
        at = simulated[point]["devices"]
        spread[point] = math.sqrt(
            mirror_spread(at["MNB"], devices["nbias"], devices["sink_tail"]) ** 2
            + mirror_spread(at["MPT"], devices["tail"], devices["zero"]) ** 2
            + unit_mismatch(width, length) ** 2)
        sigma[point] = spread[point] * simulated[point]["cz"]
    rollup = area(devices, operating)
    return {"points": points, "cz_sigma": sigma, "cz_spread": spread,
            "area": rollup["total_um2"], "area_rows": rollup["rows"], "vx0": operating["vx0"]}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(targets_path, out_dir, tables_root=gmid.TABLES):
    # imported late, so that the sizer package can import this module in turn
    from daysizer.sizer import read_targets as read_block

    targets = read_targets(targets_path)
    block = read_block(Path(targets_path).parent / "targets.toml")
    out_dir = Path(out_dir)
    tables = Tables(tables_root)
    mult = load_mult(out_dir)
    devices, operating, predictions, study = size_czgen(targets, block, mult, tables)
    out_dir.mkdir(parents=True, exist_ok=True)
    write_sizing(out_dir / "czgen.json", "czgen", devices, operating, Path(targets_path).name)
    write_predictions(out_dir / "czgen.predicted.json", predictions)
    (out_dir / "czgen.study.json").write_text(json.dumps(study, indent=1) + "\n")
    return devices, operating, predictions, study


def main(argv=None):
    return command("daysizer.sizer.czgen", "czgen", run, argv)


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# readout.py    sizer of the DEFUZZ readout amplifier
# ============================================================================

import json
import math
import sys
from pathlib import Path

from daysizer import gmid
from daysizer.sizer.amplifier import (at_current, mim_cap, mim_side, mirror_current,
                                      resistor_length, resistance, state)
from daysizer.sizer.common import (CI_CORNERS, MODELS, POINTS, SizerError, Tables, _group,
                                   area_rollup, check_finger, command, finger, kit_matching,
                                   read_sections, read_toml, settle, write_sizing)
from daysizer.sizer.passcell import threshold_sigma
from daysizer.sizer.taps import mirror_member

SECTIONS = {
    "readout": ("corner", "bias_current", "tail_current", "output_current", "crossing",
                "zero_factor", "alpha", "out_level", "gain_level", "load", "resistor_w",
                "devices"),
}
# True where the sizer sets the width itself
GROUPS = {"pbias": False, "nbias": False, "pdiode": False, "pair": False, "load": False,
          "driver": True}
INSTANCES = {"nbias": 1, "pdiode": 1, "tail": 2, "pair": 4, "load": 2, "driver": 1, "source": 1}
NOMINAL_VDD = 1.8


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def read_targets(path):
    path = Path(path)
    data = read_toml(path)
    targets = read_sections(data, SECTIONS, path, others=())
    readout = targets["readout"]
    where = f"{path.name}: [readout]"
    if readout["corner"] not in POINTS:
        raise SizerError(f"{where}.corner: {readout['corner']!r} is not one of {tuple(POINTS)}")
    devices = data["readout"].get("devices")
    if not isinstance(devices, dict) or set(devices) != set(GROUPS):
        found = sorted(devices) if isinstance(devices, dict) else None
        raise SizerError(f"{where}.devices: groups {found} differ from {sorted(GROUPS)}")
    readout["devices"] = {}
    for name, sets_width in GROUPS.items():
        entry = devices[name]
        if sets_width and isinstance(entry, dict) and "w" in entry:
            raise SizerError(f"{where}.devices.{name}: the sizer sets w itself")
        group = _group(entry, f"{where}.devices.{name}", False)
        if not sets_width and "w" not in group:
            raise SizerError(f"{where}.devices.{name}: a fixed width w is needed")
        readout["devices"][name] = group
    if not 0 < readout["alpha"] < 1:
        raise SizerError(f"{where}.alpha: {readout['alpha']} is not between 0 and 1")
    if readout["tail_current"] > readout["output_current"]:
        raise SizerError(f"{where}: the output stage must carry no less than a tail")
    return targets


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def operating_point(tables, sized, point, out):
    """Every device with both pairs balanced near the summing nodes' level."""
    devices, operating = sized["devices"], sized["operating"]
    vdd = POINTS[point][1]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    level = operating["vcm"] * vdd / NOMINAL_VDD
    found = {}
    found["MPB"] = at_current(pfet, devices["pbias"], operating["bias_current"])
    vsg = found["MPB"]["vgs"]
    found["MPR"] = at_current(pfet, devices["pdiode"], operating["bias_current"])
    vsr = found["MPR"]["vgs"]
    source = mirror_current(pfet, devices["source"], vsr, vdd - out)
    found["MS"] = state(pfet, devices["source"], vsr, vdd - out, 0.0, source)
    found["MD"] = at_current(nfet, devices["driver"], source, out)
    first = found["MD"]["vgs"]

    def step(node):
        tail = mirror_current(pfet, devices["tail"], vsg, vdd - node)
        diode = at_current(nfet, devices["load"], tail)
        pair = at_current(pfet, devices["pair"], tail / 2, max(node - diode["vgs"], 0.05))
        return level + pair["vgs"], (tail, diode, pair)

    node, (tail, diode, pair) = settle(step, level + 0.8, f"readout tail at {point}")
    found["MTA"] = state(pfet, devices["tail"], vsg, vdd - node, 0.0, tail)
    found["MA1"] = state(pfet, devices["pair"], pair["vgs"], node - first, 0.0, tail / 2)
    found["MA2"] = pair
    found["ML1"] = diode
    found["ML2"] = state(nfet, devices["load"], diode["vgs"], first, 0.0, tail)
    return {"devices": found, "tail_node": node, "first": first, "diode": diode["vgs"],
            "supply": 2 * tail + source}


def driver_width(table, group, current, vgs, vds):
    """Width at which the driver carries a current at a gate voltage."""

    def step(width):
        density = table.lookup("id_w", group["l"], width, vgs, vds, 0.0)
        return check_finger("driver", current / density / group["nf"]), None

    width, _ = settle(step, 1.0, "driver width")
    return {"type": group["type"], "w": round(group["nf"] * width, 2), "l": group["l"],
            "nf": group["nf"]}


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def size_readout(targets, tables):
    readout = targets["readout"]
    groups = readout["devices"]
    point = readout["corner"]
    vdd = POINTS[point][1]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    ib = readout["bias_current"]

    devices = {name: dict(groups[name]) for name in ("pbias", "nbias", "pdiode", "pair", "load")}
    for name, entry in devices.items():
        check_finger(name, finger(entry))
    devices["tail"] = mirror_member("tail", devices["pbias"], readout["tail_current"], ib)
    devices["source"] = mirror_member("source", devices["pdiode"], readout["output_current"], ib)
    output = devices["source"]["nf"] * ib / devices["pdiode"]["nf"]
    tail = devices["tail"]["nf"] * ib / devices["pbias"]["nf"]
    out = readout["out_level"] * vdd / NOMINAL_VDD
    diode = at_current(nfet, devices["load"], tail)
    devices["driver"] = driver_width(nfet, groups["driver"], output, diode["vgs"], out)

    operating = {"bias_current": ib, "alpha": readout["alpha"], "vcm": 0.30,
                 "load": readout["load"], "resistor_w": readout["resistor_w"],
                 "cc_side": 10.0, "rz_l": 10.0, "load_side": mim_side(readout["load"])}
    sized = {"cell": "readout", "devices": devices, "operating": operating}
    found = operating_point(tables, sized, point, out)
    gm1 = found["devices"]["MA2"]["gm"]
    cc = 2 * readout["alpha"] * gm1 / (2 * math.pi * readout["crossing"])
    operating["cc_side"] = mim_side(cc)
    operating["rz_l"] = resistor_length(readout["zero_factor"] / found["devices"]["MD"]["gm"],
                                         readout["resistor_w"])
    operating["gain_level"] = readout["gain_level"]
    return sized


# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

def gain(found):
    """Open-loop gain from one pair's input to out."""
    d = found["devices"]
    first = d["MA2"]["gm"] / (2 * d["MA1"]["gds"] + d["ML2"]["gds"])
    second = d["MD"]["gm"] / (d["MD"]["gds"] + d["MS"]["gds"])
    return first * second


def input_offset(found, devices, matching):
    """Sigma of the offset at the pairs' inputs, four pair devices and the mirror."""
    d = found["devices"]
    pair = threshold_sigma(devices["pair"], matching)
    load = threshold_sigma(devices["load"], matching) * d["ML1"]["gm"] / d["MA2"]["gm"]
    return math.sqrt(4 * pair ** 2 + 2 * load ** 2)


def area(sized):
    devices, operating = sized["devices"], sized["operating"]
    return area_rollup({name: devices[name] for name in INSTANCES}, INSTANCES,
                       resistors=[("RZ", operating["resistor_w"], operating["rz_l"], 1)],
                       capacitors=[("CC", operating["cc_side"], 1),
                                   ("CL", operating["load_side"], 1)])


def predict(tables, sized, matching):
    operating, devices = sized["operating"], sized["devices"]
    alpha = operating["alpha"]
    figures = {"points": {}}
    for point in POINTS:
        vdd = POINTS[point][1]
        middle = operating_point(tables, sized, point, 0.9 * vdd / NOMINAL_VDD)
        high = operating_point(tables, sized, point, operating["gain_level"])
        d = middle["devices"]
        cc = mim_cap(operating["cc_side"], point)
        sigma = input_offset(middle, devices, matching)
        figures["points"][point] = {
            "vdd": vdd,
            "gain_db": 20 * math.log10(gain(middle)),
            "gain_high_db": 20 * math.log10(gain(high)),
            "gm_pair_us": d["MA2"]["gm"] * 1e6, "gm_driver_us": d["MD"]["gm"] * 1e6,
            "cc_ff": cc * 1e15,
            "crossing_mhz": 2 * alpha * d["MA2"]["gm"] / (2 * math.pi * cc) / 1e6,
            "second_pole_mhz": d["MD"]["gm"] / (2 * math.pi * mim_cap(operating["load_side"],
                                                                       point)) / 1e6,
            "zero_ohm": resistance(operating["rz_l"], operating["resistor_w"], point),
            "first_stage_v": middle["first"], "diode_v": middle["diode"],
            "tail_headroom_v": vdd - middle["tail_node"] - d["MTA"]["vdsat"],
            "source_headroom_v": high["devices"]["MS"]["headroom"],
            "supply_ua": middle["supply"] * 1e6,
            "offset_input_mv": sigma * 1e3,
            "offset_out_mv": sigma / (2 * alpha) * 1e3,
        }
    figures["vth_pair_mv"] = threshold_sigma(devices["pair"], matching) * 1e3
    figures["vth_load_mv"] = threshold_sigma(devices["load"], matching) * 1e3
    figures["area"] = area(sized)
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(targets_path, out_dir, tables_root=gmid.TABLES, models_path=MODELS):
    targets = read_targets(targets_path)
    tables = Tables(tables_root)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    sized = size_readout(targets, tables)
    study = predict(tables, sized, kit_matching(models_path))
    write_sizing(out_dir / "readout.json", "readout", sized["devices"], sized["operating"],
                 Path(targets_path).name)
    (out_dir / "readout.study.json").write_text(json.dumps(study, indent=1) + "\n")
    return sized, study


def print_summary(results):
    sized, study = results
    for point in CI_CORNERS:
        entry = study["points"][point]
        print(f"readout {point}: gain {entry['gain_db']:.1f} dB ({entry['gain_high_db']:.1f} dB "
              f"at out {sized['operating']['gain_level']} V), crossing "
              f"{entry['crossing_mhz']:.1f} MHz, second pole {entry['second_pole_mhz']:.1f} MHz, "
              f"offset {entry['offset_input_mv']:.2f} mV in, {entry['offset_out_mv']:.1f} mV at "
              f"out, supply {entry['supply_ua']:.1f} uA")
    print(f"readout area {study['area']['total_um2']:.0f} um2")


def main(argv=None):
    return command("daysizer.sizer.readout", "readout", run, argv, report=print_summary)


if __name__ == "__main__":
    sys.exit(main())

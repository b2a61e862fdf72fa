# ============================================================================
# common.py    tables, device points and predictions of the sizer
# ============================================================================

import argparse
import functools
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from daysizer import gmid, sizing, spice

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
# Area
# ----------------------------------------------------------------------------

# Until the layout gives its own figure, a device counts W x (L + STRIPS) for
# its source and drain strips and a resistor (W + RES_SPACE) x (L + RES_HEADS),
# both times the layout factor. A MIM plate counts its enclosure and no factor.
LAYOUT_FACTOR = 2.0
STRIPS        = 0.7
RES_SPACE     = 0.5
RES_HEADS     = 2.0
MIM_EDGE      = 1.0


def resistor_area(length, width):
    return (width + RES_SPACE) * (length + RES_HEADS)


def mim_area(side):
    return (side + MIM_EDGE) ** 2


def _size(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or \
            not math.isfinite(value) or value <= 0:
        raise SizerError(f"area: {what} must be a positive number, found {value!r}")
    return float(value)


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizerError(f"area: {what} must be a whole count of at least 1, found {value!r}")
    return value


def _entries(entries, size, what):
    for entry in entries:
        if not isinstance(entry, (tuple, list)) or len(entry) != size:
            raise SizerError(f"area: a {what} needs {size} fields, found {entry!r}")
        yield entry


def area_rollup(devices, instances, resistors=(), capacitors=(), factor=LAYOUT_FACTOR):
    """Area of a cell from its sizes and the instance counts of its template.

    Every device group must have a count, so that no group is left out.
    """
    factor = _size(factor, "the layout factor")
    missing = sorted(set(instances) - set(devices))
    if missing:
        raise SizerError(f"area: counted groups {missing} have no sizes")
    uncounted = sorted(set(devices) - set(instances))
    if uncounted:
        raise SizerError(f"area: groups {uncounted} have no instance count")

    rows = []

    def add(name, kind, count, width, length, each):
        if any(row["name"] == name for row in rows):
            raise SizerError(f"area: {name!r} is counted twice")
        rows.append({"name": name, "kind": kind, "count": count, "w": width, "l": length,
                     "each_um2": each, "um2": count * each})

    # devices
    for group, count in instances.items():
        device = devices[group]
        if not isinstance(device, dict):
            raise SizerError(f"area: group {group!r} is not a table of sizes")
        count = _count(count, f"the count of {group}")
        width = _size(device.get("w"), f"w of {group}")
        length = _size(device.get("l"), f"l of {group}")
        add(group, device.get("type", "device"), count, width, length,
            factor * width * (length + STRIPS))

    # xhigh-poly resistors and MIM plates
    for name, width, length, count in _entries(resistors, 4, "resistor"):
        count = _count(count, f"the count of {name}")
        width, length = _size(width, f"w of {name}"), _size(length, f"l of {name}")
        add(name, "resistor", count, width, length, factor * resistor_area(length, width))
    for name, side, count in _entries(capacitors, 3, "capacitor"):
        count = _count(count, f"the count of {name}")
        side = _size(side, f"side of {name}")
        add(name, "mim", count, side, side, mim_area(side))

    return {"rows": rows, "total_um2": sum(row["um2"] for row in rows)}


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

def write_sizing(path, cell, devices, operating, source):
    data = {"cell": cell, "about": f"written by daysizer.sizer from {source}; do not edit",
            "devices": devices, "operating": operating}
    path.write_text(json.dumps(data, indent=2) + "\n")


def write_predictions(path, predictions):
    path.write_text(json.dumps({"cell": predictions.cell, "rows": predictions.rows}, indent=1) + "\n")


# ----------------------------------------------------------------------------
# Targets files and command lines
# ----------------------------------------------------------------------------

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SizerError(f"{path}: targets file not found")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise SizerError(f"{path}: not a readable TOML file ({err})") from None


def section_table(data, name, keys, path):
    """Table [name] of a targets file and its name for messages."""
    where = f"{Path(path).name}: [{name}]"
    table = data.get(name)
    if not isinstance(table, dict):
        raise SizerError(f"{where} is missing")
    extra = set(table) - set(keys)
    if extra:
        raise SizerError(f"{where} has unknown keys {sorted(extra)}")
    return table, where


def read_sections(data, sections, path, others=("devices",)):
    """The named sections of a targets file, a number for every key but corner.

    A devices table inside a section is left to the caller.
    """
    unknown = set(data) - set(sections) - set(others)
    if unknown:
        raise SizerError(f"{Path(path).name}: unknown sections {sorted(unknown)}")
    targets = {}
    for section, keys in sections.items():
        table, where = section_table(data, section, keys, path)
        targets[section] = {key: _value(table, key, where, str if key == "corner" else float)
                            for key in sorted(set(keys) - {"devices"})}
    return targets


def command(module, label, run, argv=None, errors=(), report=None):
    """Targets file, output folder and tables of one sizer; returns the exit code."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}")
    parser.add_argument("targets")
    parser.add_argument("out_dir")
    parser.add_argument("--tables", default=str(gmid.TABLES))
    args = parser.parse_args(argv)
    try:
        results = run(args.targets, args.out_dir, args.tables)
    except (SizerError, gmid.GmidError, sizing.SizingError, *errors) as err:
        print(f"{label}: {err}", file=sys.stderr)
        return 1
    if report is not None:
        report(results)
    return 0


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------

MODELS   = spice.COMBINED / "continuous" / "models_global.spice"
MATCHING = re.compile(r"^\s*\+?\s*sw_mm_vth0_sky130_fd_pr__(nfet|pfet)_01v8\s*=\s*(\S+)\s*(;.*)?$")


@functools.lru_cache(maxsize=None)
def kit_matching(path=MODELS):
    """Threshold matching constants of nfet_01v8 and pfet_01v8 from the kit."""
    path = Path(path)
    if not path.is_file():
        raise SizerError(f"{path}: kit model file not found")
    found = {}
    for line in path.read_text().splitlines():
        match = MATCHING.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SizerError(f"{path}: unreadable matching constant {line.strip()!r}") from None
    missing = [kind for kind in ("nfet", "pfet") if kind not in found]
    if missing:
        raise SizerError(f"{path}: no sw_mm_vth0 for {missing}")
    return found

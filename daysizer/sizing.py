# ============================================================================
# sizing.py    reader and checks of a cell's sizing file
# ============================================================================

import json
import math
from pathlib import Path

DEVICE_TYPES = ("nfet", "pfet")

# smallest drawn sizes of the kit's 1.8 V devices, in um
MIN_L = 0.15
MIN_FINGER_W = 0.42


class SizingError(Exception):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: expected a number, found {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: expected a positive number, found {value!r}")
    return float(value)


def _device(name, entry, where):
    if not isinstance(entry, dict):
        raise SizingError(f"{where}: device group {name!r} is not a table")
    unknown = set(entry) - {"type", "w", "l", "nf"}
    if unknown:
        raise SizingError(f"{where}: device group {name!r} has unknown keys {sorted(unknown)}")
    missing = {"type", "w", "l", "nf"} - set(entry)
    if missing:
        raise SizingError(f"{where}: device group {name!r} lacks {sorted(missing)}")
    if entry["type"] not in DEVICE_TYPES:
        raise SizingError(f"{where}: device group {name!r} has type {entry['type']!r}, "
                          f"expected one of {DEVICE_TYPES}")
    w = _number(entry["w"], f"{where}: {name}.w")
    l = _number(entry["l"], f"{where}: {name}.l")
    nf = entry["nf"]
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise SizingError(f"{where}: {name}.nf must be a whole number of fingers, found {nf!r}")
    if l < MIN_L:
        raise SizingError(f"{where}: {name}.l = {l} um is under the kit's {MIN_L} um")
    if w / nf < MIN_FINGER_W:
        raise SizingError(f"{where}: {name} fingers of {w / nf:.3f} um are under {MIN_FINGER_W} um")
    return {"type": entry["type"], "w": w, "l": l, "nf": nf}


def load(path, groups, operating=()):
    """Read a sizing file and check that it holds every named group."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sizing file not found")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise SizingError(f"{path}: not a readable JSON sizing file ({err})") from None
    if not isinstance(data, dict) or not isinstance(data.get("devices"), dict):
        raise SizingError(f"{path}: no 'devices' table")

    devices = {}
    for name in groups:
        if name not in data["devices"]:
            raise SizingError(f"{path}: device group {name!r} is missing")
        devices[name] = _device(name, data["devices"][name], str(path))
    extra = set(data["devices"]) - set(groups)
    if extra:
        raise SizingError(f"{path}: unknown device groups {sorted(extra)}")

    table = data.get("operating", {})
    if not isinstance(table, dict):
        raise SizingError(f"{path}: 'operating' is not a table")
    values = {}
    for key in operating:
        if key not in table:
            raise SizingError(f"{path}: operating value {key!r} is missing")
        values[key] = _number(table[key], f"{path}: operating.{key}")

    return {"cell": data.get("cell", path.stem), "devices": devices, "operating": values}

# ============================================================================
# __init__.py    gm/ID sizing of the cells of DEFUZZ
# ============================================================================

from pathlib import Path

from daysizer import gmid
from daysizer.sizer.common import (CI_CORNERS, MID, POINTS, SizerError, Tables, _group, _value,
                                    greatest, least, tap, write_predictions, write_sizing)
from daysizer.sizer.common import command, read_toml, section_table
from daysizer.sizer.min_cell import size_min
from daysizer.sizer.mult import size_mult
from daysizer.sizer.pair import size_pair
from daysizer.sizer.report import report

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


def read_targets(path):
    path = Path(path)
    data = read_toml(path)

    unknown = set(data) - set(SECTIONS)
    if unknown:
        raise SizerError(f"{path}: unknown sections {sorted(unknown)}")
    targets = {}
    for section, keys in SECTIONS.items():
        table, where = section_table(data, section, keys, path)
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
    return command("daysizer.sizer", "sizer", run, argv)

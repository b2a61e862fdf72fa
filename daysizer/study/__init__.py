# ============================================================================
# __init__.py    rows of the DEFUZZ architecture study and their check
# ============================================================================

import json
import math
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
STUDY = ROOT / "build" / "study"
LISTED = Path(__file__).resolve().parent / "misses.toml"

FORMS = ("planned", "pass")
ROWS = ("injection", "offset", "spread", "supply", "settling", "surface", "area", "headroom",
        "gain", "loop", "transfer", "resistance", "drive")
CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot", "all")
UNITS = ("mV", "nA", "uA", "ns", "dB", "deg", "MHz", "um2", "%", "V", "1", "ohm")


class StudyError(Exception):
    pass


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def row(form, row_name, corner, figure, unit, predicted, simulated, simulation, tolerance,
        limit=None):
    """One study row, refused when a field is not what the study can read."""
    entry = {"form": form, "row": row_name, "corner": corner, "figure": figure, "unit": unit,
             "predicted": predicted, "simulated": simulated, "simulation": simulation,
             "tolerance": tolerance, "limit": limit}
    check_row(entry)
    return entry


def check_row(entry):
    where = f"study row {entry.get('figure')!r}"
    for key, allowed in (("form", FORMS), ("row", ROWS), ("corner", CORNERS), ("unit", UNITS)):
        if entry.get(key) not in allowed:
            raise StudyError(f"{where}: {key} {entry.get(key)!r} is not one of {allowed}")
    if not isinstance(entry.get("figure"), str) or not entry["figure"]:
        raise StudyError(f"{where}: no figure name")
    if not _number(entry.get("predicted")):
        raise StudyError(f"{where}: predicted {entry.get('predicted')!r} is not a number")
    simulated = entry.get("simulated")
    if simulated is not None and not _number(simulated):
        raise StudyError(f"{where}: simulated {simulated!r} is not a number")
    if not isinstance(entry.get("simulation"), str) or not entry["simulation"]:
        raise StudyError(f"{where}: no simulation named")
    if simulated is None and entry["simulation"] != "hand":
        raise StudyError(f"{where}: no simulated figure from {entry['simulation']}")
    tolerance = entry.get("tolerance")
    if not isinstance(tolerance, dict) or len(tolerance) != 1 or \
            not set(tolerance) <= {"ratio", "abs"} or not _number(next(iter(tolerance.values()))):
        raise StudyError(f"{where}: tolerance {tolerance!r} is not {{'ratio': r}} or {{'abs': a}}")
    if "ratio" in tolerance and tolerance["ratio"] <= 1:
        raise StudyError(f"{where}: a ratio tolerance must exceed 1")
    if "abs" in tolerance and tolerance["abs"] <= 0:
        raise StudyError(f"{where}: an absolute tolerance must be positive")
    limit = entry.get("limit")
    if limit is not None and (not isinstance(limit, dict) or len(limit) != 1 or
                              not set(limit) <= {"max", "min"} or
                              not _number(next(iter(limit.values())))):
        raise StudyError(f"{where}: limit {limit!r} is not {{'max': x}}, {{'min': x}} or null")


def agrees(entry):
    """True when the simulated figure lies within the tolerance of the prediction.

    A row without a simulation agrees by definition; a ratio tolerance needs two
    figures of the same sign.
    """
    predicted, simulated = entry["predicted"], entry["simulated"]
    if simulated is None:
        return True
    tolerance = entry["tolerance"]
    if "abs" in tolerance:
        return abs(predicted - simulated) <= tolerance["abs"]
    if predicted == 0 or simulated == 0 or (predicted > 0) != (simulated > 0):
        return False
    ratio = predicted / simulated
    return 1 / tolerance["ratio"] < ratio < tolerance["ratio"]


def meets(entry, figure="simulated"):
    """True, False, or None where the row has no limit."""
    limit = entry["limit"]
    value = entry[figure] if entry[figure] is not None else entry["predicted"]
    if limit is None:
        return None
    if "max" in limit:
        return value <= limit["max"]
    return value >= limit["min"]


# ----------------------------------------------------------------------------
# Inputs and samples of the checks
# ----------------------------------------------------------------------------

def read_json(path, what="file"):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: {what} not found; run make sizing")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise StudyError(f"{path}: {what} not readable ({err})") from None


def sigma(values):
    """Sample standard deviation of at least two finite figures."""
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise StudyError(f"a sigma needs sample figures, found {values!r}") from None
    if len(values) < 2:
        raise StudyError(f"a sigma needs at least two samples, found {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise StudyError("a sigma needs finite sample figures")
    return statistics.stdev(values)


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

def read_listed(path=LISTED):
    """Predictions known to miss their simulation, each with its reason."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: list of known misses not found")
    try:
        entries = tomllib.loads(path.read_text()).get("miss", [])
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise StudyError(f"{path}: not a readable TOML file ({err})") from None
    keys = {"check", "form", "corner", "figure", "reason"}
    for entry in entries:
        if not isinstance(entry, dict) or set(entry) != keys or \
                not all(isinstance(entry[key], str) and entry[key] for key in keys):
            raise StudyError(f"{path}: a [[miss]] needs exactly {sorted(keys)}, found {entry!r}")
    return entries


def listed_reason(name, entry, listed):
    for miss in listed:
        if (miss["check"], miss["form"], miss["figure"]) == (name, entry["form"], entry["figure"]) \
                and miss["corner"] in (entry["corner"], "*"):
            return miss["reason"]
    return None


def write(name, rows, folder=STUDY, listed_path=LISTED):
    """Write the rows of one check; returns the rows that fail it.

    A row fails when its simulation misses the prediction and the miss is not
    listed, or when a listed miss no longer misses, so that the list is
    kept to what is true.
    """
    if not rows:
        raise StudyError(f"{name}: no rows")
    for entry in rows:
        check_row(entry)
    listed = read_listed(listed_path)
    failed = []
    for entry in rows:
        reason = listed_reason(name, entry, listed)
        entry["listed_miss"] = reason
        if agrees(entry) == (reason is not None):
            failed.append(entry)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps({"check": name, "rows": rows}, indent=1) + "\n")
    return failed


def read(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: study rows not found")
    try:
        data = json.loads(path.read_text())
        rows = data["rows"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as err:
        raise StudyError(f"{path}: not a readable study file ({err})") from None
    if not isinstance(rows, list) or not rows:
        raise StudyError(f"{path}: no rows")
    for entry in rows:
        if not isinstance(entry, dict):
            raise StudyError(f"{path}: unreadable row {entry!r}")
        check_row(entry)
    return rows


def print_rows(name, rows, out=None):
    out = out or sys.stdout
    for entry in rows:
        simulated = "hand" if entry["simulated"] is None else f"{entry['simulated']:.4g}"
        reason = entry.get("listed_miss")
        if agrees(entry):
            verdict = "  LISTED MISS NO LONGER MISSES" if reason else ""
        else:
            verdict = f"  LISTED MISS ({reason})" if reason else "  MISSES PREDICTION"
        print(f"{name}: {entry['form']} {entry['row']} {entry['corner']} {entry['figure']} "
              f"predicted {entry['predicted']:.4g} simulated {simulated} {entry['unit']}"
              f" ({entry['simulation']}){verdict}", file=out)

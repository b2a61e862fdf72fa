# ============================================================================
# opcheck.py    sizer predictions against the ngspice operating point
# ============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

from daysizer import cells, netlist, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
SIZED = ROOT / "build" / "sizing"
CHECK_CELLS = ("pair", "min", "mult", "czgen")
KINDS = ("id", "gm", "k", "current")

# a prediction fails at this factor or more, either way
FACTOR = 2.0


class CheckError(Exception):
    pass


def within(predicted, simulated, factor=FACTOR):
    """True when predicted/simulated lies strictly between 1/factor and factor."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        return False
    if predicted <= 0 or simulated <= 0:
        return False
    ratio = predicted / simulated
    return 1 / factor < ratio < factor


def _readable(row):
    if not isinstance(row, dict) or row.get("kind") not in KINDS:
        return False
    if not all(isinstance(row.get(key), str) for key in ("corner", "state", "name")):
        return False
    value = row.get("value")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        return False
    return row["kind"] not in ("id", "gm") or row.get("type") in ("nfet", "pfet")


def read_predictions(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: predictions not found; run make sizing")
    try:
        data = json.loads(path.read_text())
        rows = data["rows"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as err:
        raise CheckError(f"{path}: not a readable prediction file ({err})") from None
    if cell is not None and data.get("cell") != cell:
        raise CheckError(f"{path}: predictions of {data.get('cell')!r}, not of {cell!r}")
    if not isinstance(rows, list) or not rows:
        raise CheckError(f"{path}: no predictions")
    for row in rows:
        if not _readable(row):
            raise CheckError(f"{path}: unreadable prediction {row!r}")
    return rows


def figure_name(row):
    return f"{row['kind']}_{row['state']}_{row['name'].lower()}"


def deck(cell, sizing_path, rows):
    devices = sorted({(row["name"], row["type"]) for row in rows if row["kind"] == "id"},
                     key=lambda item: item[0])
    size = cells.load(cell, sizing_path)
    env = netlist.environment(ROOT / "benches")
    return env.get_template(f"{cell}_opcheck.sp.j2").render(check_devices=devices, **size)


def check_cell(cell, corners, workdir, sized=SIZED, cell_netlist=None):
    """Run the check deck of a cell at each corner; one row per prediction."""
    rows = read_predictions(Path(sized) / f"{cell}.predicted.json", cell)
    sizing_path = Path(sized) / f"{cell}.json"
    if cell_netlist is None:
        cell_netlist = Path(workdir) / f"{cell}.spice"
        cell_netlist.parent.mkdir(parents=True, exist_ok=True)
        cell_netlist.write_text(netlist.render(cell, sizing_path))
    elif not Path(cell_netlist).is_file():
        raise CheckError(f"{cell_netlist}: netlist not found; run make netlist")
    text = deck(cell, sizing_path, rows)
    results = []
    for corner in corners:
        wanted = [row for row in rows if row["corner"] == corner]
        if not wanted:
            raise CheckError(f"{cell}: no predictions at {corner}")
        found = spice.run(text, corner, Path(workdir) / f"{cell}_{corner}", includes=[cell_netlist],
                          expect=[figure_name(row) for row in wanted])
        for row in wanted:
            simulated = found[figure_name(row)]
            results.append({**row, "cell": cell, "simulated": simulated,
                            "ratio": row["value"] / simulated if simulated else math.inf,
                            "ok": within(row["value"], simulated)})
    return results


def largest_errors(results):
    """Worst ratio of each kind, judged by its distance from 1 on a log scale."""
    worst = {}
    for row in results:
        ratio = row["ratio"]
        distance = abs(math.log(ratio)) if ratio > 0 and math.isfinite(ratio) else math.inf
        if row["kind"] not in worst or distance > worst[row["kind"]][0]:
            worst[row["kind"]] = (distance, row)
    return {kind: row for kind, (_, row) in worst.items()}


def report(results):
    scale = {"id": 1e6, "gm": 1e6, "k": 1e6, "current": 1e6}
    lines = ["# Operating-point check of the sizer", "",
             "Written by daysizer.opcheck. Each prediction of build/sizing is held against the",
             "ngspice operating point of the same netlist; a ratio of 2 or more, or of 0.5 or",
             "less, fails. Currents in uA, gm in uS, K and slope in uA/V^2 and uA/V.", "",
             "| kind | largest error | cell | corner | state | name | predicted | simulated |",
             "|---|---|---|---|---|---|---|---|"]
    for kind, row in sorted(largest_errors(results).items()):
        lines.append(f"| {kind} | {row['ratio']:.3f} | {row['cell']} | {row['corner']} | "
                     f"{row['state']} | {row['name']} | {row['value'] * scale[kind]:.4g} | "
                     f"{row['simulated'] * scale[kind]:.4g} |")
    lines += ["", "| cell | corner | state | kind | name | predicted | simulated | ratio | |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in results:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['state']} | {row['kind']} | "
                     f"{row['name']} | {row['value'] * scale[row['kind']]:.4g} | "
                     f"{row['simulated'] * scale[row['kind']]:.4g} | {row['ratio']:.3f} | "
                     f"{'' if row['ok'] else 'FAIL'} |")
    failed = sum(not row["ok"] for row in results)
    lines += ["", f"{len(results)} predictions, {failed} off by a factor of {FACTOR:g} or more.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daysizer.opcheck")
    parser.add_argument("report")
    parser.add_argument("--sized", default=str(SIZED))
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "opcheck"))
    args = parser.parse_args(argv)
    results = []
    try:
        for cell in CHECK_CELLS:
            results += check_cell(cell, spice.CORNERS, args.workdir, args.sized,
                                  Path(args.netlists) / f"{cell}.spice")
    except (CheckError, spice.SpiceError, sizing.SizingError) as err:
        print(f"opcheck: {err}", file=sys.stderr)
        return 1
    text = report(results)
    Path(args.report).write_text(text)
    print(text.split("\n\n| cell")[0])
    failed = [row for row in results if not row["ok"]]
    for row in failed:
        print(f"opcheck: {row['cell']} {row['corner']} {row['state']} {row['kind']} {row['name']}: "
              f"predicted/simulated = {row['ratio']:.3f}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

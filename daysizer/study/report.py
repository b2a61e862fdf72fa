# ============================================================================
# report.py    tables of the architecture study by form and row
# ============================================================================

import argparse
import sys
from pathlib import Path

from daysizer import study
from daysizer.sizer import common

CHECKS = ("planned", "mult_mc", "amplifier", "dividers", "passcell", "tap", "rule")
CORNER_ORDER = ("tt", "ss", "ff", "ss_cold", "ff_hot", "all")


def margin(entry):
    """Distance to the limit on the side that passes; negative when it misses."""
    limit = entry["limit"]
    if limit is None:
        return None
    value = entry["simulated"] if entry["simulated"] is not None else entry["predicted"]
    if "max" in limit:
        return limit["max"] - value
    return value - limit["min"]


def collect(folder=study.STUDY, checks=CHECKS):
    rows = []
    for name in checks:
        for entry in study.read(Path(folder) / f"{name}.json"):
            rows.append({**entry, "check": name})
    return rows


def _figure(value):
    return "" if value is None else f"{value:.4g}"


def matrix(rows):
    """One line per figure: the figure at each corner, its limit and its worst margin."""
    lines = {}
    for entry in rows:
        key = (entry["form"], entry["row"], entry["figure"], entry["unit"])
        line = lines.setdefault(key, {"corners": {}, "limit": entry["limit"], "margins": [],
                                      "simulations": set(), "listed": False})
        line["corners"][entry["corner"]] = (entry["predicted"], entry["simulated"])
        if margin(entry) is not None:
            line["margins"].append(margin(entry))
        line["simulations"].add(entry["simulation"].split(",")[0])
        line["listed"] = line["listed"] or bool(entry.get("listed_miss"))
    return lines


def render(rows):
    lines = ["# Architecture study of DEFUZZ", "",
             "Written by daysizer.study.report from the study checks in build/study. Each cell",
             "holds the prediction and, after the slash, the checking simulation (hand where no",
             "simulation checks it). The margin is the worst over the corners, of the simulated",
             "figure where there is one; a negative margin misses the limit.", "",
             "Areas are counted from the sizing files with the instance counts of each template,",
             f"a device as W x (L + {common.STRIPS:g} um) and a resistor as "
             f"(W + {common.RES_SPACE:g} um) x (L + {common.RES_HEADS:g} um), both times the",
             f"layout factor of {common.LAYOUT_FACTOR:g}, and a MIM plate as "
             f"(side + {common.MIM_EDGE:g} um)^2, until the drawn area replaces them.", ""]
    lines_by_figure = matrix(rows)
    for form in study.FORMS:
        lines += [f"## {form} form", ""]
        for kind in study.ROWS:
            chosen = {key: line for key, line in lines_by_figure.items()
                      if key[0] == form and key[1] == kind}
            if not chosen:
                continue
            lines += [f"### {kind}", "",
                      "| figure | unit | " + " | ".join(CORNER_ORDER) +
                      " | limit | worst margin | simulation |",
                      "|---|---|" + "---|" * len(CORNER_ORDER) + "---|---|---|"]
            for (_, _, figure, unit), line in sorted(chosen.items()):
                cells = []
                for corner in CORNER_ORDER:
                    if corner not in line["corners"]:
                        cells.append("")
                        continue
                    predicted, simulated = line["corners"][corner]
                    shown = "hand" if simulated is None else _figure(simulated)
                    cells.append(f"{_figure(predicted)} / {shown}")
                limit = line["limit"]
                shown_limit = "" if limit is None else \
                    f"{'max' if 'max' in limit else 'min'} {_figure(next(iter(limit.values())))}"
                worst = _figure(min(line["margins"])) if line["margins"] else ""
                note = " (listed miss of the prediction)" if line["listed"] else ""
                lines.append(f"| {figure} | {unit} | " + " | ".join(cells) +
                             f" | {shown_limit} | {worst} | "
                             f"{', '.join(sorted(line['simulations']))}{note} |")
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daysizer.study.report")
    parser.add_argument("out")
    parser.add_argument("--folder", default=str(study.STUDY))
    args = parser.parse_args(argv)
    try:
        rows = collect(args.folder)
    except study.StudyError as err:
        print(f"study report: {err}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(rows))
    missed = [entry for entry in rows if margin(entry) is not None and margin(entry) < 0]
    print(f"study report: {len(rows)} rows, {len(missed)} beyond their limit, in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

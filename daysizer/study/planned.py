# ============================================================================
# planned.py    MULT cells and their node in the planned form
# ============================================================================

import argparse
import csv
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from daysizer import cells, gmid, netlist, spice, study
from daysizer.model import CONSEQUENTS
from daysizer.sizer import Tables, read_targets
from daysizer.sizer.common import POINTS, finger, tap
from daysizer.sizer.mult import ml_conductance, mult_study

ROOT = study.ROOT
SIZING = ROOT / "build" / "sizing" / "mult.json"
NETLIST = ROOT / "build" / "netlist" / "mult.spice"
SURFACE = ROOT / "tests" / "cases" / "surface_points.csv"
WORK = ROOT / "build" / "study" / "planned"

# spice corner, temperature and supply of each point
RUNS = {
    "tt":      ("tt", None, None),
    "ss":      ("ss", None, None),
    "ff":      ("ff", None, None),
    "ss_cold": ("ss", -40,  None),
    "ff_hot":  ("ff", 85,   1.62),
}
WORKERS = 4

# the specification's surface error and the section 8 shares
SURFACE_LIMIT_MV = 20.0
CELL_SUPPLY_SHARE_UA = 80.0
NODE_TAU_NS = 12.0
LINEARITY = (0.97, 1.03)
FLATNESS_PCT = 10.0


# ----------------------------------------------------------------------------
# Surface points
# ----------------------------------------------------------------------------

def read_points(path=SURFACE):
    """The 121 points with their activations, and the offset state."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    points = []
    for number, entry in enumerate(csv.DictReader(lines)):
        try:
            activations = [float(entry[f"c{rule}"]) for rule in range(1, 10)]
            points.append({"name": f"p{number:03d}", "x1": float(entry["x1"]),
                           "x2": float(entry["x2"]), "activations": activations,
                           "ideal": float(entry["F"])})
        except (KeyError, TypeError, ValueError) as err:
            raise study.StudyError(f"{path}: unreadable point {number} ({err})") from None
    if len(points) != 121:
        raise study.StudyError(f"{path}: {len(points)} points, expected 121")
    points.append({"name": "offset", "x1": None, "x2": None, "activations": [1 / 9] * 9,
                   "ideal": 0.0, "consequents": [0.9] * 9})
    return points


# ----------------------------------------------------------------------------
# Table model of the network
# ----------------------------------------------------------------------------

def cell_current(nfet, ml, tap_v, node, activation, vx0, vcfs):
    """I1 - I2 + I3 - I4 of one cell with its drains held exactly."""
    args = (ml["l"], finger(ml))
    plus = vx0 + activation * vcfs

    def branch(gate, drain):
        return nfet.lookup("id_w", *args, gate, drain) * ml["w"]

    return branch(tap_v, plus) - branch(node, plus) + branch(node, vx0) - branch(tap_v, vx0)


def cell_supply(nfet, ml, tap_v, node, activation, operating):
    """Both mirror devices carry I1 + I3, and each cell has two loop tails."""
    args = (ml["l"], finger(ml))
    plus = operating["vx0"] + activation * operating["vcfs"]
    side = (nfet.lookup("id_w", *args, tap_v, plus) +
            nfet.lookup("id_w", *args, node, operating["vx0"])) * ml["w"]
    return 2 * side + 2 * operating["ota_tail_a"]


def solve_node(nfet, ml, taps, activations, operating):
    active = [(tap_v, activation) for tap_v, activation in zip(taps, activations) if activation > 0]
    if not active:
        raise study.StudyError("a point without an active rule has no weighted mean")

    def total(node):
        return sum(cell_current(nfet, ml, tap_v, node, activation, operating["vx0"],
                                operating["vcfs"]) for tap_v, activation in active)

    low, high = min(taps) - 0.02, max(taps) + 0.02
    return brentq(total, low, high, xtol=1e-7)


def predict_point(nfet, ml, operating, point, vdd):
    window = {"alpha": operating["alpha"], "offset": operating["tap_offset"]}
    consequents = point.get("consequents") or [0.9 + level for level in CONSEQUENTS]
    taps = [tap(window, level, vdd) for level in consequents]
    node = solve_node(nfet, ml, taps, point["activations"], operating)
    out = (node - operating["tap_offset"] * vdd) / operating["alpha"]
    supply = sum(cell_supply(nfet, ml, tap_v, node, activation, operating)
                 for tap_v, activation in zip(taps, point["activations"]))
    return {"error_mv": (out - 0.9 - point["ideal"]) * 1e3, "supply_ua": supply * 1e6}


def node_capacitance(tables, point, devices, operating, level):
    """Gates of ML2 and ML3 and the drains of MS2, MS4 and MC2 of nine cells."""
    vdd = POINTS[point][1]
    window = {"alpha": operating["alpha"], "offset": operating["tap_offset"]}
    node = tap(window, level, vdd)
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    ml, ms, cascode = devices["ml"], devices["ms"], devices["cascode"]
    vx0 = operating["vx0"]

    gates = 2 * nfet.lookup("cgg_w", ml["l"], finger(ml), node, vx0) * ml["w"]

    # the drain capacitance barely moves with the gate, so a typical 0.8 V
    # stands in for the loops' gate levels
    drains = 2 * nfet.lookup("cdd_w", ms["l"], finger(ms), 0.8, node - vx0, vx0) * ms["w"]
    drains += pfet.lookup("cdd_w", cascode["l"], finger(cascode), 0.8, max(vdd - 0.3 - node, 0.01),
                          0.3) * cascode["w"]
    return 9 * (gates + drains)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def render_network(size, mode, points=(), consequents=None):
    env = netlist.environment(ROOT / "benches")
    levels = consequents or [0.9 + level for level in CONSEQUENTS]
    window = {"alpha": size["operating"]["alpha"], "offset": size["operating"]["tap_offset"]}
    return env.get_template("defuzz_planned.sp.j2").render(
        mode=mode, points=points, consequents=levels, input_capacitance=0.0,
        start=tap(window, 0.9, 1.8), **size)


def run_deck(job):
    text, corner, folder, temp, vdd, expect = job
    return spice.run(text, corner, folder, includes=[NETLIST], expect=expect, temp=temp, vdd=vdd)


def point_jobs(size, points):
    """One deck for the 121 points at each point of RUNS, the offset state on its own."""
    jobs = {}
    for name, (corner, temp, vdd) in RUNS.items():
        for group in ("surface", "offset"):
            chosen = [point for point in points if (point["name"] == "offset") == (group == "offset")]
            if group == "offset":
                text = render_network(size, "dc", chosen, [0.9] * 9)
            else:
                text = render_network(size, "dc", chosen)
            expect = [f"{kind}_{point['name']}_{unit}" for point in chosen
                      for kind, unit in (("error", "mv"), ("supply", "ua"))]
            jobs[(name, group)] = (text, corner, str(WORK / f"{group}_{name}"), temp, vdd, expect)
    return jobs


def bench_jobs(size):
    jobs = {}
    for name, (corner, temp, vdd) in RUNS.items():
        step = render_network(size, "step", consequents=[0.4] + [0.9] * 7 + [1.4])
        jobs[(name, "step")] = (step, corner, str(WORK / f"step_{name}"), temp, vdd,
                                ["settle_on_ns", "settle_off_ns", "pole_mhz"])
        for bench, expect in (("mult_lin", ["weight_010", "weight_025", "weight_050"]),
                              ("mult_flat", ["flat_fs_pct"]),
                              ("mult_op", ["margin_min_mv"])):
            text = netlist.render("mult", SIZING, f"{bench}.sp.j2", ROOT / "benches")
            jobs[(name, bench)] = (text, corner, str(WORK / f"{bench}_{name}"), temp, vdd, expect)
    return jobs


# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

def weight_model(nfet, ml, operating, level_v, fraction, difference=0.05):
    def current(activation):
        return cell_current(nfet, ml, level_v + difference / 2, level_v - difference / 2,
                            activation, operating["vx0"], operating["vcfs"])
    return current(fraction) / (fraction * current(1.0))


def flatness_model(nfet, ml, operating, vdd):
    window = {"alpha": operating["alpha"], "offset": operating["tap_offset"]}
    levels = np.arange(0.4, 1.4001, 0.1)
    weights = np.array([ml_conductance(nfet, ml, tap(window, level, vdd), operating["vx0"],
                                       operating["vcfs"]) for level in levels])
    return float(np.max(np.abs(weights / weights.mean() - 1)) * 100)


def largest(figures):
    """Key and value of the largest magnitude; the first key wins a tie."""
    if not figures:
        raise study.StudyError("nothing to pick the largest of")
    key = max(figures, key=lambda name: abs(figures[name]))
    return key, figures[key]


def greatest(figures):
    if not figures:
        raise study.StudyError("nothing to pick the greatest of")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def rows_at(point, size, tables, points, found, mult_study):
    devices, operating = size["devices"], size["operating"]
    vdd = POINTS[point][1]
    nfet = tables.get("nfet", point)
    ml = devices["ml"]
    rows = []

    # surface error of the cells and their supply over the 121 points
    surface = {entry["name"]: predict_point(nfet, ml, operating, entry, vdd) for entry in points}
    simulated = {**found[(point, "surface")], **found[(point, "offset")]}
    errors = {name: surface[name]["error_mv"] for name in surface if name != "offset"}
    worst, predicted_error = largest(errors)
    simulated_worst, simulated_error = largest({name: simulated[f"error_{name}_mv"]
                                                for name in errors})
    where = {entry["name"]: f"({entry['x1']:g}, {entry['x2']:g})" for entry in points
             if entry["x1"] is not None}
    rows.append(study.row("planned", "surface", point, "cells_error_mv", "mV", abs(predicted_error),
                          abs(simulated_error),
                          f"defuzz_planned dc, 121 points, worst at {where[simulated_worst]} "
                          f"(model {where[worst]})", {"abs": 3.0}, {"max": SURFACE_LIMIT_MV}))
    rows.append(study.row("planned", "offset", point, "nominal_offset_mv", "mV",
                          surface["offset"]["error_mv"], simulated["error_offset_mv"],
                          "defuzz_planned dc, offset state", {"abs": 3.0}, None))
    supplies = {name: surface[name]["supply_ua"] for name in surface}
    _, predicted_supply = greatest(supplies)
    _, simulated_supply = greatest({name: simulated[f"supply_{name}_ua"] for name in surface})
    rows.append(study.row("planned", "supply", point, "cells_ua", "uA", predicted_supply,
                          simulated_supply, "defuzz_planned dc, 121 points and offset state",
                          {"ratio": 1.25}, {"max": CELL_SUPPLY_SHARE_UA}))

    # node pole with one cell, and the settle edges of the node alone
    window = {"alpha": operating["alpha"], "offset": operating["tap_offset"]}
    capacitance = node_capacitance(tables, point, devices, operating, 0.4)
    conductance = ml_conductance(nfet, ml, tap(window, 0.4, vdd), operating["vx0"],
                                 operating["vcfs"])
    pole = conductance / (2 * math.pi * capacitance) / 1e6
    step = found[(point, "step")]
    rows.append(study.row("planned", "settling", point, "node_pole_mhz", "MHz", pole,
                          step["pole_mhz"], "defuzz_planned ac, c1 alone", {"ratio": 1.5}, None))
    tau = 1e3 / (2 * math.pi * pole)
    rows.append(study.row("planned", "settling", point, "node_tau_ns", "ns", tau,
                          1e3 / (2 * math.pi * step["pole_mhz"]), "defuzz_planned ac, c1 alone",
                          {"ratio": 1.5}, {"max": NODE_TAU_NS}))
    edge, settle = greatest({"on": step["settle_on_ns"], "off": step["settle_off_ns"]})
    rows.append(study.row("planned", "settling", point, "node_settle_ns", "ns",
                          math.log(100) * tau, settle, f"defuzz_planned tran, {edge} edge",
                          {"ratio": 2.0}, {"max": 80.0}))

    # activation linearity and the common-mode dependence of the weight
    middle = tap(window, 0.9, vdd)
    for fraction, name in ((0.1, "weight_010"), (0.25, "weight_025"), (0.5, "weight_050")):
        rows.append(study.row("planned", "surface", point, name, "1",
                              weight_model(nfet, ml, operating, middle, fraction),
                              found[(point, "mult_lin")][name], "mult_lin",
                              {"abs": 0.03}, None))
    rows.append(study.row("planned", "surface", point, "flatness_pct", "%",
                          flatness_model(nfet, ml, operating, vdd),
                          found[(point, "mult_flat")]["flat_fs_pct"], "mult_flat",
                          {"ratio": 1.5}, {"max": FLATNESS_PCT}))

    # triode margin of ML at the lowest tap
    rows.append(study.row("planned", "headroom", point, "triode_margin_mv", "mV",
                          mult_study[point]["margin"] * 1e3,
                          found[(point, "mult_op")]["margin_min_mv"], "mult_op",
                          {"abs": 15.0}, {"min": 50.0}))
    return rows


def run(samples_root=WORK):
    for path in (SIZING, NETLIST):
        if not Path(path).is_file():
            raise study.StudyError(f"{path}: not found; run make sizing netlist")
    size = cells.load("mult", SIZING)
    size = {"devices": size["devices"], "operating": size["operating"]}
    points = read_points()
    tables = Tables()

    targets = read_targets(ROOT / "sizing" / "targets.toml")
    everything = dict(size["devices"], cascode_leg={
        "type": "pfet", "w": size["operating"]["cascode_leg_w"],
        "l": size["operating"]["cascode_leg_l"], "nf": 1})
    margins = mult_study(tables, everything, size["operating"], targets["window"])

    jobs = {**point_jobs(size, points), **bench_jobs(size)}
    with ProcessPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(run_deck, job) for key, job in jobs.items()}
        found = {key: future.result() for key, future in futures.items()}

    rows = []
    for point in RUNS:
        rows += rows_at(point, size, tables, points, found, margins)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daysizer.study.planned")
    parser.parse_args(argv)
    try:
        rows = run()
        misses = study.write("planned", rows)
    except (study.StudyError, spice.SpiceError, gmid.GmidError, ValueError) as err:
        print(f"planned: {err}", file=sys.stderr)
        return 1
    study.print_rows("planned", rows)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# dividers.py    study rows of CZGEN and the input dividers
# ============================================================================

import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from daysizer import cells, netlist, opcheck, sizing, spice, study
from daysizer.sizer.common import CI_CORNERS, POINTS
from daysizer.study import read_json, sigma

ROOT = Path(__file__).resolve().parent.parent.parent
SIZED = ROOT / "build" / "sizing"
WORK = study.STUDY / "dividers"
SEEDS = range(1, 41)
WORKERS = 4
MC_CORNER = "ff"

# crossings run at the process corner with the point's temperature, and the
# bench supply is set to the point's VDD where the corner's differs
CROSSINGS = ("ss_cold", "ff_hot")

# budgets of architecture section 8 and limits of section 3
CZGEN_SUPPLY = 15.0
DIVIDER_SUPPLY = 20.0
CZGEN_AREA = 200.0
SHARED_AREA = 1500.0
SEPARATE_AREA = 4500.0
OFFSET_SHARE = 1.5
TRIODE_MARGIN = 50.0
PLAN_VX0 = 10.0


class CheckError(study.StudyError):
    pass






def worst_ratio(predicted, simulated):
    """The prediction/simulation pair whose ratio lies furthest from 1."""
    worst = None
    for name, value in predicted.items():
        if name not in simulated:
            raise CheckError(f"no simulated figure for {name}")
        other = simulated[name]
        if value <= 0 or other <= 0:
            distance = math.inf
        else:
            distance = abs(math.log(value / other))
        if worst is None or distance > worst[0]:
            worst = (distance, name, value, other)
    if worst is None:
        raise CheckError("no figures to compare")
    return worst[1:]


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def netlists(folder):
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for cell in ("czgen", "dividers"):
        paths[cell] = folder / f"{cell}.spice"
        paths[cell].write_text(netlist.render(cell, SIZED / f"{cell}.json"))
    return paths


def bench(name, **context):
    return netlist.environment(ROOT / "benches").get_template(f"{name}.sp.j2").render(**context)


def supply_of(point):
    """Bench supply: the corner's own, or the point's VDD where they differ."""
    process, vdd, _ = POINTS[point]
    return "{vdd}" if spice.CORNERS[process]["vdd"] == vdd else f"{vdd}"


def run_point(text, point, folder, includes, expect):
    process, _, temp = POINTS[point]
    if point in CI_CORNERS:
        return spice.run(text, point, folder, includes=includes, expect=expect)
    return spice.run(text, process, folder, includes=includes, expect=expect, temp=temp)


def sample(job):
    text, folder, includes, seed = job
    return spice.run(text, MC_CORNER, folder, includes=includes, seed=seed,
                     expect=["offset_mv", "pass_offset_mv", "cz_mv"])


# ----------------------------------------------------------------------------
# CZGEN
# ----------------------------------------------------------------------------

def czgen_rows(folder, paths, failures):
    size = cells.load("czgen", SIZED / "czgen.json")
    predicted = read_json(SIZED / "czgen.study.json")
    devices = sorted({(row["name"], row["type"]) for row in
                      opcheck.read_predictions(SIZED / "czgen.predicted.json", "czgen")
                      if row["kind"] == "id"})
    names = [name.lower() for name, _ in devices]
    expect = ["cz_mv", "cz_rout_kohm", "supply_ua", "vcp_v", "vbp_v",
              *(f"{kind}_bias_{name}" for kind in ("id", "gm") for name in names),
              *(f"headroom_{name}_mv" for name in names)]
    rows = []
    for point in POINTS:
        text = bench("czgen_opcheck", check_devices=devices, supply=supply_of(point), **size)
        found = run_point(text, point, folder / f"czgen_{point}", [paths["czgen"]], expect)
        hand = predicted["points"][point]

        # every device current and gm against the tables, a factor of 2 fails
        for kind, table in (("id", "currents_kit"), ("gm", "gm_kit")):
            simulated = {name: found[f"{kind}_bias_{name.lower()}"] for name, _ in devices}
            name, value, other = worst_ratio(hand[table], simulated)
            ok = opcheck.within(value, other)
            print(f"dividers: czgen {point} worst {kind} {name} predicted {value:.4g} "
                  f"simulated {other:.4g}{'' if ok else '  OFF BY A FACTOR OF 2'}")
            if not ok:
                failures.append(f"czgen {point} {kind} of {name}")

        simulation = "czgen_opcheck"
        rows.append(study.row("planned", "headroom", point, "czgen cz level (Vx0)", "mV",
                              hand["cz_kit"] * 1e3, found["cz_mv"], simulation, {"ratio": 1.05},
                              {"min": PLAN_VX0}))
        rows.append(study.row("planned", "headroom", point,
                              "czgen cz level with the model's resistor TC", "mV",
                              hand["cz"] * 1e3, None, "hand", {"ratio": 1.05}, {"min": PLAN_VX0}))
        rows.append(study.row("planned", "settling", point,
                              "czgen cz output resistance times nine reference gates", "ns",
                              hand["zero_tau_kit"] * 1e9,
                              found["cz_rout_kohm"] * 1e3 * hand["zero_load"] * 1e9, simulation,
                              {"ratio": 1.1}))
        rows.append(study.row("planned", "supply", point, "czgen and bias supply current", "uA",
                              hand["supply_kit"] * 1e6, found["supply_ua"], simulation,
                              {"ratio": 1.1}, {"max": CZGEN_SUPPLY}))
        for node in ("vbp", "vcp"):
            rows.append(study.row("planned", "settling", point,
                                  f"czgen {node} time constant with the gates of nine cells", "ns",
                                  hand[f"{node}_tau"] * 1e9, None, "hand", {"ratio": 1.2}))
        rows.append(study.row("planned", "headroom", point, "czgen vcp level", "V",
                              hand["vcp"], found["vcp_v"], simulation, {"abs": 0.03}))
        rows.append(study.row("planned", "headroom", point, "czgen vbp level", "V",
                              hand["vbp"], found["vbp_v"], simulation, {"abs": 0.03}))
        for name, _ in devices:
            rows.append(study.row("planned", "headroom", point, f"czgen {name} VDS - VDSAT", "mV",
                                  hand["headroom_kit"][name] * 1e3,
                                  found[f"headroom_{name.lower()}_mv"], simulation, {"abs": 50.0},
                                  {"min": 0.0}))
    rows.append(study.row("planned", "area", "all",
                          "czgen devices and resistor, counted with instance counts", "um2",
                          predicted["area"], None, "hand", {"ratio": 1.5}, {"max": CZGEN_AREA}))
    return rows, predicted


# ----------------------------------------------------------------------------
# Dividers
# ----------------------------------------------------------------------------

def divider_rows(folder, paths):
    size = cells.load("dividers", SIZED / "dividers.json")
    mult = cells.load("mult", SIZED / "mult.json")
    figures = read_json(SIZED / "dividers.study.json")
    shared, separate, passing = figures["shared"], figures["separate"], figures["pass"]
    context = dict(size, mult=dict(mult["operating"], ml=mult["devices"]["ml"]))
    expect = [f"{name}_{state}" for name in ("vb", "vbp", "alpha", "pass_alpha")
              for state in ("low", "high", "mid")]
    expect = [name if "alpha" in name else f"{name}_v" for name in expect]
    expect += [f"{name}_{state}_ua" for name in ("supply", "pass_supply")
               for state in ("low", "high")] + ["tau_ns"]

    rows = []
    alpha = shared["alpha"]
    simulation = "dividers_dc"
    low_state, high_state = "all_0.4", "all_1.4"
    for point in POINTS:
        hand, kit = shared["points"][point], shared["simulated"][point]
        pass_hand, pass_kit = passing["points"][point], passing["simulated"][point]
        three = separate["points"][point]
        text = bench("dividers_dc", supply=supply_of(point), **context)
        found = run_point(text, point, folder / f"dividers_{point}", [paths["dividers"]], expect)
        for state, name in ((low_state, "low"), (high_state, "high")):
            level = state.split("_")[1]
            rows.append(study.row("planned", "gain", point, f"divider ratio, inputs at {level} V",
                                  "1", alpha, found[f"alpha_{name}"], simulation, {"abs": 1e-3}))
            rows.append(study.row("planned", "headroom", point,
                                  f"resistive VB shift, inputs at {level} V", "mV",
                                  kit[state]["shift"] * 1e3,
                                  (found[f"vb_{name}_v"] - kit["vb_nominal"]) * 1e3,
                                  simulation, {"abs": 3.0}))
            rows.append(study.row("pass", "headroom", point,
                                  f"VBp shift from 0.9 V, inputs at {level} V", "mV",
                                  pass_kit[state]["shift"] * 1e3,
                                  (found[f"vbp_{name}_v"] - found["vbp_mid_v"]) * 1e3,
                                  simulation, {"abs": 3.0}))
            rows.append(study.row("pass", "gain", point, f"pass divider ratio, inputs at {level} V",
                                  "1", passing["alpha"], found[f"pass_alpha_{name}"], simulation,
                                  {"abs": 1e-3}))

        # window of section 3
        floor = hand["low_tap"] - hand["resistive"]["low_margin"]
        rows.append(study.row("planned", "headroom", point,
                              "lowest tap margin, resistive VB", "mV",
                              kit["resistive"]["low_margin"] * 1e3,
                              (found["tap_low_v"] - floor) * 1e3,
                              simulation, {"abs": 3.0}, {"min": TRIODE_MARGIN}))
        for option, entry in (("buffered VB", hand["buffered"]), ("separate dividers", three)):
            rows.append(study.row("planned", "headroom", point, f"lowest tap margin, {option}",
                                  "mV", entry["low_margin"] * 1e3, None, "hand", {"abs": 3.0},
                                  {"min": TRIODE_MARGIN}))
        for option, entry in (("resistive VB", hand["resistive"]),
                              ("buffered VB", hand["buffered"]), ("separate dividers", three)):
            rows.append(study.row("planned", "headroom", point,
                                  f"highest tap, room left to the output cascode, {option}", "mV",
                                  entry["high_margin"] * 1e3, None, "hand", {"abs": 3.0},
                                  {"min": 0.0}))
        rows.append(study.row("pass", "headroom", point, "Vcm of the pass taps", "V",
                              pass_hand["vcm"], None, "hand", {"abs": 0.005}))

        # tap against its cell
        rows.append(study.row("planned", "settling", point, "tap time constant, shared VB", "ns",
                              kit["tau"] * 1e9, found["tau_ns"], simulation, {"ratio": 1.2}))
        rows.append(study.row("planned", "settling", point,
                              "tap time constant, shared VB, model's resistor TC", "ns",
                              hand["tau"] * 1e9, None, "hand", {"ratio": 1.2}))
        rows.append(study.row("planned", "settling", point, "tap time constant, separate dividers",
                              "ns", three["tau"] * 1e9, None, "hand", {"ratio": 1.2}))

        # supply over the 121 points: every input at 0.4 V or at 1.4 V
        worst = max(kit[low_state]["supply"], kit[high_state]["supply"])
        measured = max(found["supply_low_ua"], found["supply_high_ua"])
        rows.append(study.row("planned", "supply", point, "dividers and resistive VB", "uA",
                              worst * 1e6, measured, simulation, {"ratio": 1.05},
                              {"max": DIVIDER_SUPPLY}))
        for option, entry, key in (("dividers and buffered VB, feedback copy", hand,
                                    "buffered_copy"),
                                   ("dividers and buffered VB, 13 kOhm feedback", hand,
                                    "buffered_fast"),
                                   ("13 kOhm feedback divider alone", hand, "fast_feedback"),
                                   ("separate dividers", three, "supply")):
            rows.append(study.row("planned", "supply", point, option, "uA", entry[key] * 1e6, None,
                                  "hand", {"ratio": 1.05}, {"max": DIVIDER_SUPPLY}))
        worst = max(pass_kit[low_state]["supply"], pass_kit[high_state]["supply"])
        measured = max(found["pass_supply_low_ua"], found["pass_supply_high_ua"])
        rows.append(study.row("pass", "supply", point, "pass dividers and resistive VBp", "uA",
                              worst * 1e6, measured, simulation, {"ratio": 1.05},
                              {"max": DIVIDER_SUPPLY}))

        # offset at out by hand at every point
        rows.append(study.row("planned", "offset", point, "divider offset at out, sigma, "
                              "13 kOhm feedback", "mV", shared["offset"][point]["fast"] * 1e3,
                              None, "hand", {"ratio": 1.3}, {"max": OFFSET_SHARE}))
        rows.append(study.row("planned", "offset", point, "divider offset at out, sigma, "
                              "separate dividers", "mV", three["offset"] * 1e3, None, "hand",
                              {"ratio": 1.3}, {"max": OFFSET_SHARE}))

    for form, name, entry, limit in (("planned", "shared VB", shared, SHARED_AREA),
                                     ("planned", "separate dividers", separate, SEPARATE_AREA),
                                     ("pass", "pass dividers and VBp", passing, SHARED_AREA)):
        rows.append(study.row(form, "area", "all",
                              f"{name}, ten dividers, counted with instance counts", "um2",
                              entry["area"], None, "hand", {"ratio": 1.5}, {"max": limit}))
        rows.append(study.row(form, "area", "all", f"{name}, squares", "1", entry["squares"], None,
                              "hand", {"ratio": 1.5}))
    return rows, figures


# ----------------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------------

def mismatch_rows(folder, paths, figures, czgen):
    size = cells.load("dividers", SIZED / "dividers.json")
    text = bench("dividers_mc", czgen=cells.load("czgen", SIZED / "czgen.json"), **size)
    includes = [paths["dividers"], paths["czgen"]]
    jobs = [(text, folder / f"mc_{seed}", includes, seed) for seed in SEEDS]
    with ProcessPoolExecutor(max_workers=min(WORKERS, os.cpu_count() or 1)) as pool:
        samples = list(pool.map(sample, jobs))
    shared, passing = figures["shared"], figures["pass"]
    simulation = f"dividers_mc, {len(samples)} seeds"
    return [
        study.row("planned", "offset", MC_CORNER, "divider offset at out, sigma, feedback copy",
                  "mV", shared["offset"][MC_CORNER]["copy"] * 1e3,
                  sigma(found["offset_mv"] for found in samples), simulation, {"ratio": 1.3},
                  {"max": OFFSET_SHARE}),
        study.row("pass", "offset", MC_CORNER, "pass divider offset at out, sigma", "mV",
                  passing["points"][MC_CORNER]["offset"] * 1e3,
                  sigma(found["pass_offset_mv"] for found in samples), simulation, {"ratio": 1.3},
                  {"max": OFFSET_SHARE}),
        study.row("planned", "spread", MC_CORNER, "czgen cz sigma", "mV",
                  czgen["cz_sigma"][MC_CORNER] * 1e3,
                  sigma(found["cz_mv"] for found in samples), simulation, {"ratio": 1.5}),
    ]


def main():
    folder = WORK
    failures = []
    try:
        paths = netlists(folder)
        rows, czgen = czgen_rows(folder, paths, failures)
        divider, figures = divider_rows(folder, paths)
        rows += divider
        rows += mismatch_rows(folder, paths, figures, czgen)
        misses = study.write("dividers", rows)
    except (CheckError, spice.SpiceError, sizing.SizingError, opcheck.CheckError,
            study.StudyError) as err:
        print(f"dividers: {err}", file=sys.stderr)
        return 1
    study.print_rows("dividers", rows)
    for entry in rows:
        if study.meets(entry) is False:
            print(f"dividers: {entry['form']} {entry['row']} {entry['corner']} {entry['figure']} "
                  f"misses its limit {entry['limit']}")
    for failure in failures:
        print(f"dividers: {failure} is off by a factor of 2 or more", file=sys.stderr)
    return 1 if misses or failures else 0


if __name__ == "__main__":
    sys.exit(main())

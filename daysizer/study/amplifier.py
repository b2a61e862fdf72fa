# ============================================================================
# amplifier.py    study rows of the output amplifier of both forms
# ============================================================================

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from daysizer import cells, netlist, opcheck, sizing, spice, study
from daysizer.sizer.common import CI_CORNERS, POINTS
from daysizer.study import read_json, sigma

ROOT = Path(__file__).resolve().parent.parent.parent
SIZED = ROOT / "build" / "sizing"
WORK = study.STUDY / "amplifier"
FORMS = {"amp_planned": "planned", "amp_pass": "pass", "amp_invert": "pass"}
DIFFERENCE = ("amp_pass", "amp_invert")
BENCHES = ("loop", "step", "op")
SEEDS = range(1, 41)
MC_CORNER = "tt"
WORKERS = 4

# crossings run at their process corner with the point's temperature and VDD
CROSSINGS = ("ss_cold", "ff_hot")

# budgets of architecture sections 5, 6 and 8
TAU = 6.0
MARGIN = 55.0
GAIN = 70.0
SETTLING = 80.0
SUPPLY = 60.0
STEP = 0.5
BAND = 0.01 * STEP * 1e3
OFFSET = 2.2
# a y- offset d of one rule moves s- by d times the rule's share of the
# conductance, and out by that over the pass form's beta of 0.2; the offset
# bench sets nine equal shares
PASS_GAIN = 5.0
SHARES = 9
AREA = 1500.0
LOAD_AREA = 500.0
NETWORK_AREA = 600.0

# how close a simulation must come to its prediction: a factor of 2 in V/V
# is 6.02 dB, and the residue at 100 ns is held to half of the 1% band of
# the 0.5 V step
GAIN_DB = {"abs": 6.02}
RATIO = {"ratio": 2.0}
PHASE = {"abs": 10.0}
HEADROOM = {"abs": 0.1}
RESIDUE = {"abs": 2.5}
LEVELS = (("0p4", "0.4"), ("0p9", "0.9"), ("1p4", "1.4"))

# an operating point further off than these has left the closed loop; out
# may sit some 50 mV off its level where the divider current drops across
# the reference node's resistance
SETTLED_OUT = 0.1
SETTLED_OFFSET = 50.0
# y- moves by this fraction of a consequent step
INVERTED_SWING = 0.1
VCM = 0.30
MID = 0.9


class CheckError(study.StudyError):
    pass






def least_headroom(figures):
    """(device, value) of the least VDS - VDSAT printed over the output levels."""
    found = {}
    for name, value in figures.items():
        if not name.startswith("headroom_"):
            continue
        device = name.split("_", 2)[2]
        found[device] = min(found.get(device, math.inf), value)
    if not found:
        raise CheckError("no headroom figures printed")
    device = min(found, key=lambda key: found[key])
    return device.upper(), found[device]


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def point_args(point):
    process, vdd, temp = POINTS[point]
    if point in CI_CORNERS:
        return process, {}
    return process, {"temp": temp, "vdd": vdd}


def bench_deck(cell, sized, bench, predicted):
    if bench == "op":
        return opcheck.deck(cell, sized / f"{cell}.json", predicted)
    return netlist.render(cell, sized / f"{cell}.json", f"amp_{bench}.sp.j2", ROOT / "benches")


EXPECT = {
    "loop": ("ugf_mhz", "margin_deg", "loop_db"),
    "step": ("settle_rise_ns", "settle_fall_ns", "left_rise_mv", "left_fall_mv", "tau_ns",
             "step_v"),
    "op":   tuple(f"{name}_{tag}{unit}" for tag, _ in LEVELS
                  for name, unit in (("gain", "_db"), ("supply", ""), ("out", ""))),
}


def output_level(cell, level):
    """Level of out for an external level; the inverting stage gives y-."""
    if cell == "amp_invert":
        return VCM - INVERTED_SWING * (level - MID)
    return level


def run_bench(job):
    cell, bench, point, deck, netlist_path, work = job
    corner, extra = point_args(point)
    folder = Path(work) / f"{cell}_{bench}_{point}"
    found = spice.run(deck, corner, folder, includes=[netlist_path], expect=EXPECT[bench], **extra)
    scale = INVERTED_SWING if cell == "amp_invert" else 1.0
    if bench == "op":
        for tag, level in LEVELS:
            wanted = output_level(cell, float(level))
            if abs(found[f"out_{tag}"] - wanted) > SETTLED_OUT * scale:
                raise CheckError(f"{folder}: out reads {found[f'out_{tag}']:.3f} V for "
                                 f"{wanted:.3f} V; the loop did not settle")
    if bench == "step":
        wanted = output_level(cell, MID + STEP) - output_level(cell, MID)
        if abs(found["step_v"] - wanted) > SETTLED_OUT * scale:
            raise CheckError(f"{folder}: out stepped by {found['step_v']:.3f} V, not "
                             f"{wanted:.3f} V")
    return job[:3], found


def sample_names():
    return [f"offset_{cell}{tag}_mv" for cell in FORMS
            for tag in ("", "_high") if cell in DIFFERENCE or not tag]


def run_sample(job):
    seed, deck, includes, work = job
    names = sample_names()
    folder = Path(work) / f"offset_{seed:02d}"
    found = spice.run(deck, MC_CORNER, folder, includes=includes, expect=names, seed=seed)
    for name in names:
        if abs(found[name]) > SETTLED_OFFSET:
            raise CheckError(f"{folder}: {name} = {found[name]:.4g}; the loop did not settle")
    return seed, found


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def form_rows(cell, predicted, simulated, checked):
    """Rows of one configuration from its predicted figures and the bench figures."""
    form = FORMS[cell]
    inverter = cell == "amp_invert"
    rows = []

    def add(row_name, point, figure, unit, value, sim, bench, tolerance, limit=None):
        rows.append(study.row(form, row_name, point, figure, unit, value, sim,
                              bench if sim is not None else "hand", tolerance, limit))

    # the inverting stage's figures carry its name, so they stay apart from
    # the output amplifier's rows of the same form
    name = "inverting stage, " if inverter else ""
    for point, figures in predicted["points"].items():
        loop = simulated.get((cell, "loop", point))
        step = simulated.get((cell, "step", point))
        op = simulated.get((cell, "op", point))

        for tag, level in LEVELS:
            where = f"consequent at {level} V" if inverter else f"out at {level} V"
            add("gain", point, f"{name}open-loop DC gain, {where}", "dB",
                figures["gain_db"][level], op and op[f"gain_{tag}_db"], "amp_op", GAIN_DB,
                None if inverter else {"min": GAIN})
        add("loop", point, f"{name}unity-gain frequency of the loop, out at "
            f"{'Vcm' if inverter else '0.9 V'}", "MHz",
            figures["ugf_mhz"], loop and loop["ugf_mhz"], "amp_loop", RATIO)
        add("loop", point, f"{name}phase margin with the "
            f"{'rule load' if inverter else 'feedback network'}", "deg",
            figures["margin_deg"], loop and loop["margin_deg"], "amp_loop", PHASE,
            {"min": MARGIN})
        add("loop", point, f"{name}closed-loop time constant, "
            f"{'1 mV' if inverter else '10 mV'} step", "ns", figures["tau_ns"],
            step and step["tau_ns"], "amp_step", RATIO, None if inverter else {"max": TAU})
        for edge in ("rise", "fall"):
            if inverter:
                add("settling", point, f"{name}1% settling of y- after a 0.5 V consequent "
                    f"step, {edge} edge", "ns", figures[f"settling_{edge}_ns"],
                    step and step[f"settle_{edge}_ns"], "amp_step", RATIO)
                continue
            add("settling", point, f"1% settling of a 0.5 V step behind the summing node, "
                f"{edge} edge", "ns", figures[f"settling_{edge}_ns"],
                step and step[f"settle_{edge}_ns"], "amp_step", RATIO, {"max": SETTLING})
            add("settling", point, f"error left 100 ns after the {edge} edge", "mV",
                figures[f"residue_{edge}_mv"], step and step[f"left_{edge}_mv"], "amp_step",
                RESIDUE, {"max": BAND})
        add("supply", point, f"{name}supply current with the bias current, worst "
            f"{'consequent' if inverter else 'output level'}", "uA", figures["supply_ua"],
            op and max(op[f"supply_{tag}"] for tag, _ in LEVELS) * 1e6, "amp_op", RATIO,
            None if inverter else {"max": SUPPLY})

        if op is not None:
            device, value = least_headroom(op)
        else:
            device = min(figures["headroom_v"], key=lambda key: figures["headroom_v"][key])
            value = None
        span = "consequent 0.4 V to 1.4 V" if inverter else "out 0.4 V to 1.4 V"
        add("headroom", point, f"{name}least VDS - VDSAT over {span} ({device})", "V",
            figures["headroom_v"][device], value, "amp_op", HEADROOM, {"min": 0.0})

        mc = point == MC_CORNER
        if inverter:
            sigma = figures["offset_out_mv"]
            high = figures["offset_high_out_mv"]
            add("offset", point, f"{name}offset sigma of y-", "mV", sigma,
                checked.get(cell) if mc else None, "amp_offset", RATIO)
            add("offset", point, f"{name}offset sigma of y-, consequent at 1.4 V", "mV", high,
                checked.get(cell + "_high") if mc else None, "amp_offset", RATIO)
            for label, factor in (("one full rule", PASS_GAIN),
                                  ("nine rules at a ninth", PASS_GAIN / math.sqrt(SHARES))):
                found = checked.get(cell)
                add("offset", point, f"{name}offset sigma at out, {label}", "mV",
                    sigma * factor, found * factor if mc and found is not None else None,
                    "amp_offset", RATIO)
            continue
        add("offset", point, "input offset sigma referred to out", "mV",
            figures["offset_out_mv"], checked.get(cell) if mc else None, "amp_offset", RATIO,
            {"max": OFFSET})
        if cell in DIFFERENCE:
            add("offset", point, "input offset sigma referred to out, out at 1.4 V", "mV",
                figures["offset_high_out_mv"], checked.get(cell + "_high") if mc else None,
                "amp_offset", RATIO)

    counted = ", counted with instance counts"
    add("area", "all", ("inverting stage devices and compensation" if inverter else
                        "amplifier devices and compensation") + counted, "um2",
        predicted["area_um2"], None, "hand", RATIO, None if inverter else {"max": AREA})
    if inverter:
        add("area", "all", f"{name}nine stages{counted}", "um2", SHARES * predicted["area_um2"],
            None, "hand", RATIO)
        add("supply", "ff", f"{name}nine stages, worst consequent", "uA",
            SHARES * predicted["points"]["ff"]["supply_ua"], None, "hand", RATIO)
        add("loop", "all", f"{name}time constant of the divider tap with its gate load",
            "ns", predicted["node_tau_ns"], None, "hand", RATIO)
        return rows
    add("area", "all", f"1 pF MIM load{counted}", "um2", predicted["load_area_um2"], None,
        "hand", RATIO, {"max": LOAD_AREA})
    add("area", "all", f"feedback network capacitors{counted}", "um2",
        predicted["network_capacitor_um2"], None, "hand", RATIO, {"max": NETWORK_AREA})
    add("area", "all", f"feedback network xhigh-poly resistors{counted}", "um2",
        predicted["network_resistor_um2"], None, "hand", RATIO)
    add("supply", "ff", "feedback divider current at the extreme output level", "uA",
        predicted["network_current_ua"], None, "hand", RATIO)
    return rows


def opcheck_failures(cell, predicted_rows, simulated, points):
    failures = []
    for point in points:
        if point not in CI_CORNERS:
            continue
        found = simulated[(cell, "op", point)]
        for row in predicted_rows:
            if row["corner"] != point:
                continue
            name = opcheck.figure_name(row)
            if name not in found:
                raise CheckError(f"{cell} {point}: {name} not printed")
            if not opcheck.within(row["value"], found[name]):
                failures.append(f"{cell} {point} {row['kind']} {row['name']}: predicted "
                                f"{row['value']:.4g}, simulated {found[name]:.4g}")
    return failures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(sized=SIZED, work=WORK, crossings=False):
    sized, work = Path(sized), Path(work)
    work.mkdir(parents=True, exist_ok=True)
    points = CI_CORNERS + (CROSSINGS if crossings else ())
    predicted, predicted_rows, jobs, forms, includes = {}, {}, [], [], []
    for cell in FORMS:
        predicted[cell] = read_json(sized / f"{cell}.study.json")
        predicted_rows[cell] = opcheck.read_predictions(sized / f"{cell}.predicted.json", cell)
        size = cells.load(cell, sized / f"{cell}.json")
        cell_netlist = work / f"{cell}.spice"
        cell_netlist.write_text(netlist.render(cell, sized / f"{cell}.json", "amplifier.spice.j2"))
        includes.append(cell_netlist)
        forms.append({"cell": cell, "operating": size["operating"]})
        for bench in BENCHES:
            deck = bench_deck(cell, sized, bench, predicted_rows[cell])
            jobs += [(cell, bench, point, deck, cell_netlist, work) for point in points]
    offset_deck = netlist.environment(ROOT / "benches").get_template("amp_offset.sp.j2").render(
        forms=forms)
    samples = [(seed, offset_deck, includes, work) for seed in SEEDS]

    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        simulated = dict(pool.map(run_bench, jobs))
        offsets = dict(pool.map(run_sample, samples))

    checked = {name.removeprefix("offset_").removesuffix("_mv"):
               sigma(offsets[seed][name] for seed in SEEDS) for name in sample_names()}
    for name in checked:
        checked[name] /= predicted[name.removesuffix("_high")]["beta"]
    rows, failures = [], []
    for cell in FORMS:
        rows += form_rows(cell, predicted[cell], simulated, checked)
        failures += opcheck_failures(cell, predicted_rows[cell], simulated, points)
    return rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daysizer.study.amplifier")
    parser.add_argument("--sized", default=str(SIZED))
    parser.add_argument("--crossings", action="store_true",
                        help="also run ss 1.62 V -40 C and ff 1.62 V 85 C")
    args = parser.parse_args(argv)
    try:
        rows, failures = run(args.sized, crossings=args.crossings)
        misses = study.write("amplifier", rows)
    except (CheckError, spice.SpiceError, sizing.SizingError, opcheck.CheckError,
            study.StudyError) as err:
        print(f"amplifier: {err}", file=sys.stderr)
        return 1
    study.print_rows("amplifier", rows)
    for failure in failures:
        print(f"amplifier: operating point off by a factor of 2: {failure}", file=sys.stderr)
    return 1 if misses or failures else 0


if __name__ == "__main__":
    sys.exit(main())

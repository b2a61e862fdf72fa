# ============================================================================
# rule.py    rule cell, its servo and the nine-rule network
# ============================================================================

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from daysizer import cells, model, netlist, spice, study, surface
from daysizer.study import read_json, sigma
from daysizer.study import tap as tap_study

NAME    = "rule"
FORM    = "pass"
SIZED   = study.ROOT / "build" / "sizing"
RUNS    = study.STUDY / "rule"
SURFACE = study.ROOT / "tests" / "cases" / "surface_points.csv"

CORNERS = ("tt", "ss", "ff")
SAMPLES = 40
SEEDS   = tuple(range(1, SAMPLES + 1))
WORKERS = 8

LEVELS = (("idle", 0.0), ("hundredth", 0.01), ("ninth", 1 / 9), ("full", 1.0))
LOOP_LEVELS = (("hundredth", 0.01), ("ninth", 1 / 9), ("full", 1.0))
LOOPS = ("servo", "booster")
STEPS = (("full", 0.0, 1.0), ("ninth", 0.0, 1 / 9), ("fall", 1.0, 0.0))
SOURCES = ("mirror", "ideal")

# settle and kick benches, times in ns
SETTLE = {"t_step": 300, "t_end": 800}
KICK   = {"t_step": 300, "t_end": 900, "ramp_ns": 10}
# the readout's input on each summing node until it is sized
NODE_LOAD = 40e-15
# network: one state every hold ns, ramped over ramp ns, at most step ns apart
NETWORK = {"hold": 1000, "ramp": 20, "step": 10}

# targets of the rule (specification's limits stand in signoff)
MARGIN_LIMIT_DEG = 60.0
SETTLE_LIMIT_NS  = 60.0
ERROR_LIMIT_PCT  = 3.0
IDLE_LIMIT_PCT   = 0.1
SURFACE_LIMIT_MV = 12.0
KICK_BAND_MV     = 0.1
SETTLE_BAND      = 0.01

# how close each simulation must come to its prediction
ERROR_TOLERANCE_PCT   = 2.5
GATE_TOLERANCE_V      = 0.05
VR_TOLERANCE_MV       = 1.0
MARGIN_TOLERANCE_DEG  = 20.0
SURFACE_TOLERANCE_MV  = 6.0
RATIO                 = {"ratio": 2.0}
IDLE                  = {"ratio": 3.0}
SUPPLY                = {"ratio": 1.2}


class RuleError(study.StudyError):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_sized(sized=SIZED):
    sized = Path(sized)
    size = cells.load("rule", sized / "rule.json")
    predicted = read_json(sized / "rule.study.json", "sizer study")
    try:
        for corner in CORNERS:
            point = predicted["points"][corner]
            point["servo"]["full"]["margin_deg"], point["error_pct"]["ninth"]
            point["surface_worst_mv"], point["idle_pct"], point["gate_full"]
        predicted["area"]["rules_um2"], predicted["currents"]["booster"]
    except (KeyError, TypeError) as err:
        raise RuleError(f"{sized / 'rule.study.json'}: lacks {err}") from None
    return size, predicted


def chip_test_states(points):
    """The surface points with the chip-test consequents, in the file's order."""
    return [{"name": f"p{index}", "x1": x1, "x2": x2, "activations": list(activations),
             "consequents": list(model.CONSEQUENTS), "ideal_mv": 1e3 * ideal}
            for index, (x1, x2, activations, ideal) in enumerate(points)]


# ----------------------------------------------------------------------------
# Figures from the runs
# ----------------------------------------------------------------------------

def read_wave(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: waveform not found")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise RuleError(f"{path}: unreadable waveform ({err})") from None
    if data.shape[0] < 10 or data.shape[1] < columns + 1 or not np.all(np.isfinite(data)):
        raise RuleError(f"{path}: waveform of shape {data.shape} is not a run of this bench")
    return data


def settling(time, value, start_at, band, where):
    """Time after start_at from which value stays within band of its last sample."""
    if not time[0] < start_at < time[-1]:
        raise RuleError(f"{where}: the run does not span the step at {start_at} ns")
    final = value[-1]
    after = time > start_at
    outside = np.flatnonzero(after & (np.abs(value - final) > band))
    if outside.size == 0:
        raise RuleError(f"{where}: no sample after the step lies outside the band")
    last = time[outside[-1]]
    if last > start_at + 0.8 * (time[-1] - start_at):
        raise RuleError(f"{where}: not settled by the end of the run")
    return float(last - start_at)


def step_settling(path, start_level, end_level, t_step):
    """1% settling of the pass conductance; the band is 1% of full scale on the
    fall and 1% of the step on a rise."""
    data = read_wave(path, 2)
    time, conductance = data[:, 0] * 1e9, data[:, 1]
    before = float(np.interp(t_step - 1, time, conductance))
    step = conductance[-1] - before
    if abs(step) <= 0 or (end_level > start_level) != (step > 0):
        raise RuleError(f"{path}: the conductance did not move with the step")
    full = max(abs(before), abs(conductance[-1]))
    band = SETTLE_BAND * (full if end_level < start_level else abs(step))
    return settling(time, conductance, t_step, band, str(path)), float(conductance[-1])


def kick_figures(path, t_step, t_end):
    """Peak of y9+ away from its final value, its recovery within 0.1 mV, and the 1%
    settling of F on its 0.5 V step."""
    data = read_wave(path, 4)
    time, out, plus = data[:, 0] * 1e9, data[:, 1], data[:, 3]
    start = float(np.interp(t_step - 1, time, out))
    if abs(out[-1] - start) < 0.1:
        raise RuleError(f"{path}: F moved by {out[-1] - start:.3f} V, not the 0.5 V step")
    after = time > t_step
    peak = float(np.abs(plus - plus[-1])[after].max()) * 1e3
    recovery = settling(time, plus, t_step, KICK_BAND_MV * 1e-3, f"{path}: y9+")
    return peak, recovery, settling(time, out, t_step, SETTLE_BAND * abs(out[-1] - start),
                                    f"{path}: F")


def worst_state(states, found, where):
    """State of largest |F - ideal|; the first wins a tie."""
    if not states:
        raise RuleError(f"{where}: no states")
    errors = []
    for state in states:
        key = f"f_{state['name']}_mv"
        if key not in found:
            raise RuleError(f"{where}: no figure {key}")
        errors.append(found[key] - state["ideal_mv"])
    index = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return states[index], errors[index]


def relative_sigma(values, where):
    values = [float(value) for value in values]
    mean = float(np.mean(values))
    if not mean > 0:
        raise RuleError(f"{where}: mean {mean} is not positive")
    return 100 * sigma(values) / mean


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def render(template, context, **extra):
    env = netlist.environment(study.ROOT / "benches")
    banner = f"{template.removesuffix('.sp.j2')}.sp    generated by daysizer.study.rule"
    try:
        return env.get_template(template).render(banner=banner, **context, **extra)
    except jinja2.TemplateNotFound as err:
        raise RuleError(f"no bench template {err}") from None


def jobs_of(context, predicted, states, runs, includes):
    """Every run of the check as (key, deck, corner, folder, seed, expect)."""
    jobs = []

    def add(key, text, corner, folder, expect, seed=None):
        jobs.append((key, text, corner, str(runs / folder), [str(path) for path in includes],
                     seed, expect))

    network = render("rule_network.sp.j2", context, states=states, **NETWORK)
    for corner in CORNERS:
        add(("network", corner), network, corner, f"network_{corner}",
            [f"f_{state['name']}_mv" for state in states])

    op_text = render("rule_op.sp.j2", context, levels=LEVELS)
    op_expect = [f"{kind}_{name}_{unit}" for name, _ in LEVELS
                 for kind, unit in (("conductance_plus", "us"), ("conductance_minus", "us"),
                                    ("gate", "v"), ("drain_error", "mv"), ("vr", "mv"),
                                    ("supply", "ua"), ("source_vsd", "v"))]
    sample_text = render("rule_op.sp.j2", context, levels=LEVELS[2:])
    sample_expect = [name for name in op_expect if "_ninth_" in name or "_full_" in name]
    for corner in CORNERS:
        add(("op", corner), op_text, corner, f"op_{corner}", op_expect)
        for seed in SEEDS:
            add(("sample", corner, seed), sample_text, corner, f"sample_{corner}/seed{seed}",
                sample_expect, seed)

    for corner in CORNERS:
        for loop_name in LOOPS:
            for level_name, level in LOOP_LEVELS:
                add(("loop", corner, loop_name, level_name),
                    render("rule_loop.sp.j2", context, activation=level, loop_name=loop_name),
                    corner, f"loop_{corner}_{loop_name}_{level_name}",
                    ["unity_mhz", "margin_deg", "gain_low_db"])
        for source in SOURCES:
            for step_name, start, end in STEPS:
                add(("settle", corner, source, step_name),
                    render("rule_settle.sp.j2", context, ideal=source == "ideal",
                           start_level=start, end_level=end, **SETTLE),
                    corner, f"settle_{corner}_{source}_{step_name}", ["points"])
        point = predicted["points"][corner]
        for ramp in (False, True):
            add(("kick", corner, ramp),
                render("rule_kick.sp.j2", context, ramp=ramp, node_load=NODE_LOAD,
                       gate_idle=point["servo"]["idle_gate"], gate_full=point["gate_full"],
                       **KICK),
                corner, f"kick_{corner}_{'ramp' if ramp else 'servo'}", ["points"])
    return jobs


def one_run(job):
    key, text, corner, folder, includes, seed, expect = job
    return key, folder, spice.run(text, corner, folder, includes=includes, expect=expect,
                                  seed=seed)


def run_all(jobs, workers=WORKERS):
    count = max(1, min(workers, os.cpu_count() or 1, len(jobs)))
    with ProcessPoolExecutor(max_workers=count) as pool:
        return {key: (folder, found) for key, folder, found in pool.map(one_run, jobs)}


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def row(name, corner, figure, unit, predicted, simulated, simulation, tolerance, limit=None):
    return study.row(FORM, name, corner, figure, unit, float(predicted),
                     None if simulated is None else float(simulated), simulation, tolerance,
                     limit)


def conductance_rows(point, corner, found):
    rows = []
    nominal = 1e6 * point["nominal_conductance"]
    for name, level in LEVELS[2:]:
        for side in ("plus", "minus"):
            error = 100 * (found[f"conductance_{side}_{name}_us"] / (level * nominal) - 1)
            label = "a ninth" if name == "ninth" else "full scale"
            rows.append(row("gain", corner, f"conductance error at {label}, {side}", "%",
                            point["error_pct"][name], error, "rule_op",
                            {"abs": ERROR_TOLERANCE_PCT}))
            rows.append(row("gain", corner, f"conductance error magnitude at {label}, {side}",
                            "%", abs(point["error_pct"][name]), abs(error), "rule_op",
                            {"abs": ERROR_TOLERANCE_PCT}, {"max": ERROR_LIMIT_PCT}))
    idle = 100 * found["conductance_plus_idle_us"] / nominal
    rows.append(row("gain", corner, "idle conductance over full scale", "%", point["idle_pct"],
                    idle, "rule_op", IDLE, {"max": IDLE_LIMIT_PCT}))
    rows.append(row("headroom", corner, "full-scale gate", "V", point["gate_full"],
                    found["gate_full_v"], "rule_op", {"abs": GATE_TOLERANCE_V},
                    {"max": point["servo_top"]}))
    rows.append(row("gain", corner, "replica window vr", "mV", 1e3 * point["vr"],
                    found["vr_full_mv"], "rule_op", {"abs": VR_TOLERANCE_MV}))
    rows.append(row("supply", corner, "supply of one rule", "uA", point["supply_ua"],
                    found["supply_full_ua"], "rule_op", SUPPLY))
    return rows


def sample_rows(point, corner, samples):
    rows = []
    for name, label in (("ninth", "a ninth"), ("full", "full scale")):
        spread = relative_sigma((sample[f"conductance_plus_{name}_us"] for sample in samples),
                                f"{corner} {name}")
        rows.append(row("spread", corner, f"conductance sigma at {label}, 40 samples", "%",
                        point["sigma_pct"][name], spread, "rule_op", RATIO))
    return rows


def loop_rows(point, corner, loops):
    rows = []
    for name, _ in LOOP_LEVELS:
        hand, found = point["servo"][name], loops[name]
        rows.append(row("loop", corner, f"servo unity at {name}", "MHz", hand["unity_mhz"],
                        found["unity_mhz"], "rule_loop", RATIO))
        rows.append(row("loop", corner, f"servo margin at {name}", "deg", hand["margin_deg"],
                        found["margin_deg"], "rule_loop", {"abs": MARGIN_TOLERANCE_DEG},
                        {"min": MARGIN_LIMIT_DEG}))
    return rows


def settle_rows(point, corner, settles):
    rows = []
    hand = point["servo"]
    predictions = {"full": hand["full"]["rise_ns"], "ninth": hand["ninth"]["rise_ns"],
                   "fall": hand["fall_ns"]}
    labels = {"full": "0 to full scale", "ninth": "0 to a ninth", "fall": "full scale to 0"}
    limit = {"max": SETTLE_LIMIT_NS} if corner == "ss" else None
    for source in SOURCES:
        for name, _, _ in STEPS:
            where = "min cell output device" if source == "mirror" else "ideal pin current"
            rows.append(row("settling", corner, f"settling {labels[name]}, {where}", "ns",
                            predictions[name], settles[(source, name)], "rule_settle", RATIO,
                            limit))
    return rows


def network_rows(point, corner, states, found):
    state, error = worst_state(states, found, f"network at {corner}")
    return [row("surface", corner, "worst surface error of the nine rules, real taps", "mV",
                point["surface_worst_mv"], abs(error), "rule_network",
                {"abs": SURFACE_TOLERANCE_MV}, {"max": SURFACE_LIMIT_MV})], \
        {"x1": state["x1"], "x2": state["x2"], "error_mv": error}


def hand_rows(predicted):
    return [row("area", "all", "nine rules and their bias, counted with instance counts",
                "um2", predicted["area"]["rules_um2"], None, "hand", RATIO)]


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def context_of(sized):
    tap_size, _, tap_predicted = tap_study.read_sized(sized)
    rule_size, predicted = read_sized(sized)
    context = dict(tap_size)
    context.update(fractions=tap_study.fractions_of(tap_predicted), rule=rule_size)
    return context, predicted


def run(sized=SIZED, runs=RUNS, workers=WORKERS, points_path=SURFACE):
    context, predicted = context_of(sized)
    runs = Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    includes = []
    for cell in ("rule", "tap"):
        path = runs / f"{cell}.spice"
        path.write_text(netlist.render(cell, Path(sized) / f"{cell}.json"))
        includes.append(path.resolve())
    states = chip_test_states(surface.read(points_path))
    results = run_all(jobs_of(context, predicted, states, runs, includes), workers)

    rows, figures = [], {}
    for corner in CORNERS:
        point = predicted["points"][corner]
        rows += conductance_rows(point, corner, results[("op", corner)][1])
        rows += sample_rows(point, corner, [results[("sample", corner, seed)][1]
                                            for seed in SEEDS])
        loops = {name: results[("loop", corner, "servo", name)][1] for name, _ in LOOP_LEVELS}
        rows += loop_rows(point, corner, loops)
        settles = {}
        for source in SOURCES:
            for name, start, end in STEPS:
                folder = results[("settle", corner, source, name)][0]
                settles[(source, name)], _ = step_settling(Path(folder) / "settle.txt", start,
                                                           end, SETTLE["t_step"])
        rows += settle_rows(point, corner, settles)
        network, worst = network_rows(point, corner, states, results[("network", corner)][1])
        rows += network
        kicks = {}
        for ramp in (False, True):
            folder = results[("kick", corner, ramp)][0]
            kicks["ramp" if ramp else "servo"] = dict(zip(
                ("peak_mv", "recovery_ns", "f_settling_ns"),
                kick_figures(Path(folder) / "kick.txt", KICK["t_step"], KICK["t_end"])))
        figures[corner] = {
            "booster_loop": {name: results[("loop", corner, "booster", name)][1]
                             for name, _ in LOOP_LEVELS},
            "network_worst": worst, "kick": kicks,
            "network_supply_ua": max(value for key, value in
                                     results[("network", corner)][1].items()
                                     if key.startswith("rules_supply_")),
        }
    (Path(runs) / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return rows + hand_rows(predicted), figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daysizer.study.rule")
    parser.add_argument("--sized", default=str(SIZED))
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    try:
        rows, figures = run(args.sized, args.runs, args.workers)
        failed = study.write(NAME, rows)
    except (study.StudyError, spice.SpiceError, surface.SurfaceError) as err:
        print(f"rule: {err}", file=sys.stderr)
        return 1
    study.print_rows(NAME, rows)
    for corner, entry in figures.items():
        print(f"rule: {corner} booster loop margins "
              + ", ".join(f"{name} {value['margin_deg']:.0f} deg"
                          for name, value in entry["booster_loop"].items())
              + f"; kick on y9+ {entry['kick']['servo']['peak_mv']:.2f} mV, back in "
              f"{entry['kick']['servo']['recovery_ns']:.0f} ns; F settles in "
              f"{entry['kick']['servo']['f_settling_ns']:.0f} ns (ramped gate "
              f"{entry['kick']['ramp']['f_settling_ns']:.0f} ns)")
    if failed:
        print(f"rule: {len(failed)} simulations miss their predictions and are not listed",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

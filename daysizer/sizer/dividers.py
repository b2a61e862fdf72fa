# ============================================================================
# dividers.py    input dividers of DEFUZZ, planned and pass forms
# ============================================================================

import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from daysizer import gmid, sizing
from daysizer.sizer.common import MID, POINTS, SizerError, Tables, _value, finger, write_sizing
from daysizer.sizer.common import area_rollup, command, read_toml
from daysizer.sizer.mult import mult_point, mult_study

# ----------------------------------------------------------------------------
# sky130_fd_pr__res_xhigh_po, after the kit's model
# ----------------------------------------------------------------------------

WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
MIN_LENGTH = 0.5

# resistor corners follow the FET process, high at ss and low at ff
SHEET = {"tt": 2000.0, "ss": 2300.0, "ff": 1700.0}
HEAD_FACTOR = {"tt": 1.0, "ss": 1.125, "ff": 0.875}
POLY_CAP_FACTOR = {"tt": 1.0, "ss": 1.19, "ff": 0.81}

BODY_MISMATCH = 0.0464
HEAD_MISMATCH = 0.063
POLY_CAP = 0.106e-15
# the kit adds 2.08 um of end region to the length of each end capacitor
CAP_END = 2.08

DIVIDERS = 9
# the nine input dividers and the feedback copy
COPIES = DIVIDERS + 1
SPAN = (0.4, 1.4)


def process_of(point):
    return POINTS[point][0]


def resistor_parts(width, length, point, tc=True):
    """Body and one head of a unit, in ohm, at the point's sheet and temperature.

    ngspice drops the temperature coefficients of the kit's model, because the
    body is a voltage-dependent expression, so tc=False gives what the
    simulator sees and tc=True what the model states.
    """
    process, _, temp = POINTS[point]
    sheet = SHEET[process]
    crowding = 0.0672 * max(0.69 - width, 0.0)
    body_width = width - 0.056 - crowding
    body = sheet * (length - 0.0592) / body_width
    head = 188.2 / (body_width + 1.41) * HEAD_FACTOR[process]
    rise = (temp - 25.0) if tc else 0.0
    body *= 1 + (-1.47e-3 - 5e-7 * sheet) * rise + 2.7e-6 * rise ** 2
    head *= 1 - 4.3e-4 * rise - 1.3e-5 * rise ** 2
    return body, head


def resistance(width, length, point, tc=True):
    body, head = resistor_parts(width, length, point, tc)
    return body + 2 * head


def length_for(width, target, point="tt", tc=True):
    """Drawn length of one resistor of the given resistance."""
    if target <= resistance(width, MIN_LENGTH, point, tc):
        raise SizerError(f"{target:.4g} ohm is below the shortest xhigh_po resistor at "
                         f"W = {width} um")
    return brentq(lambda length: resistance(width, length, point, tc) - target, MIN_LENGTH, 1e5)


def unit_mismatch(width, length):
    """Relative sigma of one unit, body and both heads."""
    body, head = resistor_parts(width, length, "tt")
    spread = (body * BODY_MISMATCH / math.sqrt(width * length)) ** 2
    spread += 2 * (head * HEAD_MISMATCH / math.sqrt(width)) ** 2
    return math.sqrt(spread) / (body + 2 * head)


def end_capacitance(width, length, point):
    """Capacitance to the substrate that the kit places at each end of a unit."""
    body_width = width - 0.056
    return 0.5 * body_width * (length + CAP_END) * POLY_CAP * POLY_CAP_FACTOR[process_of(point)]


def divider_area(width, unit, signal, common, string=None, copies=COPIES):
    """Roll-up of unit chains as the template draws them, with the reference string."""
    resistors = [("RS", width, unit, copies * signal), ("RC", width, unit, copies * common)]
    if string is not None:
        resistors += [("RT", width, string["top"], 1), ("RB", width, string["bottom"], 1)]
    return area_rollup({}, {}, resistors)


def slowest_mode(legs, unit, cap, load):
    """Time constant of the tap, the legs being unit chains from AC grounds."""
    nodes = 1 + sum(count - 1 for count in legs)
    conductance = np.zeros((nodes, nodes))
    capacitance = np.zeros(nodes)
    capacitance[0] = load
    following = 1
    for count in legs:
        chain = [None] + list(range(following, following + count - 1)) + [0]
        following += count - 1
        for first, second in zip(chain[:-1], chain[1:]):
            for node in (first, second):
                if node is not None:
                    conductance[node, node] += 1 / unit
                    capacitance[node] += cap
            if first is not None and second is not None:
                conductance[first, second] -= 1 / unit
                conductance[second, first] -= 1 / unit
    if not (np.all(np.isfinite(capacitance)) and np.all(capacitance > 0) and 0 < unit < np.inf):
        raise SizerError(f"tap time constant: unit {unit!r} ohm and node capacitances "
                         f"{capacitance.tolist()} must be positive numbers")
    rates = np.linalg.eigvals(conductance / capacitance[:, None])
    return 1 / float(np.min(rates.real))


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

SECTIONS = {
    "planned": {"width", "units_signal", "units_common", "offset_sigma", "string_current",
                "thevenin_feedback", "buffer_current", "reference_current", "units_input",
                "units_supply", "units_ground"},
    "pass":    {"alpha", "vcm", "units_signal", "units_common", "string_current"},
}
COUNTS = {"units_signal", "units_common", "units_input", "units_supply", "units_ground"}


def read_targets(path):
    path = Path(path)
    data = read_toml(path)
    if set(data) != set(SECTIONS):
        raise SizerError(f"{path}: sections {sorted(data)} differ from {sorted(SECTIONS)}")
    targets = {}
    for section, keys in SECTIONS.items():
        table = data[section]
        where = f"{path.name}: [{section}]"
        if not isinstance(table, dict):
            raise SizerError(f"{where} is not a table")
        if set(table) != keys:
            raise SizerError(f"{where} has keys {sorted(table)}, expected {sorted(keys)}")
        targets[section] = {key: _value(table, key, where, int if key in COUNTS else float)
                            for key in sorted(keys)}
    if targets["planned"]["width"] not in WIDTHS:
        raise SizerError(f"{path.name}: width {targets['planned']['width']} um is not one of "
                         f"the xhigh_po widths {WIDTHS}")
    if not 0 < targets["pass"]["alpha"] < 1:
        raise SizerError(f"{path.name}: [pass] alpha must lie between 0 and 1")
    return targets


def check_ratio(alpha, signal, common, where):
    if abs(common / (signal + common) - alpha) > 1e-9:
        raise SizerError(f"{where}: {common} of {signal + common} units is not alpha = {alpha}")


# ----------------------------------------------------------------------------
# Shared reference, planned and pass forms
# ----------------------------------------------------------------------------

def reference(string, point, levels, out, divider, feedback, tc=True):
    """Reference node under the divider loads: levels of the nine inputs and out."""
    vdd = POINTS[point][1]
    top = 1 / resistance(string["width"], string["top"], point, tc)
    bottom = 1 / resistance(string["width"], string["bottom"], point, tc)
    load = 1 / divider(point, tc)
    back = 1 / feedback(point, tc)
    node = (top * vdd + load * sum(levels) + back * out) \
        / (top + bottom + load * len(levels) + back)
    return node, (vdd - node) * top


def size_string(width, ratio, current, divider, feedback):
    """Top and bottom of a resistive reference, recentred at tt with the inputs at 0.9 V.

    The current is set at ff as the simulator sees it, the higher of the two.
    """
    total = POINTS["ff"][1] / current
    levels = [MID] * DIVIDERS

    def string(fraction):
        top = length_for(width, fraction * total, "ff", tc=False)
        bottom = length_for(width, (1 - fraction) * total, "ff", tc=False)
        return {"width": width, "top": top, "bottom": bottom}

    target = ratio * POINTS["tt"][1]

    def error(fraction):
        return reference(string(fraction), "tt", levels, MID, divider, feedback)[0] - target

    edge = 1.001 * resistance(width, MIN_LENGTH, "ff", tc=False) / total
    fraction = brentq(error, edge, 1 - edge)
    found = string(fraction)
    return {"width": width, "top": round(found["top"], 2), "bottom": round(found["bottom"], 2)}


def states():
    """Every input and out at one level, which bounds the supply over the 121 points."""
    return {f"all_{level:.1f}": level for level in SPAN}


# ----------------------------------------------------------------------------
# Planned form
# ----------------------------------------------------------------------------

def cell_load(tables, mult, point, gate):
    """Gate capacitance of ML1 and ML4 of one MULT at a tap voltage."""
    ml, operating = mult["devices"]["ml"], mult["operating"]
    nfet = tables.get("nfet", point)
    total = 0.0
    for drain in (operating["vx0"] + operating["vcfs"], operating["vx0"]):
        total += nfet.lookup("cgg_w", ml["l"], finger(ml), gate, drain) * ml["w"]
    return total


def top_margin(tables, mult, point, shift):
    """Room left to the output cascode of a full cell at the highest tap, VB moved by shift."""
    operating = dict(mult["operating"])
    vdd = POINTS[point][1]
    operating["tap_offset"] += (1 - operating["alpha"]) * shift / vdd
    state = mult_point(tables, point, mult["devices"], operating, SPAN[1], SPAN[1], True)
    return state["headroom"] - state["devices"]["MC1"]["vdsat"]


def window_margins(tables, mult, mult_points, point, low_tap, shift):
    operating = mult["operating"]
    return {"low_margin": low_tap - mult_points[point]["vt_ml"] - operating["vx0"]
            - operating["vcfs"],
            "high_margin": top_margin(tables, mult, point, shift)}


def size_planned(targets, window, tables, mult, mult_points):
    planned = targets["planned"]
    width = planned["width"]
    signal, common = planned["units_signal"], planned["units_common"]
    alpha = window["alpha"]
    ratio = window["offset"] / (1 - alpha)

    # unit length: the offset share at out, sized at ff where VB is furthest from 0.9 V
    reach = (1 - alpha) * abs(MID - ratio * POINTS["ff"][1])
    averaged = math.sqrt(1 + 1 / DIVIDERS)

    def offset(length):
        return reach * averaged * unit_mismatch(width, length) * math.sqrt(1 / signal + 1 / common)

    if offset(1e4) > planned["offset_sigma"]:
        raise SizerError("[planned]: no unit length meets the offset share")
    unit = math.ceil(brentq(lambda length: offset(length) - planned["offset_sigma"],
                            MIN_LENGTH, 1e4) * 10) / 10
    units = signal + common

    def divider(point, tc=True):
        return units * resistance(width, unit, point, tc)

    # the feedback divider is a copy, or a fast one at the amplifier's Thevenin resistance
    fast_total = planned["thevenin_feedback"] / (alpha * (1 - alpha))
    fast_unit = length_for(width, fast_total / units)
    string = size_string(width, ratio, planned["string_current"], divider, divider)

    def at(point, tc):
        vdd, temp = POINTS[point][1:]
        nominal = ratio * vdd
        entry = {"vdd": vdd, "temp": temp, "divider": divider(point, tc), "vb_nominal": nominal}
        for name, level in states().items():
            node, current = reference(string, point, [level] * DIVIDERS, level, divider, divider,
                                      tc)
            entry[name] = {"vb": node, "shift": node - nominal, "supply": current,
                           "taps": alpha * level + (1 - alpha) * node}
        entry["vb_mid"] = reference(string, point, [MID] * DIVIDERS, MID, divider, divider, tc)[0]

        # buffered VB: the buffer sources what flows out of VB into the inputs
        fast = units * resistance(width, fast_unit, point, tc)

        def drawn(feedback):
            return max(DIVIDERS * max(nominal - level, 0) / divider(point, tc)
                       + max(nominal - level, 0) / feedback for level in SPAN)

        extra = planned["buffer_current"] + planned["reference_current"]
        entry["buffered_copy"] = drawn(divider(point, tc)) + extra
        entry["buffered_fast"] = drawn(fast) + extra
        entry["fast_feedback"] = max(abs(nominal - level) for level in SPAN) / fast

        # tap against its MULT
        load = cell_load(tables, mult, point, alpha * MID + (1 - alpha) * nominal)
        thevenin = divider(point, tc) * alpha * (1 - alpha)
        entry.update(thevenin=thevenin, load=load, tau_lumped=thevenin * load,
                     tau=slowest_mode((signal, common), resistance(width, unit, point, tc),
                                      end_capacitance(width, unit, point), load))

        # window of section 3 with the shift of VB, resistive and buffered
        low, high = entry[f"all_{SPAN[0]:.1f}"], entry[f"all_{SPAN[1]:.1f}"]
        entry["low_tap"], entry["high_tap"] = low["taps"], high["taps"]
        entry["resistive"] = window_margins(tables, mult, mult_points, point, low["taps"],
                                            high["shift"])
        entry["buffered"] = window_margins(tables, mult, mult_points, point,
                                           alpha * SPAN[0] + (1 - alpha) * nominal, 0.0)
        return entry

    # offset at out, nine inputs averaged and the feedback divider alone
    sigma_unit = unit_mismatch(width, unit)
    sigma_ratio = sigma_unit * math.sqrt(1 / signal + 1 / common)
    fast_ratio = unit_mismatch(width, fast_unit) * math.sqrt(1 / signal + 1 / common)
    offsets = {}
    for point in POINTS:
        reach_point = (1 - alpha) * abs(MID - ratio * POINTS[point][1])
        offsets[point] = {
            "copy": reach_point * sigma_ratio * averaged,
            "fast": reach_point * math.sqrt(sigma_ratio ** 2 / DIVIDERS + fast_ratio ** 2),
        }

    squares = units * unit / width
    string_squares = (string["top"] + string["bottom"]) / width
    rollup = divider_area(width, unit, signal, common, string)
    shared = {
        "width": width, "unit_length": unit, "units_signal": signal, "units_common": common,
        "alpha": alpha, "vb_ratio": ratio, "string": string, "fast_unit_length": fast_unit,
        "fast_total": fast_total, "sigma_unit": sigma_unit, "sigma_ratio": sigma_ratio,
        "squares_divider": squares,
        "area_divider": divider_area(width, unit, signal, common, copies=1)["total_um2"],
        "squares": COPIES * squares + string_squares,
        "area": rollup["total_um2"], "area_rows": rollup["rows"],
        "points": {point: at(point, True) for point in POINTS},
        "simulated": {point: at(point, False) for point in POINTS},
        "offset": offsets,
    }
    thevenin = shared["points"]["tt"]["thevenin"]
    return shared, three_resistor(planned, window, tables, mult, mult_points, thevenin)


def three_resistor(planned, window, tables, mult, mult_points, thevenin):
    """Separate dividers to the input, vdd and vss at the Thevenin resistance of the shared ones."""
    width = planned["width"]
    counts = {"input": planned["units_input"], "supply": planned["units_supply"],
              "ground": planned["units_ground"]}
    weights = {name: 1 / count for name, count in counts.items()}
    total = sum(weights.values())
    share = {name: weight / total for name, weight in weights.items()}
    if abs(share["input"] - window["alpha"]) > 0.01 \
            or abs(share["supply"] - window["offset"]) > 0.01:
        raise SizerError(f"three-resistor units give alpha {share['input']:.4f} and offset "
                         f"{share['supply']:.4f}, more than 0.01 from the window")
    unit = round(length_for(width, thevenin * total), 1)
    sigma_unit = unit_mismatch(width, unit)

    found = {}
    for point, (_, vdd, temp) in POINTS.items():
        unit_r = resistance(width, unit, point)
        taps = {level: share["input"] * level + share["supply"] * vdd for level in SPAN}
        supply = max((DIVIDERS + 1) * (vdd - taps[level]) / (counts["supply"] * unit_r)
                     for level in SPAN)
        tap_mid = share["input"] * MID + share["supply"] * vdd

        # offset at out: each leg moves the tap by its share times its distance from the tap
        legs = {"input": MID, "supply": vdd, "ground": 0.0}
        spread = sum((share[name] * (level - tap_mid) * sigma_unit / math.sqrt(counts[name])) ** 2
                     for name, level in legs.items())
        load = cell_load(tables, mult, point, tap_mid)
        thevenin_point = unit_r / total
        found[point] = {
            "vdd": vdd, "temp": temp, "supply": supply, "low_tap": taps[SPAN[0]],
            "high_tap": taps[SPAN[1]],
            **window_margins(tables, mult, mult_points, point, taps[SPAN[0]],
                             (taps[SPAN[1]] - tap_mid - share["input"] * (SPAN[1] - MID))
                             / (1 - window["alpha"])),
            "offset": math.sqrt(spread * (1 + 1 / DIVIDERS)) / share["input"],
            "thevenin": thevenin_point, "load": load, "tau_lumped": thevenin_point * load,
            "tau": slowest_mode(tuple(counts.values()), unit_r, end_capacitance(width, unit, point),
                                load),
        }
    units = sum(counts.values())

    # no template draws this option, so its legs are counted from the targets
    def legs(copies):
        return area_rollup({}, {}, [(name, width, unit, copies * count)
                                    for name, count in counts.items()])

    rollup = legs(COPIES)
    return {"width": width, "unit_length": unit, "counts": counts, "alpha": share["input"],
            "offset_share": share["supply"], "sigma_unit": sigma_unit,
            "squares_divider": units * unit / width, "area_divider": legs(1)["total_um2"],
            "squares": COPIES * units * unit / width,
            "area": rollup["total_um2"], "area_rows": rollup["rows"], "points": found}


# ----------------------------------------------------------------------------
# Pass-conductance form
# ----------------------------------------------------------------------------

def size_pass(targets, shared):
    form = targets["pass"]
    width, unit = shared["width"], shared["unit_length"]
    alpha = form["alpha"]
    signal, common = form["units_signal"], form["units_common"]
    target = (form["vcm"] - alpha * MID) / (1 - alpha)
    units = signal + common

    def divider(point, tc=True):
        return units * resistance(width, unit, point, tc)

    string = size_string(width, target / POINTS["tt"][1], form["string_current"], divider,
                         divider)
    sigma_ratio = unit_mismatch(width, unit) * math.sqrt(1 / signal + 1 / common)

    def at(point, tc):
        vdd, temp = POINTS[point][1:]
        mid = reference(string, point, [MID] * DIVIDERS, MID, divider, divider, tc)[0]
        entry = {"vdd": vdd, "temp": temp, "reference_mid": mid,
                 "vcm": alpha * MID + (1 - alpha) * mid, "divider": divider(point, tc)}
        for name, level in states().items():
            node, current = reference(string, point, [level] * DIVIDERS, level, divider, divider,
                                      tc)
            entry[name] = {"reference": node, "shift": node - mid, "supply": current,
                           "taps": alpha * level + (1 - alpha) * node}
        entry["offset"] = (1 - alpha) * abs(MID - mid) * sigma_ratio * math.sqrt(1 + 1 / DIVIDERS)
        return entry

    squares = units * unit / width
    rollup = divider_area(width, unit, signal, common, string)
    return {"alpha": alpha, "vcm": form["vcm"], "reference_target": target,
            "units_signal": signal, "units_common": common, "unit_length": unit, "width": width,
            "string": string, "sigma_ratio": sigma_ratio, "squares_divider": squares,
            "area_divider": divider_area(width, unit, signal, common, copies=1)["total_um2"],
            "squares": COPIES * squares + (string["top"] + string["bottom"]) / width,
            "area": rollup["total_um2"], "area_rows": rollup["rows"],
            "points": {point: at(point, True) for point in POINTS},
            "simulated": {point: at(point, False) for point in POINTS}}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def load_mult(sized):
    mult = sizing.load(Path(sized) / "mult.json",
                       ("ml", "ms", "ota_tail", "ota_in", "ota_load", "mirror", "cascode"),
                       ("vx0", "vcfs", "ota_tail_a", "cascode_bias_a", "cascode_leg_w",
                        "cascode_leg_l", "alpha", "tap_offset"))
    operating = mult["operating"]
    leg = {"type": "pfet", "w": operating["cascode_leg_w"], "l": operating["cascode_leg_l"],
           "nf": 1}
    mult["devices"]["cascode_leg"] = leg
    return mult


def run(targets_path, out_dir, tables_root=gmid.TABLES):
    # imported late, so that the sizer package can import this module in turn
    from daysizer.sizer import read_targets as read_block

    targets = read_targets(targets_path)
    window = read_block(Path(targets_path).parent / "targets.toml")["window"]
    for section, alpha in (("planned", window["alpha"]), ("pass", targets["pass"]["alpha"])):
        check_ratio(alpha, targets[section]["units_signal"], targets[section]["units_common"],
                    f"[{section}]")
    out_dir = Path(out_dir)
    tables = Tables(tables_root)
    mult = load_mult(out_dir)
    mult_points = mult_study(tables, mult["devices"], mult["operating"], window)
    shared, separate = size_planned(targets, window, tables, mult, mult_points)
    passing = size_pass(targets, shared)

    operating = {
        "width": shared["width"], "unit_length": shared["unit_length"],
        "units_signal": shared["units_signal"], "units_common": shared["units_common"],
        "string_top": shared["string"]["top"], "string_bottom": shared["string"]["bottom"],
        "pass_units_signal": passing["units_signal"], "pass_units_common": passing["units_common"],
        "pass_string_top": passing["string"]["top"],
        "pass_string_bottom": passing["string"]["bottom"],
        "alpha": window["alpha"], "tap_offset": window["offset"],
        "pass_alpha": passing["alpha"], "pass_vcm": passing["vcm"],
    }
    out_dir.mkdir(parents=True, exist_ok=True)
    write_sizing(out_dir / "dividers.json", "dividers", {}, operating, Path(targets_path).name)
    study = {"shared": shared, "separate": separate, "pass": passing}
    (out_dir / "dividers.study.json").write_text(json.dumps(study, indent=1) + "\n")
    return study


def main(argv=None):
    return command("daysizer.sizer.dividers", "dividers", run, argv)


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# min_cell.py    current-mode min cell
# ============================================================================

from daysizer.sizer.common import CI_CORNERS, POINTS, Predictions, bias, size_group

def min_point(tables, point, devices, full_scale, out):
    """ia at half of full scale and ib at full scale, so every branch conducts."""
    vdd = POINTS[point][1]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    low, high = full_scale / 2, full_scale
    nmirror, pmirror = devices["nmirror"], devices["pmirror"]

    diode_a = bias(nfet, nmirror, low)
    diode_b = bias(nfet, nmirror, high)
    diode_p = bias(pfet, pmirror, high)
    diode_d = bias(nfet, nmirror, high - low)
    node_p = vdd - diode_p["vgs"]
    node_d = diode_d["vgs"]
    return {
        "NA1": diode_a,
        "NA2": bias(nfet, nmirror, low, node_d),
        "NB1": diode_b,
        "NB2": bias(nfet, nmirror, high, node_p),
        "P1": diode_p,
        "P2": bias(pfet, pmirror, high, vdd - node_d),
        "P3": bias(pfet, pmirror, high, vdd - out),
        "ND1": diode_d,
        "ND2": bias(nfet, nmirror, high - low, out),
    }


def size_min(targets, tables):
    cell = targets["min"]
    groups = cell["devices"]
    point = cell["corner"]
    full_scale = cell["full_scale"]
    nfet, pfet = tables.get("nfet", point), tables.get("pfet", point)
    devices = {"nmirror": size_group("nmirror", groups["nmirror"], nfet, full_scale),
               "pmirror": size_group("pmirror", groups["pmirror"], pfet, full_scale)}

    predictions = Predictions("min")
    for corner in CI_CORNERS:
        found = min_point(tables, corner, devices, full_scale, cell["out"])
        for name, entry in found.items():
            predictions.device(corner, "b_above_a", name, entry)
        predictions.add(corner, "b_above_a", "current", "out", full_scale / 2)
        predictions.add(corner, "a_above_b", "current", "out", full_scale / 2)
    operating = {"full_scale": full_scale, "out": cell["out"]}
    return devices, operating, predictions

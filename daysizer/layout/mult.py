# ============================================================================
# mult.py    floorplan, rings and wiring of the MULT cell
# ============================================================================

import dataclasses
import itertools

import klayout.db as db

from daysizer.layout import rules
from daysizer.layout.floorplan import (Row, TapRow, bridge, close_gaps, rails, ring_inner,
                                       shared_centres, stack, strap)
from daysizer.layout.mos import draw_mos
from daysizer.layout.rings import RING_WIDTH, draw_ring, draw_strip
from daysizer.layout.route import ROW_PITCH, Router
from daysizer.layout.shapes import LayoutError, RoutingError, draw

PORTS = ("c", "cz", "yp", "sum", "vbp", "vcp", "vdd", "vss")
NAME_PROPERTY = 1

# ----------------------------------------------------------------------------
# Nets of every device, as in templates/mult.spice.j2
# ----------------------------------------------------------------------------

# name: (group, drain, gate, source)
DEVICES = {
    "ML1": ("ml",       "x1",  "yp",  "vss"),
    "ML2": ("ml",       "x2",  "sum", "vss"),
    "ML3": ("ml",       "x3",  "sum", "vss"),
    "ML4": ("ml",       "x4",  "yp",  "vss"),
    "MS1": ("ms",       "a",   "g1",  "x1"),
    "MS2": ("ms",       "sum", "g2",  "x2"),
    "MS3": ("ms",       "a",   "g3",  "x3"),
    "MS4": ("ms",       "sum", "g4",  "x4"),
    "MTP": ("ota_tail", "tp",  "vbp", "vdd"),
    "MRP": ("ota_in",   "dp",  "c",   "tp"),
    "MA1": ("ota_in",   "g1",  "x1",  "tp"),
    "MA2": ("ota_in",   "g2",  "x2",  "tp"),
    "MDP": ("ota_load", "dp",  "dp",  "vss"),
    "MO1": ("ota_load", "g1",  "dp",  "vss"),
    "MO2": ("ota_load", "g2",  "dp",  "vss"),
    "MTN": ("ota_tail", "tn",  "vbp", "vdd"),
    "MRN": ("ota_in",   "dn",  "cz",  "tn"),
    "MA3": ("ota_in",   "g3",  "x3",  "tn"),
    "MA4": ("ota_in",   "g4",  "x4",  "tn"),
    "MDN": ("ota_load", "dn",  "dn",  "vss"),
    "MO3": ("ota_load", "g3",  "dn",  "vss"),
    "MO4": ("ota_load", "g4",  "dn",  "vss"),
    "MP1": ("mirror",   "d1",  "a",   "vdd"),
    "MC1": ("cascode",  "a",   "vcp", "d1"),
    "MP2": ("mirror",   "d2",  "a",   "vdd"),
    "MC2": ("cascode",  "sum", "vcp", "d2"),
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

QUAD_ORDER  = ("1", "2", "3", "4")
LOAD_ROWS   = (("MO1", "MDP", "MO2"), ("MO3", "MDN", "MO4"))
OTA_ROWS    = (("MTP", "MA1", "MRP", "MA2"), ("MA3", "MRN", "MA4", "MTN"))
MIRROR_ROW  = ("MP1", "MP2")
CASCODE_ROW = ("MC1", "MC2")

ROUTE_ORDER = ("sum", "yp", "x1", "x2", "x3", "x4", "g1", "g2", "g3", "g4", "a",
               "dp", "dn", "tp", "tn", "vbp", "vcp")

WELL_GAP      = 300   # P+ ring to the n-well
CHANNELS      = 4     # tries with more room between rows when routing fails
ASPECT        = 1.5


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def check_even(group, entry):
    if entry["nf"] % 2:
        raise LayoutError(f"{group}.nf = {entry['nf']} is odd, but the {group.upper()} quad "
                          f"splits every device into two equal halves")


class Devices:
    """Device cells drawn once for each distinct geometry."""

    def __init__(self, layout, size):
        self.layout = layout
        self.size = size
        self.cells = {}

    def cell(self, group, fingers, tied=False):
        entry = self.size["devices"][group]
        finger_width = rules.snap(entry["w"] / entry["nf"] * 1000)
        length = rules.snap(entry["l"] * 1000)
        key = (entry["type"], finger_width, length, fingers, tied)
        if key not in self.cells:
            name = f"mult_{entry['type']}_w{finger_width}_l{length}_nf{fingers}" + ("_dummy" if tied else "")
            self.cells[key] = draw_mos(self.layout, name, entry["type"], finger_width, length, fingers, tied)
        return self.cells[key]

    def item(self, name, half=False, suffix=""):
        group, drain, gate, source = DEVICES[name]
        fingers = self.size["devices"][group]["nf"]
        if half:
            fingers //= 2
        return (name + suffix, self.cell(group, fingers), {"d": drain, "g": gate, "s": source})

    def quad(self, prefix, group, order, suffix):
        dummy = self.cell(group, 1, tied=True)
        items = [(f"dummy_{group}_left{suffix}", dummy, {"s": "vss"})]
        items += [self.item(prefix + index, half=True, suffix=suffix) for index in order]
        items.append((f"dummy_{group}_right{suffix}", dummy, {"s": "vss"}))
        return Row(items)


@dataclasses.dataclass
class Plan:
    nmos: list
    pmos: list
    quads: list
    mirrors: Row
    cascodes: Row

    def cost(self):
        """Estimated area, charged extra for a shape beyond ASPECT, so that the cell suits an array."""
        width = max(row.width() for row in self.nmos + self.pmos)
        height = sum(row.height() for row in self.nmos + self.pmos)
        aspect = max(width, height) / min(width, height)
        return width * height * max(1.0, aspect / ASPECT)


def plan(devices, split_loads, split_ota, channel):
    """Rows of one floorplan. Loads and OTA devices take one row each, or two when split."""
    quads = [devices.quad("ML", "ml", QUAD_ORDER, ".a"), devices.quad("ML", "ml", QUAD_ORDER[::-1], ".b"),
             devices.quad("MS", "ms", QUAD_ORDER, ".a"), devices.quad("MS", "ms", QUAD_ORDER[::-1], ".b")]
    load_rows = LOAD_ROWS if split_loads else [sum(LOAD_ROWS, ())]
    loads = [Row([devices.item(name) for name in names]) for names in load_rows]
    ota_rows = OTA_ROWS if split_ota else [sum(OTA_ROWS, ())]
    ota = [Row([devices.item(name) for name in names]) for names in ota_rows]

    # mirror above cascode, each pair on one axis
    upper = [devices.item(name) for name in MIRROR_ROW]
    lower = [devices.item(name) for name in CASCODE_ROW]
    centres = shared_centres([upper, lower])
    cascodes = Row(lower, centres=centres)
    mirrors = Row(upper, centres=centres)

    nmos, pmos = quads + loads, ota + [cascodes, mirrors]
    widest = max(row.width() for row in nmos + pmos)
    for row in nmos + ota:
        row.spread(widest)
    nmos_rows = stack([[row] for row in nmos], channel)
    pmos_rows = stack([[row] for row in ota] + [[cascodes, mirrors]], channel)
    return Plan(nmos_rows, pmos_rows, quads, mirrors, cascodes)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def build(size):
    """The MULT layout, with more room between rows for as long as routing fails."""
    for group in ("ml", "ms"):
        check_even(group, size["devices"][group])
    for attempt in range(CHANNELS):
        try:
            return _build(size, attempt * 2 * ROW_PITCH)
        except RoutingError as error:
            failure = error
    raise failure


def _build(size, channel):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mult")
    devices = Devices(layout, size)
    options = [plan(devices, *split, channel) for split in itertools.product((False, True), repeat=2)]
    chosen = min(options, key=Plan.cost)
    nmos, pmos = chosen.nmos, chosen.pmos

    # rings, the PMOS group above the NMOS group
    p_inner = ring_inner(nmos)
    n_inner = ring_inner(pmos)
    n_bottom = p_inner.top + RING_WIDTH + WELL_GAP + rules.NWELL_NTAP + rules.NWELL_PTAP + RING_WIDTH
    dx = rules.snap(p_inner.center().x - n_inner.center().x)
    dy = rules.snap(n_bottom - n_inner.bottom)
    for row in pmos:
        row.shift(dx, dy)
    n_inner = n_inner.moved(dx, dy)
    p_ring = draw_ring(top, p_inner, "ptap")
    n_ring = draw_ring(top, n_inner, "ntap")
    for rows, inner, kind in ((nmos, p_inner, "ptap"), (pmos, n_inner, "ntap")):
        for row in rows:
            if isinstance(row, TapRow):
                draw_strip(top, inner, row.strip.bottom, kind)

    # device instances, named for the tests and for probing
    for row in nmos + pmos:
        for placed in row.placed:
            instance = top.insert(db.CellInstArray(placed.device.cell.cell_index(), placed.trans))
            instance.set_property(NAME_PROPERTY, placed.name)

    # supplies straight into the rings
    for rows, inner, net in ((nmos, p_inner, "vss"), (pmos, n_inner, "vdd")):
        for row in rows:
            if row.placed:
                rails(top, row, inner, net)
    for upper, lower in zip(chosen.mirrors.placed, chosen.cascodes.placed):
        bridge(top, upper.rect("d"), lower.rect("s"))

    # ML2 and ML3 stand side by side in each row, so their gates join in li1
    joined = {}
    for row in chosen.quads[:2]:
        left, right = [placed for placed in row.placed if placed.name[:3] in ("ML2", "ML3")]
        strap(top, left, right)
        joined[left.name] = right
    skipped = {right.name for right in joined.values()}

    # implants, npc and well closed over the gaps between devices
    close_gaps(top, rules.NSDM, rules.IMPLANT_SPACE)
    close_gaps(top, rules.PSDM, rules.IMPLANT_SPACE)
    close_gaps(top, rules.NPC, rules.NPC_SPACE)
    draw(top, rules.NWELL, n_ring.outer.enlarged(rules.NWELL_NTAP, rules.NWELL_NTAP))

    # signal wiring
    router = Router(p_ring.outer + n_ring.outer)
    for row in nmos + pmos:
        for placed in row.placed:
            for terminal, net in placed.nets.items():
                if net in ("vss", "vdd", "d1", "d2") or (terminal == "g" and placed.name in skipped):
                    continue
                rects = placed.rects(terminal)
                if terminal == "g" and placed.name in joined:
                    rects += joined[placed.name].rects("g")
                router.add(net, rects)
    router.route(ROUTE_ORDER)
    router.draw(top)

    # port labels on met1
    labels = {"vss": p_ring.bottom.center(), "vdd": n_ring.top.center()}
    for port in PORTS:
        if port not in labels:
            labels[port] = router.terminals[port][0][0].center()
    for port, point in labels.items():
        draw(top, rules.LABEL[rules.MET1], db.Text(port, db.Trans(point)))
    return layout

# ============================================================================
# mult.py    floorplan, rings and wiring of the MULT cell
# ============================================================================

import dataclasses
import itertools

import klayout.db as db

from daysizer import sizing
from daysizer.cells import CELLS
from daysizer.layout import rules
from daysizer.layout.mos import Device, draw_mos
from daysizer.layout.rings import RING_WIDTH, draw_ring, draw_strip
from daysizer.layout.route import ROW_PITCH, Router
from daysizer.layout.shapes import LayoutError, RoutingError, box, clearance, draw, merged, moved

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

DEVICE_MARGIN = 300   # device metal to the inner edge of a tap ring
DIFF_MARGIN   = 400   # device diffusion to the inner edge of a tap ring
WELL_GAP      = 300   # P+ ring to the n-well
RAIL_OVERLAP  = 200   # rail into the met1 of a ring
CHANNELS      = 4     # tries with more room between rows when routing fails
ASPECT        = 1.5
TAP_LIMIT     = rules.TAP_REACH - 2000   # farthest diffusion from a tap, with margin
SPACING_LAYERS = (rules.DIFF, rules.POLY, rules.LI, rules.MET1)


def _span(extent):
    whole = db.Box()
    for layer in SPACING_LAYERS:
        if layer in extent:
            whole += extent[layer]
    return whole


@dataclasses.dataclass
class Placed:
    name: str
    device: Device
    trans: db.Trans
    nets: dict

    @property
    def extent(self):
        return moved(self.device.extent, self.trans)

    @property
    def dummy(self):
        return self.name.startswith("dummy")

    def rects(self, terminal):
        return [rect.transformed(self.trans) for rect in self.device.terminals[terminal]]

    def rect(self, terminal):
        return self.rects(terminal)[0]


class Row:
    """Devices left to right, each as close to the last as the rules allow."""

    def __init__(self, items, centres=None):
        self.placed = []
        for index, (name, device, nets) in enumerate(items):
            if centres is not None:
                shift = rules.snap(centres[index] - device.diff.center().x)
            elif self.placed:
                shift = rules.snap_up(clearance(self.extent, device.extent, 0))
            else:
                shift = 0
            self.placed.append(Placed(name, device, db.Trans(shift, 0), nets))

    @property
    def extent(self):
        return merged(placed.extent for placed in self.placed)

    def shift(self, dx, dy):
        dx, dy = rules.snap(dx), rules.snap(dy)
        for placed in self.placed:
            placed.trans = db.Trans(dx, dy) * placed.trans

    def width(self):
        return _span(self.extent).width()

    def height(self):
        return _span(self.extent).height()

    def spread(self, width):
        """Open the gaps between working devices evenly until the row is width wide.

        The extra room is for met2 columns. Dummies stay at their least
        spacing from the device beside them.
        """
        opened = [index for index in range(1, len(self.placed))
                  if not (self.placed[index - 1].dummy or self.placed[index].dummy)]
        if not opened:
            return
        gap = rules.snap_down(max(0, width - self.width()) // len(opened))
        shift = 0
        for index, placed in enumerate(self.placed):
            shift += gap if index in opened else 0
            placed.trans = db.Trans(shift, 0) * placed.trans


class TapRow:
    """Room for a tap strip across the ring, between two rows of devices."""

    placed = ()

    def __init__(self, width):
        self.strip = box(0, 0, width, RING_WIDTH)

    @property
    def extent(self):
        keep_off = self.strip.enlarged(0, DIFF_MARGIN - rules.DIFF_SPACE)
        return {rules.DIFF: keep_off, rules.LI: self.strip, rules.MET1: self.strip}

    def shift(self, dx, dy):
        self.strip = self.strip.moved(rules.snap(dx), rules.snap(dy))

    def width(self):
        return self.strip.width()

    def height(self):
        return self.extent[rules.DIFF].height()


def _place(stacked, row, axis, channel):
    row.shift(axis - row.extent[rules.DIFF].center().x, 0)
    if stacked:
        below = merged(other.extent for other in stacked)
        row.shift(0, rules.snap_up(clearance(below, row.extent, 1)) + channel)


def _uncovered(groups, rows):
    """Index of the lowest group with diffusion further than TAP_LIMIT from every tap, or None."""
    inner = ring_inner(rows)
    taps = [inner.bottom - RING_WIDTH // 2, inner.top + RING_WIDTH // 2]
    taps += [row.strip.center().y for row in rows if isinstance(row, TapRow)]
    for index, group in enumerate(groups):
        diff = merged(row.extent for row in group)[rules.DIFF]
        below = max(tap for tap in taps if tap <= diff.bottom)
        above = min(tap for tap in taps if tap >= diff.top)
        if max(diff.bottom, below + TAP_LIMIT) < min(diff.top, above - TAP_LIMIT):
            return index
    return None


def stack(groups, channel):
    """Rows from the bottom up, centred on the first, each clear of those below by channel more.

    The rows of a group stay together. Tap strips go in between groups
    until every diffusion lies within TAP_LIMIT of a tap, for the latch-up
    rules.
    """
    strips = set()
    while True:
        axis = groups[0][0].extent[rules.DIFF].center().x
        rows = []
        for index, group in enumerate(groups):
            if index in strips:
                strip = TapRow(max(row.width() for row in group))
                _place(rows, strip, axis, channel)
                rows.append(strip)
            for row in group:
                _place(rows, row, axis, channel)
                rows.append(row)
        index = _uncovered(groups, rows)
        if index is None:
            return rows
        place = next((spot for spot in (index, index + 1) if 0 < spot < len(groups) and spot not in strips), None)
        if place is None:
            raise LayoutError("no place for a tap strip that keeps the diffusion within the latch-up rules")
        strips.add(place)


def shared_centres(rows):
    """Device centres common to rows that stand one above the other."""
    centres = []
    for index in range(len(rows[0])):
        need = None
        for items in rows:
            device = items[index][1]
            centre = device.diff.center().x
            if index:
                previous = Row(items[:index], centres=centres)
                centre = rules.snap_up(clearance(previous.extent, device.extent, 0) + centre)
            need = centre if need is None else max(need, centre)
        centres.append(need)
    return centres


def ring_inner(rows):
    """Clear area inside a tap ring around the rows."""
    extent = merged(row.extent for row in rows)
    inner = _span(extent).enlarged(DEVICE_MARGIN, DEVICE_MARGIN)
    inner += extent[rules.DIFF].enlarged(DIFF_MARGIN, DIFF_MARGIN)
    return box(rules.snap_down(inner.left), rules.snap_down(inner.bottom),
               rules.snap_up(inner.right), rules.snap_up(inner.top))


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
                _rails(top, row, inner, net)
    for upper, lower in zip(chosen.mirrors.placed, chosen.cascodes.placed):
        _bridge(top, upper.rect("d"), lower.rect("s"))

    # ML2 and ML3 stand side by side in each row, so their gates join in li1
    joined = {}
    for row in chosen.quads[:2]:
        left, right = [placed for placed in row.placed if placed.name[:3] in ("ML2", "ML3")]
        _strap(top, left, right)
        joined[left.name] = right
    skipped = {right.name for right in joined.values()}

    # implants, npc and well closed over the gaps between devices
    _close(top, rules.NSDM, rules.IMPLANT_SPACE)
    _close(top, rules.PSDM, rules.IMPLANT_SPACE)
    _close(top, rules.NPC, rules.NPC_SPACE)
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


def _rails(cell, row, inner, net):
    """Source bars on the ring's net: one rail across a row of them, or from a row end outwards."""
    sources = [placed.nets["s"] == net for placed in row.placed]
    if all(sources):
        bars = [placed.rect("s") for placed in row.placed]
        if len({(bar.bottom, bar.top) for bar in bars}) != 1:
            raise LayoutError(f"source bars of {row.placed[0].name} and its row are not level")
        bar = bars[0]
        draw(cell, rules.MET1, box(inner.left - RAIL_OVERLAP, bar.bottom, inner.right + RAIL_OVERLAP, bar.top))
        return
    if sources[0]:
        bar = row.placed[0].rect("s")
        draw(cell, rules.MET1, box(inner.left - RAIL_OVERLAP, bar.bottom, bar.right, bar.top))
    if sources[-1]:
        bar = row.placed[-1].rect("s")
        draw(cell, rules.MET1, box(bar.left, bar.bottom, inner.right + RAIL_OVERLAP, bar.top))
    if any(sources[1:-1]):
        raise LayoutError(f"a {net} source inside the row of {row.placed[0].name} has no rail")


def _bridge(cell, upper, lower):
    left, right = max(upper.left, lower.left), min(upper.right, lower.right)
    if right - left < rules.MET1_WIDTH:
        raise LayoutError("mirror drain and cascode source bars do not overlap")
    draw(cell, rules.MET1, box(left, lower.top, right, upper.bottom))


def _strap(cell, left, right):
    """Join the gate li1 bars of two neighbours in one row."""
    low, high = left.device.gate_li.transformed(left.trans), right.device.gate_li.transformed(right.trans)
    if (low.bottom, low.top) != (high.bottom, high.top):
        raise LayoutError(f"gate bars of {left.name} and {right.name} are not level")
    draw(cell, rules.LI, box(low.right - rules.LI_WIDTH, low.bottom, high.left + rules.LI_WIDTH, low.top))


def _close(cell, layer, space):
    layout = cell.layout()
    index = layout.layer(*layer)
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    half = space // 2
    closed = region.sized(half).sized(-half)
    cell.shapes(index).insert(closed - region)


def load(path):
    spec = CELLS["mult"]
    return sizing.load(path, spec["groups"], spec["operating"])

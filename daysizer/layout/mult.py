# ============================================================================
# mult.py    floorplan, rings and wiring of the MULT cell
# ============================================================================

import dataclasses

import klayout.db as db

from daysizer import sizing
from daysizer.cells import CELLS
from daysizer.layout import rules
from daysizer.layout.mos import Device, draw_mos
from daysizer.layout.rings import RING_WIDTH, draw_ring
from daysizer.layout.route import Router
from daysizer.layout.shapes import LayoutError, box, clearance, draw, merged, moved

PORTS = ("c", "cz", "yp", "sum", "vbp", "vcp", "vdd", "vss")
NAME_PROPERTY = 1

# ----------------------------------------------------------------------------
# Nets of every device, as in templates/mult.spice.j2
# ----------------------------------------------------------------------------

# name: (group, drain, gate, source)
DEVICES = {
    "ML1": ("ml", "x1", "yp", "vss"),
    "ML2": ("ml", "x2", "sum", "vss"),
    "ML3": ("ml", "x3", "sum", "vss"),
    "ML4": ("ml", "x4", "yp", "vss"),
    "MS1": ("ms", "a", "g1", "x1"),
    "MS2": ("ms", "sum", "g2", "x2"),
    "MS3": ("ms", "a", "g3", "x3"),
    "MS4": ("ms", "sum", "g4", "x4"),
    "MTP": ("ota_tail", "tp", "vbp", "vdd"),
    "MRP": ("ota_in", "dp", "c", "tp"),
    "MA1": ("ota_in", "g1", "x1", "tp"),
    "MA2": ("ota_in", "g2", "x2", "tp"),
    "MDP": ("ota_load", "dp", "dp", "vss"),
    "MO1": ("ota_load", "g1", "dp", "vss"),
    "MO2": ("ota_load", "g2", "dp", "vss"),
    "MTN": ("ota_tail", "tn", "vbp", "vdd"),
    "MRN": ("ota_in", "dn", "cz", "tn"),
    "MA3": ("ota_in", "g3", "x3", "tn"),
    "MA4": ("ota_in", "g4", "x4", "tn"),
    "MDN": ("ota_load", "dn", "dn", "vss"),
    "MO3": ("ota_load", "g3", "dn", "vss"),
    "MO4": ("ota_load", "g4", "dn", "vss"),
    "MP1": ("mirror", "d1", "a", "vdd"),
    "MC1": ("cascode", "a", "vcp", "d1"),
    "MP2": ("mirror", "d2", "a", "vdd"),
    "MC2": ("cascode", "sum", "vcp", "d2"),
}

# ----------------------------------------------------------------------------
# Floorplan, rows from the bottom up
# ----------------------------------------------------------------------------

QUAD_ORDER = ("1", "2", "3", "4")
LOAD_ROW   = ("MO1", "MDP", "MO2", "MO3", "MDN", "MO4")
OTA_ROW    = ("MTP", "MA1", "MRP", "MA2", "MA3", "MRN", "MA4", "MTN")
MIRROR_ROW = ("MP1", "MP2")
CASCODE_ROW = ("MC1", "MC2")

ROUTE_ORDER = ("sum", "yp", "x1", "x2", "x3", "x4", "g1", "g2", "g3", "g4", "a",
               "dp", "dn", "tp", "tn", "vbp", "vcp")

DEVICE_MARGIN = 300   # device metal to the inner edge of a tap ring
DIFF_MARGIN   = 400   # device diffusion to the inner edge of a tap ring
WELL_GAP      = 300   # P+ ring to the n-well
RAIL_OVERLAP  = 200   # rail into the met1 of a ring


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

    def __init__(self, items, flip=False, centres=None):
        self.placed = []
        self.flip = flip
        orientation = db.Trans.M0 if flip else db.Trans.R0
        for index, (name, device, nets) in enumerate(items):
            trans = db.Trans(orientation, 0, 0)
            if centres is not None:
                shift = rules.snap(centres[index] - device.diff.center().x)
            elif self.placed:
                shift = rules.snap_up(clearance(self.extent, moved(device.extent, trans), 0))
            else:
                shift = 0
            self.placed.append(Placed(name, device, db.Trans(orientation, shift, 0), nets))

    @property
    def extent(self):
        return merged(placed.extent for placed in self.placed)

    def centres(self):
        return [placed.trans * placed.device.diff.center() for placed in self.placed]

    def shift(self, dx, dy):
        dx, dy = rules.snap(dx), rules.snap(dy)
        for placed in self.placed:
            placed.trans = db.Trans(dx, dy) * placed.trans

    def diff_box(self):
        return self.extent[rules.DIFF]

    def width(self):
        return _span(self.extent)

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


def _span(extent):
    whole = db.Box()
    for layer in SPACING_LAYERS:
        if layer in extent:
            whole += extent[layer]
    return whole.width()


SPACING_LAYERS = (rules.DIFF, rules.POLY, rules.LI, rules.MET1)


def stack(rows):
    """Rows from the bottom up, centred on the first, each clear of those below."""
    axis = rows[0].diff_box().center().x
    for index, row in enumerate(rows):
        row.shift(axis - row.diff_box().center().x, 0)
        if index:
            below = merged(other.extent for other in rows[:index])
            row.shift(0, rules.snap_up(clearance(below, row.extent, 1)))


def group_extent(rows):
    return merged(row.extent for row in rows)


def ring_inner(extent):
    """Clear area inside a ring around the shapes of extent."""
    keep = [layer for layer in (rules.DIFF, rules.POLY, rules.LI, rules.MET1) if layer in extent]
    inner = db.Box()
    for layer in keep:
        inner += extent[layer].enlarged(DEVICE_MARGIN, DEVICE_MARGIN)
    inner += extent[rules.DIFF].enlarged(DIFF_MARGIN, DIFF_MARGIN)
    return box(rules.snap_down(inner.left), rules.snap_down(inner.bottom),
               -rules.snap_down(-inner.right), -rules.snap_down(-inner.top))


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def check_even(name, group):
    if group["nf"] % 2:
        raise LayoutError(f"{name}: nf = {group['nf']} is odd, but the common-centroid quad "
                          f"splits every device into two equal halves")


class Builder:
    def __init__(self, size):
        self.size = size
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("mult")
        self.cells = {}

    def device(self, group, fingers, tied=False):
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
        return (name + suffix, self.device(group, fingers), {"d": drain, "g": gate, "s": source})

    def dummy(self, group, side):
        return (f"dummy_{group}_{side}", self.device(group, 1, tied=True), {"s": "vss"})

    def quad(self, prefix, group, order, suffix):
        items = [self.dummy(group, "left" + suffix)]
        items += [self.item(prefix + index, half=True, suffix=suffix) for index in order]
        items.append(self.dummy(group, "right" + suffix))
        return Row(items)


def build(size):
    for group in ("ml", "ms"):
        check_even(group, size["devices"][group])
    builder = Builder(size)

    # NMOS rows inside the P+ ring
    ml_a = builder.quad("ML", "ml", QUAD_ORDER, ".a")
    ml_b = builder.quad("ML", "ml", QUAD_ORDER[::-1], ".b")
    ms_a = builder.quad("MS", "ms", QUAD_ORDER, ".a")
    ms_b = builder.quad("MS", "ms", QUAD_ORDER[::-1], ".b")
    loads = Row([builder.item(name) for name in LOAD_ROW])
    nmos = [ml_a, ml_b, ms_a, ms_b, loads]

    # PMOS rows inside the N+ ring, drains facing down
    ota = Row([builder.item(name) for name in OTA_ROW], flip=True)
    upper = [builder.item(name) for name in MIRROR_ROW]
    lower = [builder.item(name) for name in CASCODE_ROW]
    centres = _shared_centres([upper, lower])
    cascodes = Row(lower, flip=True, centres=centres)
    mirrors = Row(upper, flip=True, centres=centres)
    pmos = [ota, cascodes, mirrors]

    widest = max(row.width() for row in nmos + pmos)
    for row in nmos + [ota]:
        row.spread(widest)
    stack(nmos)
    stack(pmos)

    top = builder.top
    p_inner = ring_inner(group_extent(nmos))
    n_inner = ring_inner(group_extent(pmos))
    p_outer_top = p_inner.top + RING_WIDTH
    n_bottom = p_outer_top + WELL_GAP + rules.NWELL_NTAP + rules.NWELL_PTAP + RING_WIDTH
    dx = rules.snap(p_inner.center().x - n_inner.center().x)
    dy = rules.snap(n_bottom - n_inner.bottom)
    for row in pmos:
        row.shift(dx, dy)
    n_inner = n_inner.moved(dx, dy)
    p_ring = draw_ring(top, p_inner, "ptap")
    n_ring = draw_ring(top, n_inner, "ntap")

    # instances
    for row in nmos + pmos:
        for placed in row.placed:
            instance = top.insert(db.CellInstArray(placed.device.cell.cell_index(), placed.trans))
            instance.set_property(NAME_PROPERTY, placed.name)

    # rails straight into the rings
    for row in (ml_a, ml_b, loads):
        _rail(top, row.placed[0].rect("s"), p_inner, "both")
    for row in (ms_a, ms_b):
        _rail(top, row.placed[0].rect("s"), p_inner, "left")
        _rail(top, row.placed[-1].rect("s"), p_inner, "right")
    _rail(top, mirrors.placed[0].rect("s"), n_inner, "both")
    _rail(top, ota.placed[0].rect("s"), n_inner, "left")
    _rail(top, ota.placed[-1].rect("s"), n_inner, "right")
    for upper_device, lower_device in zip(mirrors.placed, cascodes.placed):
        _bridge(top, upper_device.rect("d"), lower_device.rect("s"))

    # implants, npc and well closed over the gaps between devices
    _close(top, rules.NSDM, rules.IMPLANT_SPACE)
    _close(top, rules.PSDM, rules.IMPLANT_SPACE)
    _close(top, rules.NPC, rules.NPC_SPACE)
    draw(top, rules.NWELL, n_ring.outer.enlarged(rules.NWELL_NTAP, rules.NWELL_NTAP))

    # wiring
    bounds = p_ring.outer + n_ring.outer
    router = Router(bounds)
    wired = {"vss", "vdd", "d1", "d2"}
    for row in nmos + pmos:
        for placed in row.placed:
            for terminal, net in placed.nets.items():
                if net not in wired:
                    router.add(net, placed.rects(terminal))
    router.route(ROUTE_ORDER)
    router.draw(top)

    # port labels
    labels = {"vss": p_ring.bottom.center(), "vdd": n_ring.top.center()}
    for port in PORTS:
        if port not in labels:
            labels[port] = router.terminals[port][0][0].center()
    for port, point in labels.items():
        draw(top, rules.LABEL[rules.MET1], db.Text(port, db.Trans(point)))

    return builder.layout


def _shared_centres(rows):
    centres = []
    for index in range(len(rows[0])):
        need = None
        for items in rows:
            name, device, nets = items[index]
            if index == 0:
                centre = device.diff.center().x
            else:
                previous = Row(items[:index], flip=True, centres=centres)
                trans = db.Trans(db.Trans.M0, 0, 0)
                centre = rules.snap_up(clearance(previous.extent, moved(device.extent, trans), 0) + device.diff.center().x)
            need = centre if need is None else max(need, centre)
        centres.append(need)
    return centres


def _rail(cell, bar, inner, side):
    left = inner.left - RAIL_OVERLAP if side in ("left", "both") else bar.left
    right = inner.right + RAIL_OVERLAP if side in ("right", "both") else bar.right
    draw(cell, rules.MET1, box(left, bar.bottom, right, bar.top))


def _bridge(cell, upper, lower):
    left, right = max(upper.left, lower.left), min(upper.right, lower.right)
    if right - left < rules.MET1_WIDTH:
        raise LayoutError("mirror drain and cascode source bars do not overlap")
    draw(cell, rules.MET1, box(left, lower.top, right, upper.bottom))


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

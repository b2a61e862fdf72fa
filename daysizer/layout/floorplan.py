# ============================================================================
# floorplan.py    rows of devices, tap strips, rails and straps
# ============================================================================

import dataclasses

import klayout.db as db

from daysizer.layout import rules
from daysizer.layout.mos import Device
from daysizer.layout.rings import RING_WIDTH
from daysizer.layout.shapes import LayoutError, box, clearance, draw, merged, moved

DEVICE_MARGIN  = 300   # device metal to the inner edge of a tap ring
DIFF_MARGIN    = 400   # device diffusion to the inner edge of a tap ring
RAIL_OVERLAP   = 200   # rail into the met1 of a ring
TAP_LIMIT      = rules.TAP_REACH - 2000   # farthest diffusion from a tap, with margin
SPACING_LAYERS = (rules.DIFF, rules.POLY, rules.LI, rules.MET1)

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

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
# Supplies, bridges and fills
# ----------------------------------------------------------------------------

def rails(cell, row, inner, net):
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


def bridge(cell, upper, lower):
    left, right = max(upper.left, lower.left), min(upper.right, lower.right)
    if right - left < rules.MET1_WIDTH:
        raise LayoutError("mirror drain and cascode source bars do not overlap")
    draw(cell, rules.MET1, box(left, lower.top, right, upper.bottom))


def strap(cell, left, right):
    """Join the gate li1 bars of two neighbours in one row."""
    low, high = left.device.gate_li.transformed(left.trans), right.device.gate_li.transformed(right.trans)
    if (low.bottom, low.top) != (high.bottom, high.top):
        raise LayoutError(f"gate bars of {left.name} and {right.name} are not level")
    draw(cell, rules.LI, box(low.right - rules.LI_WIDTH, low.bottom, high.left + rules.LI_WIDTH, low.top))


def close_gaps(cell, layer, space):
    layout = cell.layout()
    index = layout.layer(*layer)
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    half = space // 2
    closed = region.sized(half).sized(-half)
    cell.shapes(index).insert(closed - region)

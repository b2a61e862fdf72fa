# ============================================================================
# rings.py    contacted P+ and N+ tap rings
# ============================================================================

import dataclasses

import klayout.db as db

from daysizer.layout import rules
from daysizer.layout.shapes import box, cut_row, draw

RING_WIDTH = rules.LICON_SIZE + 2 * rules.LICON_TAP_ONE
LI_INSET   = rules.LICON_TAP_ONE - rules.LI_LICON_ONE
HALF_CUT   = rules.LICON_SIZE // 2


@dataclasses.dataclass
class Ring:
    inner: db.Box
    outer: db.Box
    sides: dict

    @property
    def bottom(self):
        return self.sides["bottom"]

    @property
    def top(self):
        return self.sides["top"]


def _sides(inner, outer):
    return {
        "bottom": box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top":    box(outer.left, inner.top, outer.right, outer.top),
        "left":   box(outer.left, inner.bottom, inner.left, inner.top),
        "right":  box(inner.right, inner.bottom, outer.right, inner.top),
    }


def draw_ring(cell, inner, kind):
    """A closed tap ring around inner: ptap (vss) or ntap (vdd, in its own n-well)."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    ring = db.Region(outer) - db.Region(inner)
    draw(cell, rules.TAP, ring)
    implant = rules.PSDM if kind == "ptap" else rules.NSDM
    grown = db.Region(outer.enlarged(rules.IMPLANT_DIFF, rules.IMPLANT_DIFF))
    draw(cell, implant, grown - db.Region(inner.enlarged(-rules.IMPLANT_DIFF, -rules.IMPLANT_DIFF)))
    if kind == "ntap":
        draw(cell, rules.NWELL, outer.enlarged(rules.NWELL_NTAP, rules.NWELL_NTAP))

    # li1 and met1 follow the tap all round
    li_outer = outer.enlarged(-LI_INSET, -LI_INSET)
    li_inner = inner.enlarged(LI_INSET, LI_INSET)
    draw(cell, rules.LI, db.Region(li_outer) - db.Region(li_inner))
    draw(cell, rules.MET1, ring)

    # contacts along each side, clear of the corners
    sides = _sides(inner, outer)
    corner = rules.LICON_SPACE
    for name, side in sides.items():
        if name in ("bottom", "top"):
            low, high = side.left + rules.LICON_TAP_ONE, side.right - rules.LICON_TAP_ONE
            middle = side.center().y
            cut_row(cell, rules.LICON, low, high, middle - HALF_CUT, middle + HALF_CUT, rules.LICON_SIZE, rules.LICON_SPACE)
            cut_row(cell, rules.MCON, low, high, middle - HALF_CUT, middle + HALF_CUT, rules.MCON_SIZE, rules.MCON_SPACE)
        else:
            low, high = side.bottom + corner, side.top - corner
            middle = side.center().x
            cut_row(cell, rules.LICON, middle - HALF_CUT, middle + HALF_CUT, low, high, rules.LICON_SIZE, rules.LICON_SPACE)
            cut_row(cell, rules.MCON, middle - HALF_CUT, middle + HALF_CUT, low, high, rules.MCON_SIZE, rules.MCON_SPACE)
    return Ring(inner, outer, sides)


def draw_strip(cell, inner, low, kind):
    """A tap strip across the inside of a ring, from one side to the other."""
    strip = box(inner.left, low, inner.right, low + RING_WIDTH)
    draw(cell, rules.TAP, strip)
    implant = rules.PSDM if kind == "ptap" else rules.NSDM
    draw(cell, implant, strip.enlarged(0, rules.IMPLANT_DIFF))
    draw(cell, rules.LI, strip.enlarged(RING_WIDTH - LI_INSET, -LI_INSET))
    draw(cell, rules.MET1, strip)
    middle = strip.center().y
    low_x, high_x = inner.left + rules.LICON_SPACE, inner.right - rules.LICON_SPACE
    cut_row(cell, rules.LICON, low_x, high_x, middle - HALF_CUT, middle + HALF_CUT, rules.LICON_SIZE, rules.LICON_SPACE)
    cut_row(cell, rules.MCON, low_x, high_x, middle - HALF_CUT, middle + HALF_CUT, rules.MCON_SIZE, rules.MCON_SPACE)
    return strip

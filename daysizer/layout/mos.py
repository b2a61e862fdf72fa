# ============================================================================
# mos.py    multi-finger nfet_01v8 and pfet_01v8 generator
# ============================================================================

import dataclasses

import klayout.db as db

from daysizer.layout import rules
from daysizer.layout.shapes import LayoutError, box, cut_row, draw, extents

DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# ----------------------------------------------------------------------------
# Finger geometry
# ----------------------------------------------------------------------------

# A source or drain strip holds one licon column with 55 nm to each gate and
# 60 nm of diffusion at the outer ends, rounded up so its centre stays on grid.
STRIP = 290

GATE_BAR_GAP = 190   # diffusion to the poly bar that joins the fingers
GATE_BAR     = rules.LICON_SIZE + 2 * rules.LICON_POLY
PAD_HEIGHT   = 320   # met1 pads and bars take a via1 with 85 nm above and below
BAR_LENGTH   = 600   # shortest met1 bar, so that a via1 always fits
PAD_REACH    = 500   # widest half-pad over a gate contact
PAD_OUTER    = 600   # pad beyond a drain at the end of the device
SIDE_PAD     = 720   # pad beyond a source at the end, one router column and a via1 wide
STRIP_METAL  = rules.MCON_SIZE + 2 * rules.MET1_MCON


@dataclasses.dataclass
class Device:
    """One drawn transistor cell and its routing terminals in cell coordinates."""

    cell: db.Cell
    kind: str
    finger_width: int
    length: int
    fingers: int
    diff: db.Box
    gate_li: db.Box
    terminals: dict
    extent: dict


def _column(low, high, size, space, margin):
    """Lower and upper edge of a centred column of cuts inside [low + margin, high - margin]."""
    inner_low, inner_high = low + margin, high - margin
    pitch = size + space
    count = max(1, (inner_high - inner_low - size) // pitch + 1)
    span = count * size + (count - 1) * space
    start = rules.snap_down((inner_low + inner_high - span) // 2)
    return start, start + span


def draw_mos(layout, name, kind, finger_width, length, fingers, tied=False):
    """Draw a transistor with its fingers side by side and the gate bar on top.

    The diffusion runs from (0, 0) to (width, finger_width). Sources are the
    even strips and drains the odd ones. A tied device has every strip and
    its gate joined in li1, to serve as a dummy.
    """
    if kind not in DEVICES:
        raise LayoutError(f"{name}: unknown device type {kind!r}")
    if fingers < 1:
        raise LayoutError(f"{name}: a device needs at least one finger")
    finger_width, length = rules.snap(finger_width), rules.snap(length)
    if finger_width < rules.GATE_WIDTH or length < rules.POLY_WIDTH:
        raise LayoutError(f"{name}: finger {finger_width} nm by {length} nm is under the kit's minimum")

    cell = layout.create_cell(name)
    pitch = length + STRIP
    width = fingers * pitch + STRIP
    top = finger_width
    roles = ["s" if tied or index % 2 == 0 else "d" for index in range(fingers + 1)]
    centres = [index * pitch + STRIP // 2 for index in range(fingers + 1)]

    # diffusion, implant and well
    diff = box(0, 0, width, top)
    draw(cell, rules.DIFF, diff)
    implant = rules.NSDM if kind == "nfet" else rules.PSDM
    draw(cell, implant, diff.enlarged(rules.IMPLANT_DIFF, rules.IMPLANT_DIFF))
    if kind == "pfet":
        draw(cell, rules.NWELL, diff.enlarged(rules.NWELL_PDIFF, rules.NWELL_PDIFF))

    # gate fingers and the bar that joins them
    bar_low = top + GATE_BAR_GAP
    bar_high = bar_low + GATE_BAR
    for index in range(fingers):
        left = index * pitch + STRIP
        draw(cell, rules.POLY, box(left, -rules.POLY_ENDCAP, left + length, bar_high))
    draw(cell, rules.POLY, box(0, bar_low, width, bar_high))

    # gate contacts, npc and li1 over the bar
    contact_low = bar_low + rules.LICON_POLY
    contact_high = contact_low + rules.LICON_SIZE
    cuts = cut_row(cell, rules.LICON, rules.LICON_POLY_ONE, width - rules.LICON_POLY_ONE,
                   contact_low, contact_high, rules.LICON_SIZE, rules.LICON_SPACE)
    if cuts is None:
        raise LayoutError(f"{name}: no room for a gate contact")
    draw(cell, rules.NPC, cuts.enlarged(rules.NPC_LICON, rules.NPC_LICON))
    gate_li = box(0, contact_low, width, contact_high)
    draw(cell, rules.LI, gate_li)

    # source and drain contacts
    licon_low, licon_high = _column(0, top, rules.LICON_SIZE, rules.LICON_SPACE, rules.LICON_DIFF)
    if licon_high > top - rules.LICON_DIFF:
        raise LayoutError(f"{name}: finger of {finger_width} nm is too narrow for a contact")
    li_low, li_high = licon_low - rules.LI_LICON_ONE, licon_high + rules.LI_LICON_ONE
    shortest = rules.snap_up(rules.LI_AREA // rules.LI_WIDTH + 1)
    if li_high - li_low < shortest:
        li_low = rules.snap_down((li_low + li_high - shortest) // 2)
        li_high = li_low + shortest
    mcon_room_low = max(li_low, rules.LICON_DIFF)
    mcon_room_high = min(li_high, top - rules.LICON_DIFF)
    mcon_low, mcon_high = _column(mcon_room_low, mcon_room_high, rules.MCON_SIZE, rules.MCON_SPACE, 0)
    metal_low, metal_high = mcon_low - rules.MET1_MCON_ONE, mcon_high + rules.MET1_MCON_ONE

    # Sources rise past the gate bar to the source bar above, so that no
    # drain metal overlaps the gate. Drains drop to the drain bar below.
    pad_low = contact_low + rules.LICON_SIZE // 2 - PAD_HEIGHT // 2
    pad_high = pad_low + PAD_HEIGHT
    if metal_high + rules.MET1_SPACE > pad_low:
        raise LayoutError(f"{name}: gate pad too close to the strip metal")
    source_low = pad_high + rules.MET1_SPACE
    drain_low = metal_low - rules.MET1_SPACE - PAD_HEIGHT

    for centre, role in zip(centres, roles):
        half = rules.LICON_SIZE // 2
        cut_row(cell, rules.LICON, centre - half, centre + half, licon_low, licon_high,
                rules.LICON_SIZE, rules.LICON_SPACE)
        strip_top = contact_low if tied else li_high
        draw(cell, rules.LI, box(centre - rules.LI_WIDTH // 2, li_low, centre + rules.LI_WIDTH // 2, strip_top))
        cut_row(cell, rules.MCON, centre - half, centre + half, mcon_low, mcon_high,
                rules.MCON_SIZE, rules.MCON_SPACE)
        metal_half = STRIP_METAL // 2
        if role == "s":
            draw(cell, rules.MET1, box(centre - metal_half, metal_low, centre + metal_half, source_low + PAD_HEIGHT))
        else:
            draw(cell, rules.MET1, box(centre - metal_half, drain_low, centre + metal_half, metal_high))

    # terminal bars
    terminals = {"s": [_bar(cell, centres, roles, "s", source_low, width)]}
    if "d" in roles:
        terminals["d"] = [_bar(cell, centres, roles, "d", drain_low, width)]
    if tied:
        return Device(cell, kind, finger_width, length, fingers, diff, gate_li, terminals, extents(cell))

    # Gate pads stand over the drains and reach to met1 spacing from the
    # sources beside them. The pad over a drain at the end of the device
    # reaches further out. A device that ends in a source gets a pad beyond
    # it instead, so that every device has a pad wider than a router column.
    reach = min(pitch - STRIP_METAL // 2 - rules.MET1_SPACE, PAD_REACH)
    terminals["g"] = []
    for index, (centre, role) in enumerate(zip(centres, roles)):
        if role == "d":
            right = PAD_OUTER if index == fingers else reach
            terminals["g"].append(_gate_pad(cell, centre, centre - reach, centre + right, pad_low, contact_low))
    if roles[-1] == "s":
        left = centres[-1] + STRIP_METAL // 2 + rules.MET1_SPACE
        terminals["g"].append(_gate_pad(cell, left + SIDE_PAD // 2, left, left + SIDE_PAD, pad_low, contact_low))
        gate_li = box(0, contact_low, left + SIDE_PAD, contact_high)
        draw(cell, rules.LI, gate_li)

    return Device(cell, kind, finger_width, length, fingers, diff, gate_li, terminals, extents(cell))


def _gate_pad(cell, centre, left, right, low, contact_low):
    half = rules.MCON_SIZE // 2
    draw(cell, rules.MCON, box(centre - half, contact_low, centre + half, contact_low + rules.MCON_SIZE))
    pad = box(left, low, right, low + PAD_HEIGHT)
    draw(cell, rules.MET1, pad)
    return pad


def _bar(cell, centres, roles, role, low, width):
    """A met1 bar over the strips of one role, at least as long as the diffusion."""
    chosen = [centre for centre, kind in zip(centres, roles) if kind == role]
    left = min(0, chosen[0] - STRIP_METAL // 2)
    right = max(width, chosen[-1] + STRIP_METAL // 2)
    if right - left < BAR_LENGTH:
        middle = (left + right) // 2
        left, right = middle - BAR_LENGTH // 2, middle + BAR_LENGTH // 2
    bar = box(left, low, right, low + PAD_HEIGHT)
    draw(cell, rules.MET1, bar)
    return bar

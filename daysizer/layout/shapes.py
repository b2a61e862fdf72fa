# ============================================================================
# shapes.py    boxes, contact rows and per-layer extents
# ============================================================================

import klayout.db as db

from daysizer.layout import rules


class LayoutError(Exception):
    pass


class RoutingError(LayoutError):
    pass


def box(x0, y0, x1, y1):
    return db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def draw(cell, layer, shape):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(shape)


def cut_starts(low, high, size, space):
    """Lower edges of as many cuts as fit in [low, high], centred on the grid."""
    if high - low < size:
        return []
    pitch = size + space
    count = (high - low - size) // pitch + 1
    span = count * size + (count - 1) * space
    start = rules.snap_down(low + (high - low - span) // 2)
    return [start + index * pitch for index in range(count)]


def cut_row(cell, layer, x_low, x_high, y_low, y_high, size, space):
    """Square cuts filling the box, and the box that they cover."""
    xs = cut_starts(x_low, x_high, size, space)
    ys = cut_starts(y_low, y_high, size, space)
    for x in xs:
        for y in ys:
            draw(cell, layer, db.Box(x, y, x + size, y + size))
    if not xs or not ys:
        return None
    return db.Box(xs[0], ys[0], xs[-1] + size, ys[-1] + size)


def extents(cell):
    """{layer: bounding box} of everything drawn in the cell and below it."""
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        extent = cell.bbox_per_layer(index)
        if not extent.empty():
            found[(info.layer, info.datatype)] = extent
    return found


# Spacing kept between the extents of neighbouring groups. Implants, npc and
# wells are closed over afterwards, so they take no part.
SPACING = {
    rules.DIFF:  rules.DIFF_SPACE,
    rules.TAP:   rules.DIFF_SPACE,
    rules.POLY:  rules.POLY_SPACE,
    rules.LICON: rules.LICON_SPACE,
    rules.LI:    rules.LI_SPACE,
    rules.MCON:  rules.MCON_SPACE,
    rules.MET1:  rules.MET1_SPACE,
}


def clearance(lower, upper, axis):
    """Least shift along axis (0 = x, 1 = y) that keeps upper clear of lower."""
    shift = None
    for layer, space in SPACING.items():
        if layer not in lower or layer not in upper:
            continue
        if axis == 0:
            need = lower[layer].right + space - upper[layer].left
        else:
            need = lower[layer].top + space - upper[layer].bottom
        shift = need if shift is None else max(shift, need)
    return shift or 0


def moved(found, trans):
    return {layer: extent.transformed(trans) for layer, extent in found.items()}


def merged(groups):
    found = {}
    for group in groups:
        for layer, extent in group.items():
            found[layer] = found[layer] + extent if layer in found else extent
    return found

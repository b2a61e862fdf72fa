# ============================================================================
# cells.py    device groups and operating values of each cell
# ============================================================================

from daysizer import sizing

CELLS = {
    "mult": {
        "groups": ("ml", "ms", "ota_tail", "ota_in", "ota_load", "mirror", "cascode"),
        "operating": ("vx0", "vcfs", "ota_tail_a", "cascode_bias_a", "cascode_leg_w",
                      "cascode_leg_l", "alpha", "tap_offset"),
    },
    "pair": {
        "groups": ("input", "tail", "load"),
        "operating": ("iss", "centre_level", "half_width", "kp", "out", "alpha", "offset"),
    },
    "min": {
        "groups": ("nmirror", "pmirror"),
        "operating": ("full_scale", "out"),
    },
}


def load(cell, path):
    spec = CELLS[cell]
    return sizing.load(path, spec["groups"], spec["operating"])

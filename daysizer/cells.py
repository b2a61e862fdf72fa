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
    "passcell": {
        "groups": ("pass", "servo_in", "servo_load", "servo_gain", "servo_tail", "servo_source"),
        "operating": ("conductance", "full_scale", "vr", "vcm", "alpha", "rlo", "rhi",
                      "tail_current", "output_current", "capacitor"),
    },
    "rule": {
        "groups": ("pass", "replica", "gate_cap", "cascode", "booster_tail", "booster_in",
                   "booster_sink", "booster_cascode", "booster_load", "booster_cap", "floor",
                   "bias_copy", "cascode_bias", "level", "level_sink", "level_bias", "level_cap",
                   "floor_source", "floor_ndiode", "floor_ncopy", "floor_pdiode", "source",
                   "bias_diode"),
        "operating": ("conductance", "full_scale", "vr", "vcm", "alpha", "rlo", "rhi",
                      "resistor_w", "gs_l", "rz_l", "gs_resistance", "booster_current",
                      "bias_current", "floor_current"),
    },
    "czgen": {
        "groups": ("nbias", "sink_tail", "sink_cascode", "tail", "leg", "amplifier", "zero"),
        "operating": ("ibias", "vx0", "tail_current", "cascode_bias", "amplifier_bias", "zero_w",
                      "zero_l", "standin_w", "standin_l", "standin_nf"),
    },
    "dividers": {
        "groups": (),
        "operating": ("width", "unit_length", "units_signal", "units_common", "string_top",
                      "string_bottom", "pass_units_signal", "pass_units_common",
                      "pass_string_top", "pass_string_bottom", "alpha", "tap_offset",
                      "pass_alpha", "pass_vcm"),
    },
    "amp_planned": {
        "groups": ("nbias", "pout", "pair", "tail", "pfold", "fold", "cascode", "pcascode",
                   "load", "source", "driver"),
        "operating": ("bias_current", "beta", "resistor_w", "cc_side", "rz_l", "load_side",
                      "vb_resistance", "vb_decoupling", "step", "node_resistance",
                      "node_capacitance", "cells_capacitance", "rtop_l", "rbot_l", "ctop_side",
                      "cbot_side", "tap_offset", "vb_ratio"),
    },
    "amp_pass": {
        "groups": ("nbias", "pout", "pair", "tail", "load", "source", "driver"),
        "operating": ("bias_current", "beta", "resistor_w", "cc_side", "rz_l", "load_side",
                      "vb_resistance", "vb_decoupling", "step", "node_resistance",
                      "node_capacitance", "cells_capacitance", "rtop_l", "rbot_l", "ctop_side",
                      "cbot_side", "vcm", "vr"),
    },
    "amp_invert": {
        "groups": ("nbias", "pout", "pair", "tail", "load", "source", "driver"),
        "operating": ("bias_current", "beta", "resistor_w", "cc_side", "rz_l", "step",
                      "node_resistance", "node_capacitance", "cells_capacitance", "vcm",
                      "swing", "load_capacitance", "load_resistance", "load_conductance"),
    },
    "readout": {
        "groups": ("pbias", "nbias", "pdiode", "pair", "load", "tail", "source", "driver"),
        "operating": ("bias_current", "alpha", "vcm", "load", "resistor_w", "cc_side", "rz_l",
                      "load_side", "gain_level"),
    },
    "tap": {
        "groups": ("nbias", "pbias", "pair", "load", "driver", "tail", "source", "fb_tail",
                   "fb_load", "readout_pair"),
        "operating": ("bias_current", "alpha", "vcm", "vr", "load", "gate_load", "resistor_w",
                      "tap_w", "unit_l", "units", "string_w", "cc_side", "rz_l", "cf_side",
                      "copy_plus_cc_side", "copy_plus_rz_l", "copy_minus_cc_side",
                      "copy_minus_rz_l", "readout_current", "servo_cc_side", "servo_rz_l",
                      "servo_gate_level",
                      "string_vb_l", "string_rlo_l", "string_vcm_l", "string_rhi_l",
                      "string_vp_l", "string_top_l"),
    },
}


def load(cell, path):
    spec = CELLS[cell]
    return sizing.load(path, spec["groups"], spec["operating"])

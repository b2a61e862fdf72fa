# ============================================================================
# report.py    sizing report of the pair, min cell and MULT
# ============================================================================

def report(targets, results, study):
    lines = ["# Sizing report", "",
             "Written by daysizer.sizer from the gm/ID tables and sizing/targets.toml. Currents",
             "in uA, transconductances in uS, K in uA/V^2, voltages in V.", ""]
    for cell, (devices, operating, predictions) in results.items():
        lines += [f"## {cell}", "", f"Sized at {targets[cell]['corner']}.", "",
                  "| group | type | W (um) | L (um) | fingers |", "|---|---|---|---|---|"]
        for name, entry in devices.items():
            lines.append(f"| {name} | {entry['type']} | {entry['w']:.2f} | {entry['l']:g} | {entry['nf']} |")
        lines += ["", "Operating values: " + ", ".join(f"{key} = {value:.4g}"
                                                       for key, value in operating.items()) + ".", ""]
        lines += ["| corner | state | device | ID | gm | gm/ID |", "|---|---|---|---|---|---|"]
        rows = {}
        for row in predictions.rows:
            rows.setdefault((row["corner"], row["state"], row["name"]), {})[row["kind"]] = row["value"]
        for (corner, state, name), kinds in rows.items():
            if "id" in kinds:
                lines.append(f"| {corner} | {state} | {name} | {kinds['id'] * 1e6:.3f} | "
                             f"{kinds['gm'] * 1e6:.3f} | {kinds['gm'] / kinds['id']:.1f} |")
        lines += ["", "| corner | state | figure | predicted |", "|---|---|---|---|"]
        for (corner, state, name), kinds in rows.items():
            for kind, value in kinds.items():
                if kind in ("k", "current"):
                    scale = 1e6
                    lines.append(f"| {corner} | {state} | {name} ({kind}) | {value * scale:.3f} |")
        lines.append("")

    lines += ["## MULT at every corner and crossing", "",
              "Triode margin of ML at the lowest tap and full scale (finding 1), mobility fit",
              "of ML as the ml_triode bench makes it (finding 8), full-scale weight at the",
              "lowest and highest taps, and the cell current with full scale at the top of the",
              "window and idle at the taps of (0.5, 0.5) (finding 6).", "",
              "| point | VDD | T (C) | lowest tap | Vt(ML) | margin (mV) | K0 (uA/V^2) | theta (1/V) "
              "| weight low / high (uS) | cell active (uA) | cell idle (uA) | MC2 VSD at top (mV) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point, row in study.items():
        if point == "sizing":
            continue
        lines.append(f"| {point} | {row['vdd']:.2f} | {row['temp']} | {row['low_tap']:.3f} | "
                     f"{row['vt_ml']:.3f} | {row['margin'] * 1e3:.1f} | {row['k0'] * 1e6:.0f} | "
                     f"{row['theta']:.3f} | {row['weight_low'] * 1e6:.1f} / "
                     f"{row['weight_high'] * 1e6:.1f} | {row['active_top'] * 1e6:.2f} | "
                     f"{row['idle'] * 1e6:.2f} | {row['headroom_top'] * 1e3:.0f} |")
    sized = study["sizing"]
    lines += ["", f"ML was sized at {sized['point']} on its least weight over the window, at the "
              f"{sized['worst_tap']} tap, where the drawn width gives "
              f"{sized['weight'] * 1e6:.2f} uS against the {targets['mult']['conductance'] * 1e6:g} uS "
              f"of the targets. The output cascode bias sits at {sized['vcp']:.3f} V there.", ""]
    return "\n".join(lines)

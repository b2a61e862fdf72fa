# ============================================================================
# model_figures.py    plots and figures of the reference model
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from daysizer import model

COMMAND = "make model-figures"

# 1 mV steps across the input range
FINE = np.round(np.linspace(-0.5, 0.5, 1001), 6)


def grid(mode):
    points = model.surface(mode)
    size = len(model.AXIS)
    sums = np.array([c.sum() for _, _, c, _ in points]).reshape(size, size)
    f = np.array([f for _, _, _, f in points]).reshape(size, size)
    return sums, f


def extreme(values, pick):
    index = np.unravel_index(pick(values), values.shape)
    return values[index], model.AXIS[index[0]], model.AXIS[index[1]]


def figures():
    lines = [f"reference model figures, printed by `{COMMAND}`"]

    # eq. 7 against the rescaled triangle, one input
    error = model.peaky_triangle(FINE) - model.rescaled_triangle(FINE)
    worst = np.argmax(np.abs(error))
    lines.append(f"eq. 7 minus rescaled triangle, 1 mV steps: largest {error[worst]:+.4f} "
                 f"at x = {FINE[worst]:+.3f} V")
    on_grid = model.peaky_triangle(np.array(model.AXIS)) - model.rescaled_triangle(np.array(model.AXIS))
    lines.append("  at the 0.1 V grid: " + " ".join(f"{e:+.4f}" for e in on_grid))

    # activation sums and surfaces
    surfaces = {}
    for mode in model.ZERO_SETS:
        sums, f = grid(mode)
        surfaces[mode] = f
        low = extreme(sums, np.argmin)
        high = extreme(sums, np.argmax)
        lines.append(f"{mode:12s} activation sum: least {low[0]:.4f} at ({low[1]:+.1f}, {low[2]:+.1f}), "
                     f"greatest {high[0]:.4f} at ({high[1]:+.1f}, {high[2]:+.1f})")

    for mode in ("rescaled", "conventional"):
        delta = surfaces[mode] - surfaces["variable"]
        worst = extreme(np.abs(delta), np.argmax)
        signed = delta[model.AXIS.index(worst[1]), model.AXIS.index(worst[2])]
        lines.append(f"F({mode}) - F(variable): largest {signed * 1e3:+.1f} mV at "
                     f"({worst[1]:+.1f}, {worst[2]:+.1f})")
    return lines, surfaces


def plot(folder, surfaces):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    note = f"made by {COMMAND}"
    x1, x2 = np.meshgrid(model.AXIS, model.AXIS, indexing="ij")

    # ideal surface beside the conventional mode
    figure = plt.figure(figsize=(10, 4.2))
    for place, (mode, title) in enumerate((("variable", "variable universe (eq. 7 ZE)"),
                                           ("conventional", "conventional (two-pair ZE)")), start=1):
        axes = figure.add_subplot(1, 2, place, projection="3d")
        axes.plot_surface(x1, x2, surfaces[mode], cmap="viridis", edgecolor="k", linewidth=0.3)
        axes.set_xlabel("x1 (V)")
        axes.set_ylabel("x2 (V)")
        axes.set_zlabel("F (V)")
        axes.set_zlim(-0.5, 0.5)
        axes.set_title(title, fontsize=10)
        axes.view_init(elev=25, azim=-125)
    figure.text(0.99, 0.01, note, ha="right", fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(folder / "model_surface.png", dpi=90)
    plt.close(figure)

    # memberships and the error of eq. 7
    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(12, 3.6))
    left.plot(FINE, model.peaky_triangle(FINE), label="eq. 7, gamma = 4")
    left.plot(FINE, model.rescaled_triangle(FINE), label="triangle of x / alpha(x)")
    left.plot(FINE, model.triangle(FINE), ":", color="0.5", label="triangle")
    left.set_title("ZE", fontsize=10)
    left.legend(fontsize=7)

    middle.plot(FINE, model.peaky_triangle(FINE) - model.rescaled_triangle(FINE))
    middle.axhline(0, color="0.6", linewidth=0.5)
    middle.set_title("eq. 7 minus rescaled triangle", fontsize=10)

    for mode, style in (("variable", "-"), ("conventional", "--")):
        sets = model.memberships(FINE, mode)
        for name, values, colour in zip(model.SETS, sets, ("C0", "C1", "C2")):
            right.plot(FINE, values, style, color=colour, label=f"{name} {mode}")
    right.set_title("sets of one input", fontsize=10)
    right.legend(fontsize=6)

    for axes in (left, middle, right):
        axes.set_xlabel("x (V)")
        axes.grid(alpha=0.3)
    figure.text(0.99, 0.01, note, ha="right", fontsize=7, color="0.4")
    figure.tight_layout()
    figure.savefig(folder / "model_membership.png", dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m daysizer.model_figures")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)

    lines, surfaces = figures()
    print("\n".join(lines))
    args.folder.mkdir(parents=True, exist_ok=True)
    plot(args.folder, surfaces)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# gmid.py    gm/ID tables: sweep decks, packing and lookup
# ============================================================================

import argparse
import sys
import zipfile
from pathlib import Path

import jinja2
import numpy as np
from scipy.interpolate import RegularGridInterpolator

from daysizer import spice

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"

DEVICES = {"nfet_01v8": +1, "pfet_01v8": -1}
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)

# ----------------------------------------------------------------------------
# Sweep grid
# ----------------------------------------------------------------------------

# A query takes L exactly from the list. The kit bins its models by finger
# width at 0.55, 1, 3, 5 and 7 um, so both ends of every bin are tabulated
# and the finger width is interpolated in 1/W, as the binning equations are.
WIDTHS   = (0.42, 0.54, 0.55, 0.99, 1.0, 2.99, 3.0, 4.99, 5.0, 6.99, 7.0, 8.0)
LENGTHS  = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
VSB      = (0.0, 0.2, 0.4, 0.6, 0.9, 1.2, 1.5)
VDS      = (0.01, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2, 1.5, 1.8)
VGS_STOP = 1.8
VGS_STEP = 0.025
VGS      = tuple(np.round(np.arange(0, VGS_STOP + VGS_STEP / 2, VGS_STEP), 6))

# Device quantities read at every point. cgs and cgd are stored with the sign
# flipped, because BSIM4 gives them as -dQg/dV. gm and gds are taken from the
# terminal current rather than from the model, whose values leave out the
# drain and source resistance (3% of gm for a triode device at 10 mV).
QUANTITIES = ("vth", "vdsat", "cgg", "cgs", "cgd", "cdd")
COLUMNS = ("w", "l", "vsb", "vds", "vgs", "id", *QUANTITIES)

# stored arrays, all per um of width or per unit of drain current
# floor of ID/W before the logarithm, far below any leakage of interest
ID_FLOOR = 1e-18

STORED = ("id_w", "gm_id", "gds_id", "vth", "vdsat", "cgg_w", "cgs_w", "cgd_w", "cdd_w")


class GmidError(Exception):
    pass


def table_name(device, process, temp):
    return f"{device}_{process}_{'m' if temp < 0 else ''}{abs(temp)}"


def parse_name(name):
    """nfet_01v8_ss_m40 -> ('nfet_01v8', 'ss', -40)"""
    parts = name.rsplit("_", 2)
    if len(parts) != 3 or parts[0] not in DEVICES or parts[1] not in PROCESSES:
        raise GmidError(f"{name!r} is not DEVICE_PROCESS_TEMP with a known device and process")
    text = parts[2]
    try:
        temp = -int(text[1:]) if text.startswith("m") else int(text)
    except ValueError:
        raise GmidError(f"{name!r} has no readable temperature") from None
    if temp not in TEMPERATURES:
        raise GmidError(f"{name!r}: {temp} C is not one of the tabulated {TEMPERATURES}")
    return parts[0], parts[1], temp


# ----------------------------------------------------------------------------
# Building a table
# ----------------------------------------------------------------------------

def render(device, widths=WIDTHS, lengths=LENGTHS, vsb=VSB, vds=VDS):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(ROOT / "tables")),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    sign = DEVICES[device]
    return env.get_template("sweep.sp.j2").render(
        banner=f"sweep.sp    gm/ID sweep of {device}, written by daysizer.gmid",
        device=device, polarity="n" if sign > 0 else "p", sign=sign,
        widths=widths, lengths=lengths, vsb=vsb, vds=vds, vgs_stop=VGS_STOP, vgs_step=VGS_STEP,
        quantities=QUANTITIES)


def parse(path):
    """Read the wrdata output into one array in sweep order."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: sweep output not found")
    header = None
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            float(fields[0])
        except ValueError:
            # wrdata repeats its header in append mode
            if header is None:
                if fields[1:] != [f"{name}col" for name in COLUMNS]:
                    raise GmidError(f"{path}:{number}: header {fields[1:]} does not name the "
                                    f"columns {list(COLUMNS)}")
                header = fields
            elif fields != header:
                raise GmidError(f"{path}:{number}: header changed within the file")
            continue
        if header is None:
            raise GmidError(f"{path}:{number}: data before the header line")
        if len(fields) != len(COLUMNS) + 1:
            raise GmidError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS) + 1}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise GmidError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise GmidError(f"{path}:{number}: a value is not finite in {line.strip()!r}")
        rows.append(values)
    if header is None:
        raise GmidError(f"{path}: no header line")
    return np.array(rows, dtype=float)


def pack(data, sign):
    """Shape the sweep rows into the stored per-width and per-current arrays."""
    shape = (len(WIDTHS), len(LENGTHS), len(VSB), len(VDS), len(VGS))
    expected = int(np.prod(shape))
    if data.ndim != 2 or data.shape[0] != expected:
        found = data.shape[0] if data.ndim == 2 else 0
        raise GmidError(f"table holds {found} points, expected {expected}; the sweep was cut short")
    grid = {name: data[:, index].reshape(shape) for index, name in enumerate(COLUMNS)}
    for name, axis, values in (("w", 0, WIDTHS), ("l", 1, LENGTHS), ("vsb", 2, VSB),
                               ("vds", 3, VDS), ("vgs", 4, VGS)):
        index = [0] * 5
        index[axis] = slice(None)
        if not np.allclose(grid[name][tuple(index)], values, atol=1e-6):
            raise GmidError(f"the {name} column does not follow the sweep grid")

    width = grid["w"]
    current = grid["id"]
    floor = np.maximum(current, ID_FLOOR * width)
    with np.errstate(divide="ignore", invalid="ignore"):
        stored = {
            "id_w":   current / width,
            "gm_id":  np.gradient(np.log(floor), np.array(VGS), axis=4, edge_order=2),
            "gds_id": np.gradient(current, np.array(VDS), axis=3, edge_order=2) / floor,
            "vth":    sign * grid["vth"],
            "vdsat":  np.abs(grid["vdsat"]),
            "cgg_w":  grid["cgg"] / width,
            "cgs_w":  -grid["cgs"] / width,
            "cgd_w":  -grid["cgd"] / width,
            "cdd_w":  grid["cdd"] / width,
        }
    if not np.all(np.isfinite(stored["vth"])) or np.any(current[..., -1] <= 0):
        raise GmidError("the sweep holds no conducting device at full gate drive")
    return stored


def build(name, out, workdir=None):
    device, process, temp = parse_name(name)
    workdir = Path(workdir or out.parent / "run" / name)
    output = workdir / "table.txt"
    output.unlink(missing_ok=True)
    spice.run(render(device), process, workdir, temp=temp, timeout=1800)
    stored = pack(parse(output), DEVICES[device])
    out.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(out, widths=WIDTHS, lengths=LENGTHS, vsb=VSB, vds=VDS, vgs=VGS,
                        device=device, process=process, temp=temp,
                        **{key: value.astype(np.float32) for key, value in stored.items()})
    output.unlink()


# ----------------------------------------------------------------------------
# Reading and lookup
# ----------------------------------------------------------------------------

class Table:
    """One device at one process and temperature."""

    def __init__(self, path):
        path = Path(path)
        self.path = path
        if not path.is_file():
            raise GmidError(f"{path}: gm/ID table not found; run make tables")
        try:
            with np.load(path) as data:
                arrays = {key: data[key] for key in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as err:
            raise GmidError(f"{path}: not a readable table ({err})") from None
        axes = ("widths", "lengths", "vsb", "vds", "vgs")
        missing = [key for key in (*axes, *STORED, "device", "process", "temp") if key not in arrays]
        if missing:
            raise GmidError(f"{path}: table lacks {missing}")
        self.device = str(arrays["device"])
        self.process = str(arrays["process"])
        self.temp = int(arrays["temp"])
        self.widths, self.lengths, self.vsb, self.vds, self.vgs = (
            np.asarray(arrays[key], dtype=float) for key in axes)
        shape = tuple(len(axis) for axis in (self.widths, self.lengths, self.vsb, self.vds, self.vgs))
        for key in STORED:
            if arrays[key].shape != shape:
                raise GmidError(f"{path}: {key} has shape {arrays[key].shape}, expected {shape}")
        self.data = {key: np.asarray(arrays[key], dtype=float) for key in STORED}
        # ID/VDS is nearly flat in VDS in the linear region, where the grid is
        # coarse, so ID is interpolated as log(ID/VDS) and not as log(ID)
        self.data["log_id_vds"] = (np.log(np.maximum(self.data["id_w"], ID_FLOOR))
                                   - np.log(self.vds)[None, None, None, :, None])
        self._interpolators = {}

    def __repr__(self):
        return f"Table({self.device}, {self.process}, {self.temp} C)"

    def _slice(self, quantity, length):
        matches = np.flatnonzero(np.isclose(self.lengths, length, atol=1e-6))
        if matches.size != 1:
            raise GmidError(f"{self}: L = {length} um is not tabulated, use one of "
                            f"{tuple(float(value) for value in self.lengths)}")
        key = (quantity, int(matches[0]))
        if key not in self._interpolators:
            values = self.data[quantity][:, key[1]]
            self._interpolators[key] = RegularGridInterpolator(
                (-1 / self.widths, self.vsb, self.vds, self.vgs), values, bounds_error=False,
                fill_value=None)
        return self._interpolators[key]

    def _check(self, name, value, axis):
        value = np.asarray(value, dtype=float)
        low, high = axis[0] - 1e-9, axis[-1] + 1e-9
        if np.any(value < low) or np.any(value > high):
            raise GmidError(f"{self}: {name} = {value} is outside the table, "
                            f"{axis[0]:g} to {axis[-1]:g}")
        return value

    def lookup(self, quantity, length, width, vgs, vds, vsb=0.0):
        """Interpolated quantity; width is the finger width in um, voltages are magnitudes."""
        if quantity == "gm_w":
            return (self.lookup("gm_id", length, width, vgs, vds, vsb)
                    * self.lookup("id_w", length, width, vgs, vds, vsb))
        if quantity not in STORED:
            raise GmidError(f"unknown quantity {quantity!r}, expected one of {STORED + ('gm_w',)}")
        width = self._check("finger width", width, self.widths)
        vgs = self._check("VGS", vgs, self.vgs)
        vds = self._check("VDS", vds, self.vds)
        vsb = self._check("VSB", vsb, self.vsb)
        axes = np.broadcast_arrays(-1 / width, vsb, vds, vgs)
        points = np.stack([axis.reshape(-1) for axis in axes], axis=-1)
        if quantity == "id_w":
            result = np.exp(self._slice("log_id_vds", length)(points)) * points[:, 2]
        else:
            result = self._slice(quantity, length)(points)
        result = result.reshape(axes[0].shape)
        return float(result) if result.ndim == 0 else result

    def vgs_for(self, quantity, target, length, width, vds, vsb=0.0, resolution=0.001):
        """VGS at which a quantity that is monotonic in VGS reaches the target.

        ID/W rises with VGS and gm/ID falls with it above the weak-inversion
        plateau, so the search is made on the side of the plateau that sizing
        uses.
        """
        grid = np.arange(self.vgs[0], self.vgs[-1] + resolution / 2, resolution)
        values = np.asarray(self.lookup(quantity, length, width, grid, vds, vsb))
        if quantity == "gm_id":
            # strong-inversion side of the plateau
            top = int(np.argmax(values))
            grid, values = grid[top:], values[top:]
            if not values[-1] <= target <= values[0]:
                raise GmidError(f"{self}: gm/ID = {target} is outside {values[-1]:.2f} to "
                                f"{values[0]:.2f} at L = {length}, W = {width}, VDS = {vds}")
            return float(np.interp(target, values[::-1], grid[::-1]))
        if quantity == "id_w":
            if not values[0] <= target <= values[-1]:
                raise GmidError(f"{self}: ID/W = {target:.3e} A/um is outside the table at "
                                f"L = {length}, W = {width}, VDS = {vds}")
            # leakage can bend the bottom of the curve, so it is made monotonic
            rising = np.log(np.maximum.accumulate(np.maximum(values, ID_FLOOR)))
            return float(np.interp(np.log(target), rising, grid))
        raise GmidError(f"no inverse lookup for {quantity!r}")


def load(device, process, temp, root=TABLES):
    table = Table(Path(root) / f"{table_name(device, process, temp)}.npz")
    if (table.device, table.process, table.temp) != (device, process, temp):
        raise GmidError(f"{table.path}: holds {table.device} at {table.process}, {table.temp} C, "
                        f"not {device} at {process}, {temp} C")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daysizer.gmid")
    parser.add_argument("name", help="DEVICE_PROCESS_TEMP, for example nfet_01v8_ss_m40")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        build(args.name, args.out)
    except (GmidError, spice.SpiceError) as err:
        print(f"gmid: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# spice.py    batch ngspice runs of a deck at one corner
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# the split model files of the kit load in a fraction of the time of its .lib
MODEL_PARAMS = (".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1")
MODEL_FILES = ("continuous/parameters_fet_{process}.spice", "continuous/parameters_res_{rc}.spice",
               "continuous/parameters_cap_{rc}.spice", "continuous/models_global.spice",
               "continuous/models_fet.spice", "continuous/models_resistors.spice",
               "continuous/models_capacitors.spice", "corners/{process}.spice")

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "temp": 27,  "rc": "nom"},
    "ss": {"process": "ss", "vdd": 1.62, "temp": 85,  "rc": "high"},
    "ff": {"process": "ff", "vdd": 1.98, "temp": -40, "rc": "low"},
}
PASSIVES = ("low", "nom", "high")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SpiceError(Exception):
    pass


def compose(deck, corner, includes=(), temp=None, seed=None, vdd=None, rc=None):
    """Put models, temperature, supply and cell netlists under a deck's title."""
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}, expected one of {sorted(CORNERS)}")
    point = dict(CORNERS[corner])
    if rc is not None:
        if rc not in PASSIVES:
            raise SpiceError(f"unknown rc {rc!r}, expected one of {list(PASSIVES)}")
        point["rc"] = rc
    models = [COMBINED / name.format(**point) for name in MODEL_FILES]
    for path in models:
        if not path.is_file():
            raise SpiceError(f"model file {path} not found")
    title, _, body = deck.partition("\n")
    params = list(MODEL_PARAMS)
    if seed is not None:
        params = [line.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") for line in params]
        params.append(f".option seed={seed}")
    head = [*params, *(f".include {path}" for path in models),
            f".temp {point['temp'] if temp is None else temp}",
            f".param vdd = {point['vdd'] if vdd is None else vdd}"]
    head += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join([title, *head, body])


def figures(text):
    """Every 'name = number' line that ngspice printed; a later value wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SpiceError(f"unreadable figure line: {line.strip()!r}") from None
    return found


def run(deck, corner, workdir, includes=(), expect=(), timeout=600, temp=None, seed=None,
        vdd=None, rc=None):
    """Run a deck in its own folder and return the figures it printed.

    With a seed the kit's device mismatch is switched on, and the seed fixes
    the draw of every instance, so that one run is one sample. temp, vdd and
    rc (the resistor and capacitor models) move a run off its corner to a
    crossing.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice not found on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise SpiceError(f"seed must be a whole number of at least 1, found {seed!r}")
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / "deck.sp").write_text(compose(deck, corner, includes, temp, seed, vdd, rc))
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish within {timeout} s in {workdir}") from None
    log = done.stdout + done.stderr
    (workdir / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if done.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed in {workdir}: {shown}")
    found = figures(done.stdout)
    missing = [name for name in expect if name not in found]
    if missing:
        raise SpiceError(f"figures {missing} not printed, see {workdir / 'ngspice.log'}")
    return found

# ============================================================================
# test_setup.py    CI tool check and the Python environment target
# ============================================================================

import importlib.metadata
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT

TOOLS = ["python3", "make", "ngspice", "magic", "netgen", "klayout", "signoff"]
BASH = shutil.which("bash")
MAKE = shutil.which("make")


def stand_ins(tmp_path, names):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in names:
        path = folder / name
        path.write_text("#!/bin/sh\nexit 0\n")
        path.chmod(0o755)
    return folder


def run_tools(folder):
    return subprocess.run([BASH, str(ROOT / ".ci" / "tools")], env={"PATH": str(folder)},
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Tool check
# ----------------------------------------------------------------------------

def test_tools_all_present(tmp_path):
    done = run_tools(stand_ins(tmp_path, TOOLS))
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""


@pytest.mark.parametrize("missing", TOOLS)
def test_tools_one_missing(tmp_path, missing):
    done = run_tools(stand_ins(tmp_path, [tool for tool in TOOLS if tool != missing]))
    assert done.returncode == 1
    assert done.stderr == f"ci: {missing} not found on PATH\n"


def test_tools_two_missing(tmp_path):
    done = run_tools(stand_ins(tmp_path, [tool for tool in TOOLS if tool not in ("ngspice", "signoff")]))
    assert done.returncode == 1
    assert done.stderr.splitlines() == ["ci: ngspice not found on PATH", "ci: signoff not found on PATH"]


# ----------------------------------------------------------------------------
# Environment target
# ----------------------------------------------------------------------------

def make_venv(tmp_path, boot):
    venv = tmp_path / "venv"
    done = subprocess.run([MAKE, "-C", str(ROOT), f"VENV={venv}", f"BOOT_PYTHON={boot}", "venv"],
                          capture_output=True, text=True)
    return done, venv


def test_venv_missing_interpreter(tmp_path):
    done, venv = make_venv(tmp_path, tmp_path / "nopython")
    assert done.returncode != 0
    assert "must be Python 3.11 or later" in done.stderr
    assert not venv.exists()


def test_venv_interpreter_that_fails_the_check(tmp_path):
    boot = tmp_path / "python3"
    boot.write_text("#!/bin/sh\nexit 1\n")
    boot.chmod(0o755)
    done, venv = make_venv(tmp_path, boot)
    assert done.returncode != 0
    assert "must be Python 3.11 or later" in done.stderr
    assert not (venv / ".installed").exists()


# ----------------------------------------------------------------------------
# Pinned packages
# ----------------------------------------------------------------------------

REQUIREMENTS = ROOT / "requirements.txt"
PIN = re.compile(r"^([A-Za-z0-9][A-Za-z0-9._-]*)==([0-9][A-Za-z0-9.+!-]*)$")
# ensurepip puts these into every environment, at the version of the Python
BUNDLED = {"pip", "setuptools"}


def canonical(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def read_pins(path):
    pins = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = PIN.match(text)
        if match is None:
            raise ValueError(f"{path.name}:{number}: not an exact pin: {line!r}")
        name = canonical(match[1])
        if name in pins:
            raise ValueError(f"{path.name}:{number}: {match[1]} is pinned twice")
        pins[name] = match[2]
    if not pins:
        raise ValueError(f"{path.name}: no pins")
    return pins


def test_every_named_package_is_pinned():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]
    names = {canonical(name) for name in project["dependencies"]}
    assert names <= set(read_pins(REQUIREMENTS))


def test_installed_packages_are_the_pinned_ones():
    installed = {canonical(found.metadata["Name"]): found.version
                 for found in importlib.metadata.distributions()}
    for name in BUNDLED:
        installed.pop(name, None)
    assert sys.prefix != sys.base_prefix, "the tests must run in build/venv"
    assert installed == read_pins(REQUIREMENTS)


@pytest.mark.parametrize("line", ["numpy>=2.4", "numpy", "numpy == 2.4.6 extra", "==2.4.6",
                                  "numpy==2.4.*"])
def test_loose_pin_fails(tmp_path, line):
    path = tmp_path / "requirements.txt"
    path.write_text(f"# pins\nscipy==1.17.1\n{line}\n")
    with pytest.raises(ValueError, match="requirements.txt:3: not an exact pin"):
        read_pins(path)


@pytest.mark.parametrize("second", ["numpy==2.5.5", "NumPy==2.4.6"])
def test_package_pinned_twice_fails(tmp_path, second):
    path = tmp_path / "requirements.txt"
    path.write_text(f"numpy==2.4.6\nscipy==1.17.1\n{second}\n")
    with pytest.raises(ValueError, match="requirements.txt:3: .* is pinned twice"):
        read_pins(path)


def test_empty_pins_fail(tmp_path):
    path = tmp_path / "requirements.txt"
    path.write_text("# no packages\n\n")
    with pytest.raises(ValueError, match="no pins"):
        read_pins(path)

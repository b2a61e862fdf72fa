# ============================================================================
# test_setup.py    CI tool check and the Python environment target
# ============================================================================

import shutil
import subprocess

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

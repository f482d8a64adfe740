import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "touchstone_absolute_path.patch"

# KIT SETUP, as signoff gives it at the typical corner
HEADER = """* typical
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4 method=gear noopiter
.temp 27
.param vdd=1.8
"""

START_UP = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""


def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the folder that holds ihp-sg13g2"
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def checkout_under_capitals(tmp_path):
    copy = tmp_path / "Home" / "User" / "Jaslna"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    return copy


def run_rf_bench(copy):
    """Run the rf bench in the full band on the schematic, in a run folder inside copy."""
    setup = copy / "build" / "setup"
    setup.mkdir(parents=True)
    (setup / "header.spice").write_text(HEADER.format(models=kit() / "models"))
    (setup / ".spiceinit").write_text(START_UP.format(osdi=kit() / "osdi"))

    # An empty cell list leaves every leaf to the schematic, which runs in seconds.
    (setup / "cells.spice").write_text("* no drawn cells\n")

    run = copy / "build" / "rf"
    run.mkdir()
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(
        SIGNOFF_DIR=str(run),
        SIGNOFF_HEADER=str(setup / "header.spice"),
        SIGNOFF_NETLIST=str(setup / "cells.spice"),
        SIGNOFF_CORNER="typical",
        SIGNOFF_VDD="1.8",
        SIGNOFF_TEMP="27",
        SPICE_USERINIT_DIR=str(setup),
        PYTHON=sys.executable,
    )
    result = subprocess.run(["tclsh", "bench/rf.tcl"], cwd=copy, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    return result, run


def test_rf_bench_runs_under_capitals(tmp_path):
    copy = checkout_under_capitals(tmp_path)
    result, run = run_rf_bench(copy)

    assert result.returncode == 0, result.stdout + result.stderr
    assert (run / "jaslna.s2p").is_file()
    assert "s21_min_db = " in result.stdout
    assert "resistor_noise_ratio = " in result.stdout


def test_absolute_touchstone_path_fails_under_capitals(tmp_path):
    copy = checkout_under_capitals(tmp_path)
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)],
                   cwd=copy, check=True, capture_output=True)
    result, run = run_rf_bench(copy)

    assert result.returncode != 0
    assert "jaslna.s2p: no such file or directory" in result.stderr.lower()
    assert not (run / "jaslna.s2p").exists()

import importlib.util
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plot_datasheet.py"
PLOTS = ["datasheet_s21_s11.png", "datasheet_nf.png", "datasheet_stability.png", "datasheet_trim.png",
         "datasheet_wake.png"]

with open(ROOT / "signoff" / "corners.limits.toml", "rb") as handle:
    CORNERS = [corner["name"] for corner in tomllib.load(handle)["corner"]]

spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)


# FAKE RUN FOLDER

@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    for corner in CORNERS:
        rf = folder / "spec" / "rf" / corner
        trim = folder / "spec" / "trim" / corner
        rf.mkdir(parents=True)
        trim.mkdir(parents=True)
        shutil.copy(CASES / "gain.s2p", rf / "jaslna.s2p")
        shutil.copy(CASES / "noise.txt", rf / "inoise.txt")
        shutil.copy(CASES / "trim_record.txt", rf / "trim_record.txt")
        shutil.copy(CASES / "trim_sweep.log", trim / "trim_sweep.log")
        shutil.copy(CASES / "trim_record.txt", trim / "trim_record.txt")
    wake = folder / "spec" / "wake" / "typical"
    wake.mkdir(parents=True)
    shutil.copy(CASES / "wake_nominal.txt", wake / "wake_nominal.txt")
    (tmp_path / "out").mkdir()
    return folder


def plot(run):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(run), str(run.parent / "out")],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


# COMPLETE RUN

def test_complete_run_draws_every_plot(run):
    result = plot(run)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in (run.parent / "out").iterdir()) == sorted(PLOTS)


# MISSING AND GARBLED INPUTS

def test_missing_touchstone_fails_and_names_it(run):
    missing = run / "spec" / "rf" / "slow_hot" / "jaslna.s2p"
    missing.unlink()
    result = plot(run)
    assert result.returncode != 0
    assert str(missing) in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not list((run.parent / "out").iterdir())


def test_garbled_trim_sweep_fails_and_names_it(run):
    garbled = run / "spec" / "trim" / "fast_hot" / "trim_sweep.log"
    shutil.copy(CASES / "garbled_trim_sweep.log", garbled)
    result = plot(run)
    assert result.returncode != 0
    assert str(garbled) in result.stderr
    assert "s21_db_7" in result.stderr
    assert not list((run.parent / "out").iterdir())


@pytest.mark.parametrize(
    "name", ["rf/typical/inoise.txt", "rf/slow_hot/trim_record.txt", "trim/slow_cold/trim_sweep.log",
             "trim/typical/trim_record.txt", "wake/typical/wake_nominal.txt"],
)
def test_every_missing_input_fails(run, capsys, name):
    (run / "spec" / name).unlink()
    assert plot_datasheet.main([str(run), str(run.parent / "out")]) != 0
    assert name in capsys.readouterr().err


@pytest.mark.parametrize(
    "name, text",
    [
        ("trim/typical/trim_sweep.log", "s21_db_0 = 8.41\n"),
        ("trim/typical/trim_sweep.log", (CASES / "trim_sweep.log").read_text().replace("s21_db_3", "s21_db_2")),
        ("trim/typical/trim_record.txt", "typical five 12.990 12.990 trimmed\n"),
        ("trim/typical/trim_record.txt", "typical 5 12.990 12.990 trimmed\ntypical 6 13.1 12.990 trimmed\n"),
        ("wake/typical/wake_nominal.txt", " 0.0 1.0 0.0 2.0\n 1e-6 1.0 1e-6 2.0\n"),
        ("wake/typical/wake_nominal.txt", ""),
        ("rf/fast_hot/inoise.txt", "3.1e9 1e-9\n3.2e9 nan\n"),
    ],
)
def test_garbled_input_fails(run, capsys, name, text):
    (run / "spec" / name).write_text(text)
    assert plot_datasheet.main([str(run), str(run.parent / "out")]) != 0
    assert name in capsys.readouterr().err

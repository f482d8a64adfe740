import importlib.util
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "plot_datasheet.py"
PLOTS = ["datasheet_s21_s11.png", "datasheet_nf.png", "datasheet_stability.png", "datasheet_trim.png",
         "datasheet_wake.png"]
LOW = "_lowband_1"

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
        rf_low = folder / "spec" / "rf" / (corner + LOW)
        trim_low = folder / "spec" / "trim" / (corner + LOW)
        for path in (rf, trim, rf_low, trim_low):
            path.mkdir(parents=True)

        shutil.copy(CASES / "gain.s2p", rf / "jaslna.s2p")
        shutil.copy(CASES / "noise.txt", rf / "inoise.txt")
        shutil.copy(CASES / "trim_record.txt", rf / "trim_record.txt")
        shutil.copy(CASES / "trim_sweep.log", trim / "trim_sweep.log")
        shutil.copy(CASES / "trim_record.txt", trim / "trim_record.txt")

        shutil.copy(CASES / "gain.s2p", rf_low / "jaslna.s2p")
        shutil.copy(CASES / "noise_lowband.txt", rf_low / "inoise.txt")
        shutil.copy(CASES / "trim_record_rf_lowband.txt", rf_low / "trim_record.txt")
        shutil.copy(CASES / "trim_sweep_lowband.log", trim_low / "trim_sweep.log")
        shutil.copy(CASES / "trim_record_lowband.txt", trim_low / "trim_record.txt")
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
    out = run.parent / "out"
    assert sorted(path.name for path in out.iterdir()) == sorted(PLOTS)
    for name in PLOTS:
        assert plt.imread(out / name).shape[1] == 640


def test_mismatch_sample_folders_are_ignored(run):
    for bench in ("rf", "trim"):
        sample = run / "spec" / bench / f"typical{LOW}_sample_3"
        sample.mkdir()
        for name in ("jaslna.s2p", "inoise.txt", "trim_record.txt", "trim_sweep.log"):
            (sample / name).write_text("garbled\n")
    result = plot(run)
    assert result.returncode == 0, result.stderr


def test_old_plots_are_replaced(run):
    out = run.parent / "out"
    for name in PLOTS:
        (out / name).write_text("old")
    assert plot(run).returncode == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(PLOTS)
    assert all((out / name).read_bytes().startswith(b"\x89PNG") for name in PLOTS)


# KNOWN ANSWERS

def test_full_band_sweep():
    sweep = plot_datasheet.read_sweep(CASES / "trim_sweep.log", ("full",))
    assert list(sweep) == ["full"]
    assert len(sweep["full"]) == 16
    assert sweep["full"][0] == pytest.approx(7.9996179862)
    assert sweep["full"][5] == pytest.approx(12.786348769)
    assert sweep["full"][15] == pytest.approx(15.586088)


def test_low_band_sweep_holds_both_settings():
    sweep = plot_datasheet.read_sweep(CASES / "trim_sweep_lowband.log", ("full", "low"))
    assert sweep["full"][5] == pytest.approx(12.786348769)
    assert sweep["low"][0] == pytest.approx(12.040786497)
    assert sweep["low"][5] == pytest.approx(16.553540675)
    assert sweep["low"][15] == pytest.approx(18.80752666)


def test_full_band_record():
    assert plot_datasheet.read_record(CASES / "trim_record.txt", ("full",)) == {"full": (5, 12.786, "trimmed")}


def test_record_of_both_settings():
    picks = plot_datasheet.read_record(CASES / "trim_record_lowband.txt", ("full", "low"))
    assert picks == {"full": (5, 12.786, "trimmed"), "low": (5, 16.554, "trimmed")}


def test_record_status_covers_both_settings(tmp_path):
    path = tmp_path / "trim_record.txt"
    path.write_text("slow_hot 8 12.819 11.654 12 16.562 14.861 rejected\n")
    picks = plot_datasheet.read_record(path, ("full", "low"))
    assert picks == {"full": (8, 12.819, "rejected"), "low": (12, 16.562, "rejected")}


def test_targets(tmp_path):
    path = tmp_path / "trim.tcl"
    path.write_text("namespace eval ::jaslna::trim {\n"
                    "    variable target_db 12.79      ;# S21 at 6.85 GHz\n"
                    "    variable low_target_db 16.55  ;# S21 at 4 GHz\n"
                    "}\n")
    assert plot_datasheet.read_targets(path) == {"full": 12.79, "low": 16.55}


def test_low_band_noise_figure_is_cut_to_its_band():
    freq_ghz, nf_db = plot_datasheet.read_noise_figure(CASES / "noise_lowband.txt", 27.0, (3.1, 4.8))
    assert freq_ghz == pytest.approx([3.1, 4.0, 4.8])
    assert nf_db == pytest.approx(10 * np.log10([2.0, 1.5, 2.5]), abs=1e-6)


def test_curves_carry_the_code_of_their_own_rf_run(run):
    (run / "spec" / "rf" / f"slow_hot{LOW}" / "trim_record.txt").write_text("slow_hot 12 16.562 14.861 trimmed\n")
    temps = plot_datasheet.load(plot_datasheet.CORNERS_FILE, plot_datasheet.read_corners)
    data = plot_datasheet.read_run(run, temps)
    labels = plot_datasheet.curve_labels(data["rf_picks"])
    assert labels["full"]["slow_hot"] == "slow_hot, code 5"
    assert labels["low"]["slow_hot"] == "slow_hot, code 12"
    assert data["picks"]["typical"] == {"full": (5, 12.786, "trimmed"), "low": (5, 16.554, "trimmed")}
    assert data["sweeps"]["typical"]["low"][5] == pytest.approx(16.553540675)
    assert data["noise"]["low"]["typical"][0] == pytest.approx([3.1, 4.0, 4.8])


# MISSING AND GARBLED INPUTS

def test_missing_touchstone_fails_and_names_it(run):
    missing = run / "spec" / "rf" / "slow_hot" / "jaslna.s2p"
    missing.unlink()
    result = plot(run)
    assert result.returncode == 1
    assert str(missing) in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not list((run.parent / "out").iterdir())


def test_missing_low_band_touchstone_fails_and_names_it(run):
    missing = run / "spec" / "rf" / f"fast_hot{LOW}" / "jaslna.s2p"
    missing.unlink()
    result = plot(run)
    assert result.returncode == 1
    assert str(missing) in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not list((run.parent / "out").iterdir())


def test_garbled_trim_sweep_fails_and_names_it(run):
    garbled = run / "spec" / "trim" / "fast_hot" / "trim_sweep.log"
    shutil.copy(CASES / "garbled_trim_sweep.log", garbled)
    result = plot(run)
    assert result.returncode == 1
    assert str(garbled) in result.stderr
    assert "s21_full_7" in result.stderr
    assert not list((run.parent / "out").iterdir())


def test_bad_input_leaves_old_plots_whole(run):
    out = run.parent / "out"
    for name in PLOTS:
        (out / name).write_text("old")
    (run / "spec" / "trim" / f"slow_cold{LOW}" / "trim_record.txt").write_text("slow_cold 5 12.786 12.786 trimmed\n")
    assert plot(run).returncode == 1
    assert sorted(path.name for path in out.iterdir()) == sorted(PLOTS)
    assert all((out / name).read_text() == "old" for name in PLOTS)


def test_missing_target_fails(run, capsys, monkeypatch, tmp_path):
    script = tmp_path / "trim.tcl"
    script.write_text("    variable target_db 12.79      ;# S21 at 6.85 GHz\n")
    monkeypatch.setattr(plot_datasheet, "TRIM_SCRIPT", script)
    assert plot_datasheet.main([str(run), str(run.parent / "out")]) == 1
    err = capsys.readouterr().err
    assert str(script) in err and "low_target_db" in err


@pytest.mark.parametrize(
    "name",
    [
        "rf/typical/inoise.txt",
        "rf/slow_hot/trim_record.txt",
        "trim/slow_cold/trim_sweep.log",
        "trim/typical/trim_record.txt",
        "wake/typical/wake_nominal.txt",
        f"rf/slow_cold{LOW}/inoise.txt",
        f"rf/fast_hot{LOW}/trim_record.txt",
        f"trim/slow_hot{LOW}/trim_sweep.log",
        f"trim/typical{LOW}/trim_record.txt",
    ],
)
def test_every_missing_input_fails(run, capsys, name):
    (run / "spec" / name).unlink()
    assert plot_datasheet.main([str(run), str(run.parent / "out")]) == 1
    assert name in capsys.readouterr().err
    assert not list((run.parent / "out").iterdir())


def test_missing_low_band_folder_fails(run, capsys):
    shutil.rmtree(run / "spec" / "trim" / f"fast_hot{LOW}")
    assert plot_datasheet.main([str(run), str(run.parent / "out")]) == 1
    assert f"trim/fast_hot{LOW}/" in capsys.readouterr().err


FULL_SWEEP = (CASES / "trim_sweep.log").read_text()
LOW_SWEEP = (CASES / "trim_sweep_lowband.log").read_text()


def without(text, prefix):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(prefix))


@pytest.mark.parametrize(
    "name, text, words",
    [
        ("trim/typical/trim_sweep.log", "s21_full_0 = 8.41\n", "codes [1,"),
        ("trim/typical/trim_sweep.log", FULL_SWEEP.replace("s21_full_3", "s21_full_2"), "s21_full_2"),
        ("trim/typical/trim_sweep.log", "s21_db_0 = 8.41\n", "s21_db_0"),
        ("trim/typical/trim_sweep.log", FULL_SWEEP.replace("s21_full_15", "s21_full_16"), "s21_full_16"),
        ("trim/typical/trim_sweep.log", LOW_SWEEP, "s21_low_0"),
        ("trim/typical/trim_record.txt", "typical five 12.990 12.990 trimmed\n", "five"),
        ("trim/typical/trim_record.txt", "typical 5 12.990 12.990 trimmed\ntypical 6 13.1 12.990 trimmed\n",
         "2 records"),
        ("wake/typical/wake_nominal.txt", " 0.0 1.0 0.0 2.0\n 1e-6 1.0 1e-6 2.0\n", "columns"),
        ("wake/typical/wake_nominal.txt", "", "empty"),
        ("rf/fast_hot/inoise.txt", "3.1e9 1e-9\n3.2e9 nan\n", "non-finite"),
        (f"trim/typical{LOW}/trim_sweep.log", without(LOW_SWEEP, "s21_low_9 "), "s21_low reading for codes [9]"),
        (f"trim/typical{LOW}/trim_sweep.log", without(LOW_SWEEP, "s21_full_3 "), "s21_full reading for codes [3]"),
        (f"trim/typical{LOW}/trim_sweep.log", without(LOW_SWEEP, "s21_low_"), "s21_low reading for codes [0,"),
        (f"trim/typical{LOW}/trim_sweep.log", FULL_SWEEP, "s21_low reading"),
        (f"trim/typical{LOW}/trim_sweep.log", LOW_SWEEP.replace("s21_low_4 = 1.6058344922e+01", "s21_low_4 = nan"),
         "s21_low_4"),
        (f"trim/slow_hot{LOW}/trim_record.txt", "slow_hot 5 12.786 12.786 five 16.554 16.554 trimmed\n", "five"),
        (f"trim/slow_hot{LOW}/trim_record.txt", "slow_hot 5 12.786 12.786 5 16.554 trimmed\n", "7 fields"),
        (f"trim/slow_hot{LOW}/trim_record.txt", "slow_hot 5 12.786 12.786 16 16.554 16.554 trimmed\n", "garbled"),
        (f"trim/slow_hot{LOW}/trim_record.txt", "slow_hot 5 12.786 12.786 5 16.554 16.5x4 trimmed\n", "garbled"),
        (f"trim/slow_hot{LOW}/trim_record.txt", "", "0 records"),
        (f"rf/fast_hot{LOW}/trim_record.txt", "fast_hot 5 12.786 12.786 5 16.554 16.554 trimmed\n", "8 fields"),
        (f"rf/fast_hot{LOW}/trim_record.txt", "fast_hot 5 16.554\n", "3 fields"),
        (f"rf/fast_hot{LOW}/inoise.txt", "3.1e9 1.2e-9\n10.6e9 1.3e-9\n", "fewer than 2 points"),
        (f"rf/fast_hot{LOW}/inoise.txt", "4.0e9 1.2e-9\n4.8e9 1.3e-9\n", "not covered"),
        (f"rf/fast_hot{LOW}/jaslna.s2p", (CASES / "garbled.s2p").read_text(), "Touchstone"),
    ],
)
def test_garbled_input_fails(run, capsys, name, text, words):
    (run / "spec" / name).write_text(text)
    assert plot_datasheet.main([str(run), str(run.parent / "out")]) == 1
    err = capsys.readouterr().err
    assert name in err
    assert words in err
    assert not list((run.parent / "out").iterdir())

#!/usr/bin/env python3
import argparse
import io
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import rf  # noqa: E402

CORNERS_FILE = ROOT / "signoff" / "corners.limits.toml"
TRIM_SCRIPT = ROOT / "trim" / "jaslna_trim.tcl"

# GAIN SETTINGS
# signoff names a run with lowband high CORNER_lowband_1, beside the full band's CORNER.
Setting = namedtuple("Setting", "title suffix band_ghz trim_ghz target")
SETTINGS = {
    "full": Setting("Full band", "", (3.1, 10.6), 6.85, "target_db"),
    "low": Setting("Low band", "_lowband_1", (3.1, 4.8), 4.0, "low_target_db"),
}

CODE_COUNT = 16
SOURCE_OHM = 50.0
WAKE_NS = (0.0, 700.0)
PD_FALL_NS = 100.0

DPI = 100
SIZE_IN = (6.4, 4.0)  # 640 x 400 px at DPI
TALL_IN = (6.4, 6.0)  # 640 x 600 px, one row of panels for each setting
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(Exception):
    pass


# INPUTS

def load(path, reader):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    try:
        return reader(path)
    except (OSError, ValueError) as error:
        text = " ".join(str(error).split())
        raise InputError(text if text.startswith(str(path)) else f"{path}: {text}") from error


def read_corners(path):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise ValueError("no [[corner]] tables")
    temps = {}
    for corner in corners:
        if not isinstance(corner.get("name"), str) or not isinstance(corner.get("temp"), (int, float)):
            raise ValueError(f"corner {corner!r} lacks a name or a temperature")
        temps[corner["name"]] = float(corner["temp"])
    return temps


def read_targets(path):
    text = path.read_text()
    targets = {}
    for name, setting in SETTINGS.items():
        found = re.search(rf"^\s*variable\s+{setting.target}\s+({NUMBER})\s", text, re.MULTILINE)
        if not found:
            raise ValueError(f"no 'variable {setting.target}' line")
        targets[name] = float(found.group(1))
    return targets


def read_sweep(path, settings):
    gains = {setting: {} for setting in settings}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line.startswith("s21_"):
            continue
        found = re.fullmatch(rf"s21_([a-z]+)_(\d+)\s*=\s*({NUMBER})", line)
        if not found or found.group(1) not in gains:
            raise ValueError(f"line {number}: garbled or unexpected {line!r}")
        setting, code = found.group(1), int(found.group(2))
        if code >= CODE_COUNT or code in gains[setting]:
            raise ValueError(f"line {number}: no such code or repeated {line!r}")
        gains[setting][code] = float(found.group(3))

    for setting, readings in gains.items():
        missing = sorted(set(range(CODE_COUNT)) - set(readings))
        if missing:
            raise ValueError(f"no s21_{setting} reading for codes {missing}")
    return {setting: np.array([readings[code] for code in range(CODE_COUNT)]) for setting, readings in gains.items()}


def read_record(path, settings):
    records = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(records) != 1:
        raise ValueError(f"{len(records)} records, expected exactly one")
    fields = records[0]

    # part, then code, s21 and nominal s21 for each setting, then the status
    if len(fields) != 2 + 3 * len(settings):
        raise ValueError(f"{len(fields)} fields in {' '.join(fields)!r}, expected {2 + 3 * len(settings)}")
    picks = {}
    for index, setting in enumerate(settings):
        code, s21_db, nominal_db = fields[1 + 3 * index:4 + 3 * index]
        if (not re.fullmatch(r"\d+", code) or int(code) >= CODE_COUNT or not re.fullmatch(NUMBER, s21_db)
                or not re.fullmatch(NUMBER, nominal_db)):
            raise ValueError(f"garbled record {' '.join(fields)!r}")
        picks[setting] = (int(code), float(s21_db), fields[-1])
    return picks


def read_wake(path):
    if not path.read_text().strip():
        raise ValueError("empty file")
    data = np.loadtxt(path, ndmin=2)

    # wrdata writes a time column ahead of every vector: time ivcc time iq1 time vcc_rf.
    if data.shape[1] != 6 or len(data) < 2:
        raise ValueError(f"{data.shape[1]} columns in {len(data)} rows, expected 6 columns")
    if not np.all(np.isfinite(data)):
        raise ValueError("non-finite value")
    time = data[:, 0]
    if not (np.array_equal(time, data[:, 2]) and np.array_equal(time, data[:, 4])):
        raise ValueError("the three time columns differ")
    if np.any(np.diff(time) <= 0) or time[0] > WAKE_NS[0] * 1e-9 or time[-1] < WAKE_NS[1] * 1e-9:
        raise ValueError(f"time does not rise through {WAKE_NS[0]:g} to {WAKE_NS[1]:g} ns")
    return time * 1e9, data[:, 1] * 1e3, data[:, 3] * 1e3


def read_sparameters(path):
    network = rf.read_network(path)
    return {
        "freq_ghz": network.f / 1e9,
        "s21_db": 20 * np.log10(np.abs(network.s[:, 1, 0])),
        "s11_db": 20 * np.log10(np.abs(network.s[:, 0, 0])),
        "k": rf.rollett_k(network),
        "delta": rf.delta_mag(network),
    }


def read_noise_figure(path, temp_c, band_ghz):
    freq, inoise = rf.read_noise(path)
    inside = rf.band_points(freq, band_ghz[0] * 1e9, band_ghz[1] * 1e9)
    return freq[inside] / 1e9, rf.noise_figure_db(freq[inside], inoise[inside], SOURCE_OHM, temp_c)


def read_run(run, temps):
    def folder(bench, corner, setting):
        return run / "spec" / bench / (corner + SETTINGS[setting].suffix)

    data = {key: {} for key in ("sparameters", "noise", "rf_picks", "sweeps", "picks")}
    for setting, info in SETTINGS.items():
        data["sparameters"][setting] = {
            corner: load(folder("rf", corner, setting) / "jaslna.s2p", read_sparameters) for corner in temps
        }
        data["noise"][setting] = {
            corner: load(folder("rf", corner, setting) / "inoise.txt",
                         lambda path, temp=temp, band=info.band_ghz: read_noise_figure(path, temp, band))
            for corner, temp in temps.items()
        }
        data["rf_picks"][setting] = {
            corner: load(folder("rf", corner, setting) / "trim_record.txt",
                         lambda path, setting=setting: read_record(path, (setting,))[setting])
            for corner in temps
        }

    # The low-band trim run trims both settings, so its sweep and record carry the full band too.
    # Both halves are checked, and the full band is drawn from its own run.
    both = tuple(SETTINGS)
    for corner in temps:
        full_folder = folder("trim", corner, "full")
        low_folder = folder("trim", corner, "low")
        data["sweeps"][corner] = {
            "full": load(full_folder / "trim_sweep.log", lambda path: read_sweep(path, ("full",)))["full"],
            "low": load(low_folder / "trim_sweep.log", lambda path: read_sweep(path, both))["low"],
        }
        data["picks"][corner] = {
            "full": load(full_folder / "trim_record.txt", lambda path: read_record(path, ("full",)))["full"],
            "low": load(low_folder / "trim_record.txt", lambda path: read_record(path, both))["low"],
        }

    data["targets"] = load(TRIM_SCRIPT, read_targets)
    data["wake"] = load(run / "spec" / "wake" / "typical" / "wake_nominal.txt", read_wake)
    return data


def curve_labels(rf_picks):
    return {
        setting: {corner: f"{corner}, code {code}" for corner, (code, _, _) in picks.items()}
        for setting, picks in rf_picks.items()
    }


# FIGURES

def figure(rows=1, columns=1, size=SIZE_IN, sharex=True):
    fig, axes = plt.subplots(rows, columns, figsize=size, dpi=DPI, sharex=sharex, squeeze=False,
                             layout="constrained")
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
        axis.margins(x=0)
    return fig, axes


def band_title(setting):
    info = SETTINGS[setting]
    return f"{info.title}, {info.band_ghz[0]:g} to {info.band_ghz[1]:g} GHz, at the pad"


def render(fig):
    image = io.BytesIO()
    fig.savefig(image, format="png", dpi=DPI)
    plt.close(fig)
    return image.getvalue()


def plot_s21_s11(sparameters, labels):
    fig, axes = figure(rows=len(SETTINGS), size=TALL_IN)
    for axis, (setting, corners) in zip(axes[:, 0], sparameters.items()):
        axis.axvspan(*SETTINGS[setting].band_ghz, color="0.92", zorder=0)
        for index, (corner, curves) in enumerate(corners.items()):
            axis.plot(curves["freq_ghz"], curves["s21_db"], color=f"C{index}", label=labels[setting][corner])
            axis.plot(curves["freq_ghz"], curves["s11_db"], color=f"C{index}", linestyle="--")
        axis.plot([], [], color="black", label="S21")
        axis.plot([], [], color="black", linestyle="--", label="S11")
        axis.set_title(band_title(setting), fontsize="medium")
        axis.set_ylabel("S21, S11 (dB)")
        axis.legend(ncols=3, fontsize="small", loc="center right")
    axes[-1, 0].set_xlabel("Frequency (GHz)")
    return render(fig)


def plot_nf(noise, temps, labels):
    fig, axes = figure(rows=len(SETTINGS), size=TALL_IN, sharex=False)
    for axis, (setting, corners) in zip(axes[:, 0], noise.items()):
        for index, (corner, (freq_ghz, nf_db)) in enumerate(corners.items()):
            axis.plot(freq_ghz, nf_db, color=f"C{index}", label=f"{labels[setting][corner]}, {temps[corner]:g} C")
        axis.set_title(band_title(setting), fontsize="medium")
        axis.set_ylabel("NF (dB)")
        axis.legend(ncols=2, fontsize="small")
    axes[-1, 0].set_xlabel("Frequency (GHz)")
    return render(fig)


def plot_stability(sparameters, labels):
    fig, axes = figure(rows=2, columns=len(SETTINGS), size=TALL_IN)
    for (upper, lower), (setting, corners) in zip(axes.T, sparameters.items()):
        for index, (corner, curves) in enumerate(corners.items()):
            upper.plot(curves["freq_ghz"], curves["k"], color=f"C{index}", label=labels[setting][corner])
            lower.plot(curves["freq_ghz"], curves["delta"], color=f"C{index}")
        for axis in (upper, lower):
            axis.axhline(1, color="black", linewidth=0.8)
        upper.set_title(f"{SETTINGS[setting].title}, at the pad", fontsize="medium")
        upper.set_yscale("log")
        lower.set_ylim(0, 1.1)
        lower.set_xlabel("Frequency (GHz)")
        upper.legend(fontsize="small")
    axes[0, 0].set_ylabel("Rollett K")
    axes[1, 0].set_ylabel("|Delta|")
    return render(fig)


def plot_trim(sweeps, picks, targets):
    fig, axes = figure(rows=len(SETTINGS), size=TALL_IN)
    codes = np.arange(CODE_COUNT)
    for axis, setting in zip(axes[:, 0], SETTINGS):
        for index, corner in enumerate(sweeps):
            code, s21_db, status = picks[corner][setting]
            axis.plot(codes, sweeps[corner][setting], color=f"C{index}", marker=".", label=f"{corner}, code {code}")
            axis.plot(code, s21_db, color=f"C{index}", marker="o", markersize=10, fillstyle="none")
            if status != "trimmed":
                axis.annotate(status, (code, s21_db), textcoords="offset points", xytext=(6, -12),
                              color=f"C{index}")
        axis.axhline(targets[setting], color="black", linestyle="--", linewidth=0.8,
                     label=f"target {targets[setting]:g} dB")
        axis.set_title(SETTINGS[setting].title, fontsize="medium")
        axis.set_ylabel(f"S21 at {SETTINGS[setting].trim_ghz:g} GHz (dB)")
        axis.legend(ncols=2, fontsize="small", loc="lower right")
    axes[-1, 0].set_xticks(codes)
    axes[-1, 0].set_xlabel("Trim code")
    return render(fig)


def plot_wake(wake):
    time_ns, ivcc_ma, iq1_ma = wake
    shown = (time_ns >= WAKE_NS[0]) & (time_ns <= WAKE_NS[1])

    fig, axes = figure()
    axis = axes[0, 0]
    axis.plot(time_ns[shown], ivcc_ma[shown], label="vcc supply current")
    axis.plot(time_ns[shown], iq1_ma[shown], label="Q1 collector current")
    axis.axvline(PD_FALL_NS, color="black", linestyle=":", linewidth=0.8)
    axis.annotate("pd falls", (PD_FALL_NS, 0.5), xycoords=("data", "axes fraction"), xytext=(4, 0),
                  textcoords="offset points")
    axis.set_xlim(*WAKE_NS)
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("Current (mA)")
    axis.legend(fontsize="small", loc="lower right")
    return render(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from one signoff run of signoff/jaslna.toml.")
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build/signoff/jaslna", help="run folder")
    parser.add_argument("out", nargs="?", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    # Every input is read before the first PNG is written, so a bad run leaves the old set whole.
    try:
        if not arguments.out.is_dir():
            raise InputError(f"{arguments.out}: no such output folder")
        temps = load(CORNERS_FILE, read_corners)
        data = read_run(arguments.run, temps)
    except InputError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    # The rf bench trims each corner before it measures, so its curves carry their code.
    labels = curve_labels(data["rf_picks"])
    images = {
        "datasheet_s21_s11.png": plot_s21_s11(data["sparameters"], labels),
        "datasheet_nf.png": plot_nf(data["noise"], temps, labels),
        "datasheet_stability.png": plot_stability(data["sparameters"], labels),
        "datasheet_trim.png": plot_trim(data["sweeps"], data["picks"], data["targets"]),
        "datasheet_wake.png": plot_wake(data["wake"]),
    }

    # Every figure is drawn in memory first, and each file is replaced whole, so no PNG is left truncated.
    for name, image in images.items():
        temporary = arguments.out / f".{name}.part"
        temporary.write_bytes(image)
        temporary.replace(arguments.out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())

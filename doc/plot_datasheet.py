#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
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

BAND_GHZ = (3.1, 10.6)
TRIM_GHZ = 6.85
CODE_COUNT = 16
SOURCE_OHM = 50.0
WAKE_NS = (0.0, 700.0)
PD_FALL_NS = 100.0

SIZE_IN = (6.4, 4.0)  # 640 x 400 px at DPI
DPI = 100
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


def read_target(path):
    found = re.search(rf"^\s*variable\s+target_db\s+({NUMBER})\s", path.read_text(), re.MULTILINE)
    if not found:
        raise ValueError("no 'variable target_db' line")
    return float(found.group(1))


def read_sweep(path):
    gains = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("s21_db_"):
            continue
        found = re.fullmatch(rf"s21_db_(\d+)\s*=\s*({NUMBER})\s*", line)
        if not found or int(found.group(1)) >= CODE_COUNT or int(found.group(1)) in gains:
            raise ValueError(f"line {number}: garbled or repeated {line.strip()!r}")
        gains[int(found.group(1))] = float(found.group(2))
    missing = sorted(set(range(CODE_COUNT)) - set(gains))
    if missing:
        raise ValueError(f"no s21_db reading for codes {missing}")
    return np.array([gains[code] for code in range(CODE_COUNT)])


def read_record(path):
    records = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(records) != 1:
        raise ValueError(f"{len(records)} records, expected exactly one")
    fields = records[0]
    if (len(fields) != 5 or not re.fullmatch(r"\d+", fields[1]) or int(fields[1]) >= CODE_COUNT
            or not re.fullmatch(NUMBER, fields[2])):
        raise ValueError(f"garbled record {' '.join(fields)!r}")
    return int(fields[1]), float(fields[2]), fields[4]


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


def read_noise_figure(path, temp_c):
    freq, inoise = rf.read_noise(path)
    return freq / 1e9, rf.noise_figure_db(freq, inoise, SOURCE_OHM, temp_c)


def read_run(run, temps):
    rf_folder = run / "spec" / "rf"
    trim_folder = run / "spec" / "trim"
    return {
        "sparameters": {corner: load(rf_folder / corner / "jaslna.s2p", read_sparameters) for corner in temps},
        "noise": {
            corner: load(rf_folder / corner / "inoise.txt", lambda path, temp=temp: read_noise_figure(path, temp))
            for corner, temp in temps.items()
        },
        "target_db": load(TRIM_SCRIPT, read_target),
        "sweeps": {corner: load(trim_folder / corner / "trim_sweep.log", read_sweep) for corner in temps},
        "picks": {corner: load(trim_folder / corner / "trim_record.txt", read_record) for corner in temps},
        "rf_picks": {corner: load(rf_folder / corner / "trim_record.txt", read_record) for corner in temps},
        "wake": load(run / "spec" / "wake" / "typical" / "wake_nominal.txt", read_wake),
    }


# FIGURES

def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, layout="constrained")
    for axis in np.atleast_1d(axes):
        axis.grid(True, alpha=0.3)
        axis.margins(x=0)
    return fig, axes


def save(fig, out, name):
    fig.savefig(out / name, dpi=DPI)
    plt.close(fig)


def plot_s21_s11(sparameters, labels, out):
    fig, axis = figure()
    axis.axvspan(*BAND_GHZ, color="0.92", zorder=0)
    for index, (corner, curves) in enumerate(sparameters.items()):
        axis.plot(curves["freq_ghz"], curves["s21_db"], color=f"C{index}", label=labels[corner])
        axis.plot(curves["freq_ghz"], curves["s11_db"], color=f"C{index}", linestyle="--")
    axis.plot([], [], color="black", label="S21")
    axis.plot([], [], color="black", linestyle="--", label="S11")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("S21, S11 (dB)")
    axis.legend(ncols=3, fontsize="small", loc="center right")
    save(fig, out, "datasheet_s21_s11.png")


def plot_nf(noise, temps, labels, out):
    fig, axis = figure()
    for index, (corner, (freq_ghz, nf_db)) in enumerate(noise.items()):
        axis.plot(freq_ghz, nf_db, color=f"C{index}", label=f"{labels[corner]}, {temps[corner]:g} C")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    axis.legend(fontsize="small")
    save(fig, out, "datasheet_nf.png")


def plot_stability(sparameters, labels, out):
    fig, (upper, lower) = figure(rows=2)
    for index, (corner, curves) in enumerate(sparameters.items()):
        upper.plot(curves["freq_ghz"], curves["k"], color=f"C{index}", label=labels[corner])
        lower.plot(curves["freq_ghz"], curves["delta"], color=f"C{index}")
    for axis in (upper, lower):
        axis.axhline(1, color="black", linewidth=0.8)
    upper.set_yscale("log")
    upper.set_ylabel("Rollett K")
    lower.set_ylim(0, 1.1)
    lower.set_ylabel("|Delta|")
    lower.set_xlabel("Frequency (GHz)")
    upper.legend(ncols=2, fontsize="small")
    save(fig, out, "datasheet_stability.png")


def plot_trim(sweeps, picks, target_db, out):
    fig, axis = figure()
    codes = np.arange(CODE_COUNT)
    for index, (corner, sweep) in enumerate(sweeps.items()):
        code, s21_db, status = picks[corner]
        axis.plot(codes, sweep, color=f"C{index}", marker=".", label=f"{corner}, code {code}")
        axis.plot(code, s21_db, color=f"C{index}", marker="o", markersize=10, fillstyle="none")
        if status != "trimmed":
            axis.annotate(status, (code, s21_db), textcoords="offset points", xytext=(6, -12), color=f"C{index}")
    axis.axhline(target_db, color="black", linestyle="--", linewidth=0.8, label=f"target {target_db:g} dB")
    axis.set_xticks(codes)
    axis.set_xlabel("Trim code")
    axis.set_ylabel(f"S21 at {TRIM_GHZ:g} GHz (dB)")
    axis.legend(fontsize="small", loc="lower right")
    save(fig, out, "datasheet_trim.png")


def plot_wake(wake, out):
    time_ns, ivcc_ma, iq1_ma = wake
    shown = (time_ns >= WAKE_NS[0]) & (time_ns <= WAKE_NS[1])

    fig, axis = figure()
    axis.plot(time_ns[shown], ivcc_ma[shown], label="vcc supply current")
    axis.plot(time_ns[shown], iq1_ma[shown], label="Q1 collector current")
    axis.axvline(PD_FALL_NS, color="black", linestyle=":", linewidth=0.8)
    axis.annotate("pd falls", (PD_FALL_NS, 0.5), xycoords=("data", "axes fraction"), xytext=(4, 0),
                  textcoords="offset points")
    axis.set_xlim(*WAKE_NS)
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("Current (mA)")
    axis.legend(fontsize="small", loc="lower right")
    save(fig, out, "datasheet_wake.png")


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
    labels = {corner: f"{corner}, code {code}" for corner, (code, _, _) in data["rf_picks"].items()}
    plot_s21_s11(data["sparameters"], labels, arguments.out)
    plot_nf(data["noise"], temps, labels, arguments.out)
    plot_stability(data["sparameters"], labels, arguments.out)
    plot_trim(data["sweeps"], data["picks"], data["target_db"], arguments.out)
    plot_wake(data["wake"], arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

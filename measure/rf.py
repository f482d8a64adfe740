import argparse
import math
import sys
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23  # J/K
T_REFERENCE = 290.0  # K, noise figure reference
KELVIN_OFFSET = 273.15
REFERENCE_OHM = 50.0

# ngspice prints frequencies and noise densities with a limited number of digits,
# so band edges and the noiseless limit are compared with a small tolerance.
EDGE_TOLERANCE = 1e-9
ROUNDING_TOLERANCE = 1e-6


# TOUCHSTONE

def read_network(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such Touchstone file")

    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ValueError(f"{path}: not a readable Touchstone file ({error})") from error

    if network.nports != 2:
        raise ValueError(f"{path}: {network.nports}-port data, expected a 2-port")
    if len(network.f) == 0:
        raise ValueError(f"{path}: no frequency points")
    if not (np.all(np.isfinite(network.f)) and np.all(np.isfinite(network.s))):
        raise ValueError(f"{path}: non-finite frequency or S-parameter value")
    if np.any(np.diff(network.f) <= 0):
        raise ValueError(f"{path}: frequencies do not increase")
    if not np.allclose(network.z0, REFERENCE_OHM):
        raise ValueError(f"{path}: reference impedance is not {REFERENCE_OHM:g} ohm")
    return network


# BANDS AND WORST CASE

def band_points(freq, low_hz, high_hz):
    freq = np.asarray(freq, dtype=float)
    if not (math.isfinite(low_hz) and math.isfinite(high_hz)):
        raise ValueError(f"band {low_hz:g}..{high_hz:g} Hz is not finite")
    if low_hz >= high_hz:
        raise ValueError(f"band misordered: low {low_hz:g} Hz >= high {high_hz:g} Hz")

    # Refuse a sweep that stops short of the band, because the worst case may sit at the missing edge.
    covered = len(freq) > 0 and freq[0] <= low_hz * (1 + EDGE_TOLERANCE) and freq[-1] >= high_hz * (1 - EDGE_TOLERANCE)
    if not covered:
        raise ValueError(f"band {low_hz:g}..{high_hz:g} Hz is not covered by the sweep")

    inside = (freq >= low_hz * (1 - EDGE_TOLERANCE)) & (freq <= high_hz * (1 + EDGE_TOLERANCE))
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"band {low_hz:g}..{high_hz:g} Hz holds fewer than 2 points")
    return inside


def band(network, low_hz, high_hz):
    return network[band_points(network.f, low_hz, high_hz)]


def worst(values, sense):
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise ValueError("no values to pick the worst case from")
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite value in worst-case pick")
    return float(values.min() if sense == "min" else values.max())


# GAIN AND MATCH

def _db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def s21_min_db(network, low_hz, high_hz):
    return worst(_db(band(network, low_hz, high_hz).s[:, 1, 0]), "min")


def s11_max_db(network, low_hz, high_hz):
    return worst(_db(band(network, low_hz, high_hz).s[:, 0, 0]), "max")


def s21_flatness_db(network, low_hz, high_hz):
    gain = _db(band(network, low_hz, high_hz).s[:, 1, 0])
    return worst(gain, "max") - worst(gain, "min")


# STABILITY

def delta_mag(network):
    s = network.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def rollett_k(network):
    s = network.s
    if np.any(np.abs(s[:, 0, 1] * s[:, 1, 0]) == 0):
        raise ValueError("Rollett K undefined where S12 S21 is zero")
    return np.asarray(network.stability, dtype=float)


# NOISE

def read_noise(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no such noise file")

    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: not a text file ({error})") from error

    rows = []
    first = True
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = None
        if row is None:
            if first and not any(_is_number(field) for field in fields):
                first = False
                continue
            raise ValueError(f"{path}:{number}: garbled line {line.strip()!r}")
        first = False
        if len(row) < 2:
            raise ValueError(f"{path}:{number}: expected frequency and value columns")
        rows.append(row[:2])

    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than 2 noise points")
    data = np.array(rows)
    freq, value = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(value))):
        raise ValueError(f"{path}: non-finite frequency or noise value")
    if np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequencies do not increase")
    if np.any(value < 0):
        raise ValueError(f"{path}: negative noise density")
    return freq, value


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _kelvin(temp_c):
    kelvin = float(temp_c) + KELVIN_OFFSET
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise ValueError(f"temperature {temp_c} C is not physical")
    return kelvin


def _resistance(rs_ohm):
    rs_ohm = float(rs_ohm)
    if not (math.isfinite(rs_ohm) and rs_ohm > 0):
        raise ValueError(f"source resistance {rs_ohm} ohm must be positive")
    return rs_ohm


def noise_figure_db(freq, inoise_v_per_rthz, rs_ohm, temp_c):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(inoise_v_per_rthz, dtype=float) ** 2
    if freq.shape != density.shape:
        raise ValueError("frequency and noise arrays differ in length")
    rs_ohm = _resistance(rs_ohm)
    source = 4 * BOLTZMANN * _kelvin(temp_c) * rs_ohm
    reference = 4 * BOLTZMANN * T_REFERENCE * rs_ohm

    excess = (density - source) / reference
    if not np.all(np.isfinite(excess)):
        raise ValueError("noise factor is not finite")

    # F - 1 well below zero means the source resistor made no noise (a port source, for example).
    if np.any(excess < -ROUNDING_TOLERANCE):
        lowest = float(excess.min())
        raise ValueError(f"F - 1 = {lowest:.6g} is negative, the source resistor looks noiseless")
    return 10 * np.log10(1 + np.clip(excess, 0, None))


def resistor_noise_ratio(path, r_ohm, temp_c):
    _, inoise = read_noise(path)
    thermal = 4 * BOLTZMANN * _kelvin(temp_c) * _resistance(r_ohm)
    return float(np.mean(inoise**2 / thermal))


# COMMAND LINE

def _parser():
    usage = (
        "python3 -m measure.rf --s2p FILE --noise FILE --rs OHM --temp C "
        "[--band LOW HIGH] [--stability-band LOW HIGH]\n"
        "       python3 -m measure.rf --resistor-noise FILE --rs OHM --temp C"
    )
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.rf", usage=usage, description="LNA figures from ngspice bench output."
    )
    parser.add_argument("--s2p", metavar="FILE", help="2-port Touchstone file from wrs2p")
    parser.add_argument("--noise", metavar="FILE", help="input-referred noise from wrdata inoise_spectrum")
    parser.add_argument("--resistor-noise", metavar="FILE", help="noise of a lone resistor, gives resistor_noise_ratio")
    parser.add_argument("--rs", metavar="OHM", type=float, required=True, help="source resistance")
    parser.add_argument("--temp", metavar="C", type=float, required=True, help="simulation temperature")
    parser.add_argument(
        "--band", type=float, nargs=2, default=[3.1e9, 10.6e9], metavar=("LOW", "HIGH"),
        help="gain, match and noise band in Hz (default 3.1e9 10.6e9)",
    )
    parser.add_argument(
        "--stability-band", type=float, nargs=2, default=[0.5e9, 20e9], metavar=("LOW", "HIGH"),
        help="stability band in Hz (default 0.5e9 20e9)",
    )
    return parser


def _figures(arguments):
    if arguments.resistor_noise is not None:
        if arguments.s2p is not None or arguments.noise is not None:
            raise ValueError("--resistor-noise does not combine with --s2p or --noise")
        return [("resistor_noise_ratio", resistor_noise_ratio(arguments.resistor_noise, arguments.rs, arguments.temp))]

    if arguments.s2p is None or arguments.noise is None:
        raise ValueError("both --s2p and --noise are required")

    network = read_network(arguments.s2p)
    low, high = arguments.band
    stable_low, stable_high = arguments.stability_band
    stability = band(network, stable_low, stable_high)

    freq, inoise = read_noise(arguments.noise)
    inside = band_points(freq, low, high)
    noise_figure = noise_figure_db(freq[inside], inoise[inside], arguments.rs, arguments.temp)

    return [
        ("s21_min_db", s21_min_db(network, low, high)),
        ("s11_max_db", s11_max_db(network, low, high)),
        ("s21_flatness_db", s21_flatness_db(network, low, high)),
        ("k_min", worst(rollett_k(stability), "min")),
        ("delta_max", worst(delta_mag(stability), "max")),
        ("nf_max_db", worst(noise_figure, "max")),
    ]


def main(argv=None):
    arguments = _parser().parse_args(argv)

    # Every figure is computed before the first is printed, so a failure leaves stdout empty.
    try:
        figures = _figures(arguments)
    except Exception as error:
        print(f"measure.rf: error: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

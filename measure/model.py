"""Model parameters of jaslna from its block runs, in both gain settings.

Each block is a two-port measured as Z-parameters. The input network, the gain stage and the
buffer are cascaded as ABCD matrices between a 50 ohm source and the 50 ohm with 150 fF load.
The gain stage, with its load and feedback, and the noise are run in each setting.
"""
import argparse
import math
import sys

import numpy as np

from measure.rf import noise_figure_db, read_noise

SOURCE_OHM = 50.0
LOAD_OHM = 50.0
LOAD_FARAD = 150e-15
CODES = 16
SETTINGS = ("full", "low")
SETTING_VALUES = ("iip3_dbm", "supply_current_a", "rail_ns", "wake_ns", "switch_step", "switch_ns")
SETTLED = 0.02            # a bias step within this needs no settling time


class ModelError(Exception):
    pass


# READERS
def _numbers(path, columns):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    if not rows:
        raise ModelError(f"{path}: no data")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != columns:
        raise ModelError(f"{path}: expected {columns} columns a row")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: a value is not finite")
    return table


def read_port_voltages(path):
    """Frequency and the complex voltages of both ports, from wrdata of v(port1) v(port2)."""
    table = _numbers(path, 6)
    if not np.array_equal(table[:, 0], table[:, 3]):
        raise ModelError(f"{path}: the two vectors have different frequencies")
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise ModelError(f"{path}: frequencies are not ascending")
    return freq, table[:, 1] + 1j * table[:, 2], table[:, 4] + 1j * table[:, 5]


def read_zparameters(drive1_path, drive2_path):
    """Z-parameters from two runs with a 1 A current into port 1 and then port 2."""
    freq, z11, z21 = read_port_voltages(drive1_path)
    freq2, z12, z22 = read_port_voltages(drive2_path)
    if not np.array_equal(freq, freq2):
        raise ModelError(f"{drive1_path} and {drive2_path} have different frequencies")
    z = np.empty((len(freq), 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 0, 1], z[:, 1, 0], z[:, 1, 1] = z11, z12, z21, z22
    return freq, z


def read_currents(path):
    table = _numbers(path, 2)
    if len(table) != CODES or not np.array_equal(table[:, 0], np.arange(CODES)):
        raise ModelError(f"{path}: expected codes 0 to {CODES - 1} in order")
    return table[:, 1]


# TWO-PORTS
def abcd_from_z(z):
    z21 = z[:, 1, 0]
    if np.any(z21 == 0):
        raise ModelError("a block has no forward transfer (Z21 = 0)")
    det = z[:, 0, 0] * z[:, 1, 1] - z[:, 0, 1] * z[:, 1, 0]
    abcd = np.empty_like(z)
    abcd[:, 0, 0] = z[:, 0, 0] / z21
    abcd[:, 0, 1] = det / z21
    abcd[:, 1, 0] = 1 / z21
    abcd[:, 1, 1] = z[:, 1, 1] / z21
    return abcd


def cascade(*blocks):
    total = blocks[0]
    for block in blocks[1:]:
        total = total @ block
    return total


def load_impedance(freq):
    return LOAD_OHM / (1 + 2j * math.pi * freq * LOAD_OHM * LOAD_FARAD)


def s21_db(abcd, freq):
    """2 V(load) / V(source), as the benches measure it into the stated load."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    zl = load_impedance(freq)
    return 20 * np.log10(np.abs(2 * zl / (a * zl + b + SOURCE_OHM * (c * zl + d))))


def s11_db(abcd, freq):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    zl = load_impedance(freq)
    zin = (a * zl + b) / (c * zl + d)
    return 20 * np.log10(np.abs((zin - SOURCE_OHM) / (zin + SOURCE_OHM)))


# CODE LAW
def quadratic(x, values):
    """q0, q1, q2 of q = q0 + q1 x + q2 x^2 through three points, for each column of values."""
    x = np.asarray(x, dtype=float)
    if x.shape != (3,) or len(set(x)) != 3:
        raise ModelError("the code law needs three different bias currents")
    matrix = np.vander(x, 3, increasing=True)
    return np.linalg.solve(matrix, np.asarray(values, dtype=float))


# PARAMETERS
def band_table(temp_c, nominal_code, currents, input_z, buffer_z, gain, noise):
    """One setting's band rows. gain: [(current, zparameters)] and noise: [(current, noise file)], three each."""
    freq, z_input = input_z
    freq_buffer, z_buffer = buffer_z
    if not np.array_equal(freq, freq_buffer):
        raise ModelError("the input network and the buffer have different frequencies")
    if len(gain) != 3 or len(noise) != 3:
        raise ModelError(f"the code law needs three gain and three noise runs, found {len(gain)} and {len(noise)}")
    i_nominal = currents[nominal_code]
    x = [math.log(current / i_nominal) for current, _ in gain]
    if [current for current, _ in noise] != [current for current, _ in gain]:
        raise ModelError("the noise runs must be at the gain stage's currents")

    s21, s11, nf = [], [], []
    for (_, (freq_gain, z_gain)), (_, noise_path) in zip(gain, noise):
        if not np.array_equal(freq, freq_gain):
            raise ModelError("the gain stage has different frequencies")
        total = cascade(abcd_from_z(z_input), abcd_from_z(z_gain), abcd_from_z(z_buffer))
        s21.append(s21_db(total, freq))
        s11.append(s11_db(total, freq))
        freq_noise, inoise = read_noise(noise_path)
        if not np.allclose(freq_noise, freq, rtol=1e-9):
            raise ModelError(f"{noise_path}: frequencies differ from the block runs")
        nf.append(noise_figure_db(freq_noise, inoise, SOURCE_OHM, temp_c))

    return {"freq": freq, "s21": quadratic(x, s21), "s11": quadratic(x, s11), "nf": quadratic(x, nf)}


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def parameters(corner, temp_c, nominal_code, currents, input_z, buffer_z, sleep_current_a, settings):
    """settings maps each of SETTINGS to its "gain" and "noise" runs and its SETTING_VALUES."""
    for name in settings:
        if name not in SETTINGS:
            raise ModelError(f"unknown setting {name!r}, expected {' or '.join(SETTINGS)}")
    for name in SETTINGS:
        if name not in settings:
            raise ModelError(f"setting {name} is missing")
    table = {"corner": corner, "code_nominal": nominal_code, "currents": list(currents),
             "sleep_current_a": _finite("sleep_current_a", sleep_current_a), "settings": {}}
    for name in SETTINGS:
        runs = settings[name]
        values = {}
        for key in SETTING_VALUES:
            if key not in runs:
                raise ModelError(f"setting {name}: {key} is missing")
            values[key] = _finite(f"setting {name}: {key}", runs[key])
        if values["wake_ns"] <= values["rail_ns"]:
            raise ModelError(f"setting {name}: wake_ns must exceed rail_ns")
        if values["switch_step"] <= -1:
            raise ModelError(f"setting {name}: switch_step must be above -1")
        if abs(values["switch_step"]) > SETTLED and values["switch_ns"] <= 0:
            raise ModelError(f"setting {name}: switch_ns must be positive for a step above 2%")
        try:
            bands = band_table(temp_c, nominal_code, currents, input_z, buffer_z, runs["gain"], runs["noise"])
        except ModelError as error:
            raise ModelError(f"setting {name}: {error}") from error
        table["settings"][name] = {**bands, **values}
    return table


def write_parameters(path, table):
    lines = [f"# jaslna model parameters, corner {table['corner']}, generated by bench/model.tcl"
             " from block runs through measure/model.py",
             f"corner {table['corner']}",
             f"code_nominal {table['code_nominal']}"]
    lines += [f"current {code} {current:.6e}" for code, current in enumerate(table["currents"])]
    lines.append(f"sleep_current_a {table['sleep_current_a']:.6g}")
    for name in SETTINGS:
        setting = table["settings"][name]
        lines += ["", f"setting {name}"]
        for row, freq in enumerate(setting["freq"]):
            values = [setting[quantity][term][row] for quantity in ("s21", "s11", "nf") for term in range(3)]
            lines.append(f"band {freq:.6e} " + " ".join(f"{value:.6f}" for value in values))
        lines += [f"{key} {setting[key]:.6g}" for key in SETTING_VALUES]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m measure.model", description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, required=True, metavar="C")
    parser.add_argument("--nominal-code", type=int, required=True)
    parser.add_argument("--currents", required=True, metavar="FILE", help="code and bias current, 16 rows")
    parser.add_argument("--input-network", nargs=2, required=True, metavar="FILE")
    parser.add_argument("--buffer", nargs=2, required=True, metavar="FILE")
    parser.add_argument("--sleep-current-a", type=float, required=True)
    for setting in SETTINGS:
        parser.add_argument(f"--{setting}-gain", nargs=3, action="append", required=True,
                            metavar=("AMPS", "FILE1", "FILE2"))
        parser.add_argument(f"--{setting}-noise", nargs=2, action="append", required=True,
                            metavar=("AMPS", "FILE"))
        for key in SETTING_VALUES:
            parser.add_argument(f"--{setting}-{key.replace('_', '-')}", type=float, required=True)
    parser.add_argument("--out", required=True, metavar="FILE")
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        currents = read_currents(arguments.currents)
        if not 0 <= arguments.nominal_code < CODES:
            raise ModelError(f"nominal code {arguments.nominal_code} is outside 0 to {CODES - 1}")
        settings = {}
        for setting in SETTINGS:
            runs = {
                "gain": [(float(amps), read_zparameters(one, two))
                         for amps, one, two in getattr(arguments, f"{setting}_gain")],
                "noise": [(float(amps), path) for amps, path in getattr(arguments, f"{setting}_noise")],
            }
            for key in SETTING_VALUES:
                runs[key] = getattr(arguments, f"{setting}_{key}")
            settings[setting] = runs
        table = parameters(arguments.corner, arguments.temp, arguments.nominal_code, currents,
                           read_zparameters(*arguments.input_network),
                           read_zparameters(*arguments.buffer), arguments.sleep_current_a, settings)
        write_parameters(arguments.out, table)
    except (ModelError, OSError, ValueError) as error:
        print(f"measure.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

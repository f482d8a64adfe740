import math
from pathlib import Path

import numpy as np
import pytest

from measure import model

LOW_HZ = np.array([1.0])            # the 150 fF load is open here, so the load is 50 ohm


def l_network(series_ohm, shunt_ohm, count=1):
    """Series impedance from port 1 to port 2, shunt impedance at port 2, as Z-parameters."""
    z = np.empty((count, 2, 2), dtype=complex)
    z[:, 0, 0] = series_ohm + shunt_ohm
    z[:, 0, 1] = z[:, 1, 0] = z[:, 1, 1] = shunt_ohm
    return z


def write_run(path, freq, port1, port2):
    with open(path, "w") as handle:
        for f, v1, v2 in zip(freq, port1, port2):
            handle.write(f"{f:.8e} {v1.real:.8e} {v1.imag:.8e} {f:.8e} {v2.real:.8e} {v2.imag:.8e}\n")


# TWO-PORTS
def test_abcd_of_an_l_network():
    abcd = model.abcd_from_z(l_network(30.0, 200.0))[0]
    assert np.allclose(abcd, [[1 + 30 / 200, 30], [1 / 200, 1]])


def test_series_resistor_gain_and_match():
    # 50 ohm in series between 50 ohm ends: 2 * 50 / 150, Zin = 100 ohm
    series = np.array([[[1, 50], [0, 1]]], dtype=complex)
    assert model.s21_db(series, LOW_HZ)[0] == pytest.approx(20 * math.log10(2 / 3), abs=1e-9)
    assert model.s11_db(series, LOW_HZ)[0] == pytest.approx(20 * math.log10(1 / 3), abs=1e-9)


def test_through_is_zero_db():
    through = np.array([[[1, 0], [0, 1]]], dtype=complex)
    assert model.s21_db(through, LOW_HZ)[0] == pytest.approx(0, abs=1e-9)


def test_cascade_keeps_its_order():
    series = np.array([[[1, 100], [0, 1]]], dtype=complex)
    shunt = np.array([[[1, 0], [1 / 100, 1]]], dtype=complex)
    # series first: Zin = 100 + 100 || 50; shunt first: Zin = 100 || 150
    first = model.s11_db(model.cascade(series, shunt), LOW_HZ)[0]
    second = model.s11_db(model.cascade(shunt, series), LOW_HZ)[0]
    zin_first = 100 + 100 * 50 / 150
    zin_second = 100 * 150 / 250
    assert first == pytest.approx(20 * math.log10((zin_first - 50) / (zin_first + 50)), abs=1e-9)
    assert second == pytest.approx(20 * math.log10((zin_second - 50) / (zin_second + 50)), abs=1e-9)


def test_load_capacitance_lowers_gain_at_high_frequency():
    through = np.array([[[1, 0], [0, 1]]] * 2, dtype=complex)
    low, high = model.s21_db(through, np.array([1.0, 10e9]))
    zl = 50 / (1 + 2j * math.pi * 10e9 * 50 * 150e-15)
    assert low == pytest.approx(0, abs=1e-9)
    assert high == pytest.approx(20 * math.log10(abs(2 * zl / (zl + 50))), abs=1e-9)


# CODE LAW
def test_quadratic_through_three_points():
    x = [-1.0, 0.0, 2.0]
    values = [[3 - 2 + 0.5], [3.0], [3 + 4 + 0.5 * 4]]
    assert np.allclose(model.quadratic(x, values)[:, 0], [3, 2, 0.5])


def test_quadratic_needs_three_currents():
    with pytest.raises(model.ModelError):
        model.quadratic([0.0, 0.0, 1.0], [[1.0], [1.0], [2.0]])


# READERS
def test_zparameters_from_two_runs(tmp_path):
    freq = np.array([1e9, 2e9])
    z = l_network(np.array([10.0 + 1j, 20.0]), np.array([300.0, 400.0 - 5j]), count=2)
    write_run(tmp_path / "one.txt", freq, z[:, 0, 0], z[:, 1, 0])
    write_run(tmp_path / "two.txt", freq, z[:, 0, 1], z[:, 1, 1])
    read_freq, read_z = model.read_zparameters(tmp_path / "one.txt", tmp_path / "two.txt")
    assert np.allclose(read_freq, freq)
    assert np.allclose(read_z, z)


def test_missing_run_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_port_voltages(tmp_path / "absent.txt")


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1e9 1 0 1e9 nan_here 0\n")
    with pytest.raises(model.ModelError):
        model.read_port_voltages(path)


def test_runs_at_different_frequencies_fail(tmp_path):
    freq = np.array([1e9, 2e9])
    ones = np.ones(2, dtype=complex)
    write_run(tmp_path / "one.txt", freq, ones, ones)
    write_run(tmp_path / "two.txt", freq * 1.5, ones, ones)
    with pytest.raises(model.ModelError):
        model.read_zparameters(tmp_path / "one.txt", tmp_path / "two.txt")


def test_currents_need_every_code(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("".join(f"{code} 1e-4\n" for code in range(15)))
    with pytest.raises(model.ModelError):
        model.read_currents(path)


# COMPOSITION FROM BLOCK RUNS
# The input network and the buffer are near-through L networks, and the gain stage is a two-port
# with z11 = Rin, z12 = 0 and z22 = 50 ohm, so that between 50 ohm ends S21 = 100 z21 / (100 z11 + 5000)
# and S11 is set by z11 alone. Each setting has its own law, S11 and noise figure.
BAND_HZ = np.array([1.0, 2.0])
LAW_CODES = (0, 5, 15)
LAWS = {
    "full": {"s21": (12.0, 4.0, -0.5), "rin": 100.0, "nf": (3.0, -0.5, 0.0)},
    "low": {"s21": (15.5, 3.5, -0.4), "rin": 75.0, "nf": (2.0, -0.3, 0.1)},
}
VALUES = {
    "full": {"iip3_dbm": -10.5, "supply_current_a": 0.012, "rail_ns": 114.0, "wake_ns": 191.0,
             "switch_step": 0.33, "switch_ns": 86.0},
    "low": {"iip3_dbm": -12.25, "supply_current_a": 0.0121, "rail_ns": 114.5, "wake_ns": 238.0,
            "switch_step": -0.23, "switch_ns": 101.0},
}


def bias_current(code):
    return 1e-4 * (3 + code) / 8


def law_value(terms, code):
    x = math.log(bias_current(code) / bias_current(5))
    return terms[0] + terms[1] * x + terms[2] * x * x


def noise_density(nf_db, temp_c=27.0):
    kelvin = temp_c + 273.15
    return math.sqrt(4 * 1.380649e-23 * 50.0 * (kelvin + (10 ** (nf_db / 10) - 1) * 290.0))


def write_zparameters(folder, name, z):
    one, two = folder / f"{name}_1.txt", folder / f"{name}_2.txt"
    write_run(one, BAND_HZ, z[:, 0, 0], z[:, 1, 0])
    write_run(two, BAND_HZ, z[:, 0, 1], z[:, 1, 1])
    return [str(one), str(two)]


def block_runs(folder):
    """Command-line arguments for the block runs of both settings, written into folder."""
    count = len(BAND_HZ)
    currents = folder / "currents.txt"
    currents.write_text("".join(f"{code} {bias_current(code):.6e}\n" for code in range(16)))
    argv = ["--corner", "typical", "--temp", "27", "--nominal-code", "5", "--currents", str(currents),
            "--input-network", *write_zparameters(folder, "input", l_network(0.0, 1e9, count)),
            "--buffer", *write_zparameters(folder, "buffer", l_network(0.0, 1e9, count)),
            "--sleep-current-a=3e-10"]
    for setting, law in LAWS.items():
        for code in LAW_CODES:
            rin = law["rin"]
            z = np.zeros((count, 2, 2), dtype=complex)
            z[:, 0, 0] = rin
            z[:, 1, 1] = 50.0
            z[:, 1, 0] = 10 ** (law_value(law["s21"], code) / 20) * (100 * rin + 5000) / 100
            amps = f"{bias_current(code):.6e}"
            argv += [f"--{setting}-gain", amps, *write_zparameters(folder, f"gain_{setting}_{code}", z)]
            noise = folder / f"noise_{setting}_{code}.txt"
            density = noise_density(law_value(law["nf"], code))
            noise.write_text("".join(f"{f:.8e} {density:.10e}\n" for f in BAND_HZ))
            argv += [f"--{setting}-noise", amps, str(noise)]
        argv += [f"--{setting}-{key.replace('_', '-')}={value}" for key, value in VALUES[setting].items()]
    return argv


def read_settings(path):
    """Band rows and values of each setting in a parameter file, and the common lines."""
    common, settings, section = {}, {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "setting":
            section = settings.setdefault(words[1], {"band": []})
        elif section is None:
            common.setdefault(words[0], []).append(words[1:])
        elif words[0] == "band":
            section["band"].append([float(word) for word in words[1:]])
        else:
            section[words[0]] = float(words[1])
    return common, settings


def test_known_answer_in_both_settings(tmp_path):
    out = tmp_path / "params.txt"
    assert model.main(block_runs(tmp_path) + ["--out", str(out)]) == 0
    common, settings = read_settings(out)
    assert list(settings) == ["full", "low"]
    assert common["sleep_current_a"] == [["3e-10"]]
    for setting, law in LAWS.items():
        s11 = 20 * math.log10((law["rin"] - 50) / (law["rin"] + 50))
        expected = [*law["s21"], s11, 0.0, 0.0, *law["nf"]]
        for row, freq in zip(settings[setting]["band"], BAND_HZ):
            assert row[0] == pytest.approx(freq)
            assert row[1:] == pytest.approx(expected, abs=2e-6), setting
        for key, value in VALUES[setting].items():
            assert settings[setting][key] == pytest.approx(value), (setting, key)


def test_a_factor_of_two_in_one_setting_moves_only_its_law(tmp_path):
    argv = block_runs(tmp_path)
    for index, word in enumerate(argv):
        if word == "--low-gain":
            path = Path(argv[index + 2])             # port 1 driven: z11 and z21
            rows = [[float(value) for value in line.split()] for line in path.read_text().splitlines()]
            path.write_text("".join(" ".join(f"{value:.10e}" for value in row[:4] + [2 * row[4], 2 * row[5]]) + "\n"
                                    for row in rows))
    out = tmp_path / "params.txt"
    assert model.main(argv + ["--out", str(out)]) == 0
    _, settings = read_settings(out)
    low = LAWS["low"]["s21"]
    assert settings["low"]["band"][0][1:4] == pytest.approx([low[0] + 20 * math.log10(2), low[1], low[2]], abs=2e-6)
    assert settings["full"]["band"][0][1:4] == pytest.approx(list(LAWS["full"]["s21"]), abs=2e-6)


def test_settings_are_not_swapped(tmp_path):
    out = tmp_path / "params.txt"
    assert model.main(block_runs(tmp_path) + ["--out", str(out)]) == 0
    _, settings = read_settings(out)
    assert settings["full"]["band"][0][1] == pytest.approx(12.0, abs=1e-5)
    assert settings["low"]["band"][0][1] == pytest.approx(15.5, abs=1e-5)
    assert settings["full"]["wake_ns"] == pytest.approx(191.0)
    assert settings["low"]["switch_step"] == pytest.approx(-0.23)


def test_missing_setting_fails(tmp_path):
    argv = block_runs(tmp_path)
    cut = argv.index("--low-gain")
    with pytest.raises(SystemExit):
        model.main(argv[:cut] + ["--out", str(tmp_path / "params.txt")])
    assert not (tmp_path / "params.txt").exists()


def test_missing_setting_in_the_table_fails():
    with pytest.raises(model.ModelError, match="setting low is missing"):
        model.parameters("typical", 27.0, 5, [1e-4] * 16, None, None, 1e-9, {"full": {}})


def test_unknown_setting_fails():
    with pytest.raises(model.ModelError, match="unknown setting 'mid'"):
        model.parameters("typical", 27.0, 5, [1e-4] * 16, None, None, 1e-9, {"mid": {}})


def test_garbled_noise_run_of_one_setting_fails(tmp_path):
    argv = block_runs(tmp_path)
    Path(argv[argv.index("--low-noise") + 2]).write_text("1.0 2e-9\n2.0 not_a_number\n")
    assert model.main(argv + ["--out", str(tmp_path / "params.txt")]) == 1
    assert not (tmp_path / "params.txt").exists()


def test_noise_at_other_currents_fails(tmp_path):
    argv = block_runs(tmp_path)
    argv[argv.index("--low-noise") + 1] = "1e-3"
    assert model.main(argv + ["--out", str(tmp_path / "params.txt")]) == 1


def test_wake_before_the_rail_fails(tmp_path):
    argv = [word.replace("--low-wake-ns=238.0", "--low-wake-ns=100") for word in block_runs(tmp_path)]
    assert model.main(argv + ["--out", str(tmp_path / "params.txt")]) == 1


def test_command_fails_on_a_missing_file(tmp_path):
    argv = block_runs(tmp_path)
    argv[argv.index("--buffer") + 2] = str(tmp_path / "absent.txt")
    assert model.main(argv + ["--out", str(tmp_path / "params.txt")]) == 1
    assert not (tmp_path / "params.txt").exists()


# PARAMETER FILE
def test_parameter_file_layout(tmp_path):
    freq = np.array([3.1e9, 6.85e9])
    coefficients = np.array([[12.0, 13.0], [3.5, 3.7], [-1.0, -1.1]])
    values = {key: float(number) for number, key in enumerate(model.SETTING_VALUES, start=1)}
    settings = {
        "full": {"freq": freq, "s21": coefficients, "s11": -coefficients, "nf": coefficients / 4, **values},
        "low": {"freq": freq[:1], "s21": coefficients + 3, "s11": -coefficients, "nf": coefficients / 4,
                **values, "wake_ns": 250.0},
    }
    table = {"corner": "typical", "code_nominal": 5, "currents": [1e-4 * (3 + code) / 8 for code in range(16)],
             "sleep_current_a": 2.5e-10, "settings": settings}
    path = tmp_path / "params.txt"
    model.write_parameters(path, table)
    lines = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("#")]
    assert lines[0] == ["corner", "typical"]
    assert lines[1] == ["code_nominal", "5"]
    currents = [line for line in lines if line[0] == "current"]
    assert [int(line[1]) for line in currents] == list(range(16))
    assert float(currents[13][2]) == pytest.approx(2e-4)
    assert lines[18] == ["sleep_current_a", "2.5e-10"]
    assert [line for line in lines if line[0] == "setting"] == [["setting", "full"], ["setting", "low"]]

    full = lines[lines.index(["setting", "full"]) + 1:lines.index(["setting", "low"])]
    bands = [line for line in full if line[0] == "band"]
    assert [float(line[1]) for line in bands] == pytest.approx(list(freq))
    assert [float(value) for value in bands[1][2:]] == pytest.approx(
        [13.0, 3.7, -1.1, -13.0, -3.7, 1.1, 3.25, 0.925, -0.275])
    assert full[-6:] == [[key, f"{number:g}"] for key, number in values.items()]

    low = lines[lines.index(["setting", "low"]) + 1:]
    assert [float(value) for value in low[0][2:5]] == pytest.approx([15.0, 6.5, 2.0])
    assert low[-3] == ["wake_ns", "250"]

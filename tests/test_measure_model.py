import math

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


def test_command_fails_on_a_missing_file(tmp_path):
    absent = str(tmp_path / "absent.txt")
    argv = ["--corner", "typical", "--temp", "27", "--nominal-code", "5", "--currents", absent,
            "--input-network", absent, absent, "--buffer", absent, absent,
            "--gain", "1e-4", absent, absent, "--noise", "1e-4", absent,
            "--iip3-dbm=-10", "--supply-current-a=0.012", "--sleep-current-a=1e-9",
            "--rail-ns=100", "--settle-ns=100", "--out", str(tmp_path / "params.txt")]
    assert model.main(argv) == 1
    assert not (tmp_path / "params.txt").exists()


# PARAMETER FILE
def test_parameter_file_layout(tmp_path):
    freq = np.array([3.1e9, 6.85e9])
    coefficients = np.array([[12.0, 13.0], [3.5, 3.7], [-1.0, -1.1]])
    table = {"corner": "typical", "code_nominal": 5, "currents": [1e-4 * (3 + code) / 8 for code in range(16)],
             "freq": freq, "s21": coefficients, "s11": -coefficients, "nf": coefficients / 4}
    path = tmp_path / "params.txt"
    model.write_parameters(path, table, [("iip3_dbm", -10.5), ("rail_ns", 120.0)])
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert lines[0] == ["corner", "typical"]
    assert lines[1] == ["code_nominal", "5"]
    currents = [line for line in lines if line[0] == "current"]
    assert [int(line[1]) for line in currents] == list(range(16))
    assert float(currents[13][2]) == pytest.approx(2e-4)
    bands = [line for line in lines if line[0] == "band"]
    assert [float(line[1]) for line in bands] == pytest.approx(list(freq))
    assert [float(value) for value in bands[1][2:]] == pytest.approx(
        [13.0, 3.7, -1.1, -13.0, -3.7, 1.1, 3.25, 0.925, -0.275])
    assert lines[-2:] == [["iip3_dbm", "-10.5"], ["rail_ns", "120"]]

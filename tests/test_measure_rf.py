import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import rf  # noqa: E402

BOLTZMANN = 1.380649e-23


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "measure.rf", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def amplifier_arguments(s2p="gain.s2p", noise="noise.txt"):
    return ["--s2p", str(CASES / s2p), "--noise", str(CASES / noise), "--rs", "50", "--temp", "27"]


# STABILITY

def test_rollett_k_and_delta_real_imaginary():
    network = rf.read_network(CASES / "stability.s2p")

    # 1 GHz: Delta = 0.12 + 0.06j, K = 0.608 / 0.2
    # 2 GHz: Delta = 0.21, K = -0.5759 / 1.2
    assert rf.rollett_k(network) == pytest.approx([3.04, -0.47991666666666666], abs=1e-6)
    assert rf.delta_mag(network) == pytest.approx([0.13416407864998739, 0.21], abs=1e-6)


def test_rollett_k_and_delta_magnitude_angle():
    network = rf.read_network(CASES / "stability_ma.s2p")

    # 1 GHz: Delta = -0.1, K = 0.6 / 0.2
    # 2 GHz: Delta = -0.4j, K = 0.55 / 0.2
    assert rf.rollett_k(network) == pytest.approx([3.0, 2.75], abs=1e-6)
    assert rf.delta_mag(network) == pytest.approx([0.1, 0.4], abs=1e-6)


def test_rollett_k_undefined_without_feedback():
    network = rf.read_network(CASES / "stability.s2p")
    network.s[:, 0, 1] = 0

    with pytest.raises(ValueError, match="S12 S21"):
        rf.rollett_k(network)


# BANDS

def test_band_keeps_both_edges():
    network = rf.read_network(CASES / "gain.s2p")

    assert rf.band(network, 3.1e9, 10.6e9).f == pytest.approx([3.1e9, 5e9, 8e9, 10.6e9])


@pytest.mark.parametrize("low, high", [(10.6e9, 3.1e9), (5e9, 5e9)])
def test_band_misordered(low, high):
    network = rf.read_network(CASES / "gain.s2p")

    with pytest.raises(ValueError, match="misordered"):
        rf.band(network, low, high)


@pytest.mark.parametrize("low, high", [(4e9, 4.5e9), (4e9, 6e9)])
def test_band_with_fewer_than_two_points(low, high):
    network = rf.read_network(CASES / "gain.s2p")

    with pytest.raises(ValueError, match="fewer than 2"):
        rf.band(network, low, high)


def test_band_beyond_sweep():
    network = rf.read_network(CASES / "gain.s2p")

    with pytest.raises(ValueError, match="not covered"):
        rf.band(network, 3.1e9, 30e9)


# WORST CASE

@pytest.mark.parametrize(
    "values, sense, expected",
    [
        ([-3.5, 0.25, 2.0, 7.75], "min", -3.5),
        ([7.75, 2.0, 0.25, -3.5], "min", -3.5),
        ([-3.5, 0.25, 2.0, 7.75], "max", 7.75),
        ([7.75, 2.0, 0.25, -3.5], "max", 7.75),
        ([0.25, 7.75, -3.5, 2.0], "min", -3.5),
        ([0.25, 7.75, -3.5, 2.0], "max", 7.75),
    ],
)
def test_worst_pick(values, sense, expected):
    assert rf.worst(values, sense) == expected


@pytest.mark.parametrize(
    "values, sense",
    [([], "min"), ([1.0, float("nan")], "max"), ([1.0, float("inf")], "min"), ([1.0], "mean")],
)
def test_worst_refuses(values, sense):
    with pytest.raises(ValueError):
        rf.worst(values, sense)


# GAIN AND MATCH

def test_gain_and_match_in_band():
    network = rf.read_network(CASES / "gain.s2p")

    # In band |S21| runs 8, 10, 10, 5 and |S11| runs 0.1, 0.2, 0.25, 0.1.
    assert rf.s21_min_db(network, 3.1e9, 10.6e9) == pytest.approx(13.979400086720377, abs=1e-9)
    assert rf.s11_max_db(network, 3.1e9, 10.6e9) == pytest.approx(-12.041199826559248, abs=1e-9)
    assert rf.s21_flatness_db(network, 3.1e9, 10.6e9) == pytest.approx(6.020599913279624, abs=1e-9)


def test_gain_and_match_narrow_band():
    network = rf.read_network(CASES / "gain.s2p")

    assert rf.s21_min_db(network, 5e9, 8e9) == pytest.approx(20.0, abs=1e-9)
    assert rf.s11_max_db(network, 5e9, 8e9) == pytest.approx(-12.041199826559248, abs=1e-9)
    assert rf.s21_flatness_db(network, 5e9, 8e9) == pytest.approx(0.0, abs=1e-9)


# TOUCHSTONE FAILURES

def test_missing_touchstone():
    with pytest.raises(FileNotFoundError):
        rf.read_network(CASES / "absent.s2p")


@pytest.mark.parametrize("name", ["garbled.s2p", "oneport.s1p", "nonfinite.s2p"])
def test_unusable_touchstone(name):
    with pytest.raises(ValueError, match=name):
        rf.read_network(CASES / name)


# NOISE FILES

def test_read_noise_with_header_and_repeated_frequency():
    freq, inoise = rf.read_noise(CASES / "noise.txt")

    assert freq == pytest.approx([1e9, 3.1e9, 5e9, 8e9, 10.6e9, 12e9])
    assert inoise[1] == pytest.approx(1.276550043947e-09, rel=1e-12)
    assert rf.noise_figure_db(freq, inoise, 50, 27) == pytest.approx(
        [
            6.020599913279624,
            3.010299956639812,
            1.7609125905568124,
            3.979400086720376,
            4.771212547196624,
            6.989700043360188,
        ],
        abs=1e-9,
    )


def test_missing_noise():
    with pytest.raises(FileNotFoundError):
        rf.read_noise(CASES / "absent.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled_noise.txt", "garbled"),
        ("numeric_header_noise.txt", "garbled"),
        ("single_noise.txt", "fewer than 2"),
        ("unordered_noise.txt", "do not increase"),
    ],
)
def test_unusable_noise(name, message):
    with pytest.raises(ValueError, match=message):
        rf.read_noise(CASES / name)


# NOISE FIGURE

def test_noise_figure_at_reference_temperature():
    source = 4 * BOLTZMANN * 290.0 * 50.0

    figure = rf.noise_figure_db([5e9], [np.sqrt(2 * source)], 50, 290.0 - 273.15)

    assert figure == pytest.approx([3.010299956639812], abs=1e-9)


def test_noise_figure_at_27_c():
    source = 4 * BOLTZMANN * 300.15 * 50.0
    reference = 4 * BOLTZMANN * 290.0 * 50.0

    noiseless = rf.noise_figure_db([5e9], [np.sqrt(source)], 50, 27)
    doubled = rf.noise_figure_db([5e9], [np.sqrt(source + reference)], 50, 27)

    assert noiseless == pytest.approx([0.0], abs=1e-9)
    assert doubled == pytest.approx([3.010299956639812], abs=1e-9)


@pytest.mark.parametrize("share", [0.0, 0.5, 0.999])
def test_noise_figure_below_source_noise(share):
    source = 4 * BOLTZMANN * 300.15 * 50.0

    with pytest.raises(ValueError, match="negative"):
        rf.noise_figure_db([5e9], [np.sqrt(share * source)], 50, 27)


def test_noise_figure_non_finite():
    with pytest.raises(ValueError, match="not finite"):
        rf.noise_figure_db([5e9], [float("nan")], 50, 27)


# COMMAND LINE

def test_cli_amplifier_figures():
    result = run_cli(*amplifier_arguments())

    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "s21_min_db = 13.9794",
        "s11_max_db = -12.0412",
        "s21_flatness_db = 6.0206",
        "k_min = 4.5000",
        "delta_max = 0.1700",
        "nf_max_db = 4.7712",
    ]


def test_cli_stability_band():
    result = run_cli(*amplifier_arguments(), "--stability-band", "10e9", "20e9")

    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["k_min"] == "9.5090"
    assert figures["delta_max"] == "0.1550"


def test_cli_resistor_noise():
    result = run_cli("--resistor-noise", str(CASES / "resistor_noise.txt"), "--rs", "1000", "--temp", "27")

    assert result.returncode == 0, result.stderr
    assert result.stdout == "resistor_noise_ratio = 1.0100\n"


@pytest.mark.parametrize(
    "arguments, message",
    [
        (amplifier_arguments(s2p="absent.s2p"), "absent.s2p"),
        (amplifier_arguments(noise="absent.txt"), "absent.txt"),
        (amplifier_arguments(s2p="garbled.s2p"), "garbled.s2p"),
        (amplifier_arguments(noise="garbled_noise.txt"), "garbled"),
        (amplifier_arguments() + ["--band", "10.6e9", "3.1e9"], "misordered"),
        (amplifier_arguments(s2p="stability.s2p"), "not covered"),
        (amplifier_arguments()[2:], "required"),
        (amplifier_arguments()[:2] + ["--rs", "50", "--temp", "27"], "required"),
    ],
)
def test_cli_failures(arguments, message):
    result = run_cli(*arguments)

    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr

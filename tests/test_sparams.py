import math

import numpy as np
import pytest
import skrf as rf

from conftest import write_wrdata
from dunwakelna import sparams
from dunwakelna.data import MeasurementError

ROOT_HALF = math.sqrt(0.5)


def split(ngspice, inp=1, outp=2, outn=3):
    data = ngspice("split3.cir", "split3.dat", IN=inp, OUTP=outp, OUTN=outn)
    return sparams.read_network(data)


def expected_k(through, s22, s11=0.0):
    # reciprocal two-port, S12 = S21 = through
    delta = s11 * s22 - through ** 2
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(through) ** 2)


# LIVE SPLIT

def test_split_single_ended(ngspice):
    network = split(ngspice)
    assert network.nports == 3
    assert np.all(np.abs(network.s[:, 0, 0]) < 1e-6)
    assert np.allclose(20 * np.log10(np.abs(network.s[:, 1, 0])), -20 * math.log10(2), atol=1e-4)
    assert np.allclose(network.s[:, 2, 2], 1 / 3, atol=1e-6)


def test_split_mixed_mode_matches_hand_values(ngspice):
    mixed = sparams.mixed_mode(split(ngspice))
    s = mixed.s
    assert np.allclose(mixed.z0[0].real, [50, 100, 25])
    assert np.allclose(s[:, 1, 0], 0.5 * ROOT_HALF, atol=1e-6)  # Sds21
    assert np.allclose(s[:, 0, 1], 0.5 * ROOT_HALF, atol=1e-6)  # Ssd12
    assert np.allclose(s[:, 2, 0], 0.5 * ROOT_HALF, atol=1e-6)  # Scs21
    assert np.allclose(s[:, 1, 1], 1 / 6, atol=1e-6)  # Sdd22
    assert np.allclose(s[:, 2, 2], 1 / 6, atol=1e-6)  # Scc33
    assert np.allclose(s[:, 1, 2], -1 / 6, atol=1e-6)  # Sdc23

    k, mu = sparams.stability(sparams.two_port(mixed))
    assert np.allclose(k, expected_k(0.5 * ROOT_HALF, 1 / 6), rtol=1e-6)
    assert np.allclose(mu, 1 / (1 / 6 + 1 / 8), rtol=1e-6)


def test_exchanged_outputs_flip_the_differential_sign(ngspice):
    mixed = sparams.mixed_mode(split(ngspice, outp=3, outn=2))
    s = mixed.s
    assert np.allclose(s[:, 1, 0], -0.5 * ROOT_HALF, atol=1e-6)
    assert np.allclose(s[:, 0, 1], -0.5 * ROOT_HALF, atol=1e-6)
    assert np.allclose(s[:, 2, 0], 0.5 * ROOT_HALF, atol=1e-6)
    assert np.allclose(s[:, 1, 1], 1 / 6, atol=1e-6)
    assert np.allclose(s[:, 1, 2], 1 / 6, atol=1e-6)
    k, _ = sparams.stability(sparams.two_port(mixed))
    assert np.allclose(k, expected_k(0.5 * ROOT_HALF, 1 / 6), rtol=1e-6)


def test_input_on_the_wrong_port_is_detected(ngspice, cli, tmp_path):
    network = split(ngspice, inp=3, outn=1)
    assert np.allclose(np.abs(network.s[:, 0, 0]), 1 / 3, atol=1e-6)
    with pytest.raises(MeasurementError, match="S12\\*S21 is zero"):
        sparams.stability(sparams.two_port(sparams.mixed_mode(network)))

    result, figures = cli("dunwakelna.sparams", tmp_path / "split3.dat",
                          "--s11-band", 0.3e9, 1.0e9, "--k-band", 10e6, 6e9)
    assert result.returncode != 0
    assert figures == {}


def test_cli_prints_both_figures(ngspice, cli, tmp_path):
    split(ngspice)
    result, figures = cli("dunwakelna.sparams", tmp_path / "split3.dat",
                          "--s11-band", 0.3e9, 1.0e9, "--k-band", 10e6, 6e9, "--mu")
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["s11_max_db", "k_min", "mu_min"]
    assert figures["s11_max_db"] < -60
    assert figures["k_min"] == pytest.approx(expected_k(0.5 * ROOT_HALF, 1 / 6), rel=1e-5)


def test_decade_sweep_short_of_the_band_fails(ngspice, tmp_path):
    split(ngspice)
    with pytest.raises(MeasurementError, match="outside the data"):
        sparams.figures(tmp_path / "split3.dat", (0.3e9, 1.0e9), (10e6, 7e9))


# WORST VALUE

def synthetic_split(path, through, s11):
    """Pad-like three-port with OUTN isolated behind 100 ohm, per-point S21 and S11."""
    count = len(through)
    s = np.zeros((count, 3, 3), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s[:, 0, 1] = through
    s[:, 2, 2] = 1 / 3
    names = ["frequency"]
    columns = [np.geomspace(1e6, 10e9, count)]
    for name in sparams.VECTORS:
        row, column = int(name[2]) - 1, int(name[4]) - 1
        names += [name, name]
        columns += [s[:, row, column].real, s[:, row, column].imag]
    write_wrdata(path, names, columns)
    return columns[0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_values_inside_the_bands(tmp_path, order):
    through = np.array([0.9, 0.5, 0.7, 0.6, 0.5, 0.9])[::order]
    s11 = np.array([0.9, 0.1, 0.3, 0.2, 0.1, 0.9])[::order]
    frequency = synthetic_split(tmp_path / "sp.dat", through, s11)
    band = (frequency[1], frequency[-2])
    values = sparams.figures(tmp_path / "sp.dat", band, band)
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-6)
    k = [expected_k(t * ROOT_HALF, 1 / 6, r) for t, r in zip(through[1:-1], s11[1:-1])]
    assert values["k_min"] == pytest.approx(min(k), rel=1e-6)
    assert min(k) == pytest.approx(expected_k(0.7 * ROOT_HALF, 1 / 6, 0.3))
    assert expected_k(0.9 * ROOT_HALF, 1 / 6, 0.9) < min(k)


def test_rollett_agrees_with_scikit_rf():
    generator = np.random.default_rng(7)
    s = 0.4 * (generator.standard_normal((20, 2, 2)) + 1j * generator.standard_normal((20, 2, 2)))
    k, _ = sparams.stability(s)
    reference = rf.Network(frequency=rf.Frequency.from_f(np.arange(1, 21) * 1e8, unit="Hz"), s=s)
    assert np.allclose(k, reference.stability)


# BAD FILES

def test_two_port_file_fails(tmp_path):
    names = ["frequency"] + [name for name in ["S_1_1", "S_1_2", "S_2_1", "S_2_2"] for _ in "ri"]
    write_wrdata(tmp_path / "sp.dat", names, [np.array([1e9, 2e9])] + [np.zeros(2)] * 8)
    with pytest.raises(MeasurementError, match="missing vectors S_1_3"):
        sparams.read_network(tmp_path / "sp.dat")


def test_real_columns_fail(tmp_path):
    names = ["frequency"] + sparams.VECTORS
    write_wrdata(tmp_path / "sp.dat", names, [np.array([1e9, 2e9])] + [np.zeros(2)] * 9)
    with pytest.raises(MeasurementError, match="not written as complex"):
        sparams.read_network(tmp_path / "sp.dat")

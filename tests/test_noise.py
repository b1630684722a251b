import math

import numpy as np
import pytest

from conftest import write_wrdata
from dunwakelna import noise
from dunwakelna.data import MeasurementError

PAD_LOSS = 4.0  # 150, 37.5, 150 ohm pi pad, exactly 6.02 dB in 50 ohm
T0_CELSIUS = 290.0 - 273.15


def expected_nf_db(temp_c):
    return 10 * math.log10(1 + (PAD_LOSS - 1) * (temp_c + 273.15) / 290.0)


# LIVE PAD

@pytest.mark.parametrize("temp_c", [T0_CELSIUS, 85.0, -40.0])
def test_pad_noise_figure_follows_loss_and_temperature(ngspice, temp_c):
    data = ngspice("pad_noise.cir", "pad_noise.dat", TEMP=temp_c)
    frequency, nf_db = noise.noise_figure(data, temp_c, 50.0)
    assert len(frequency) == 61
    assert frequency[0] == pytest.approx(0.4e9) and frequency[-1] == pytest.approx(1.0e9)
    assert np.all(np.abs(nf_db - expected_nf_db(temp_c)) < 0.05)


def test_pad_at_t0_reads_its_loss(ngspice):
    data = ngspice("pad_noise.cir", "pad_noise.dat", TEMP=T0_CELSIUS)
    value = noise.max_noise_figure(data, T0_CELSIUS, 50.0, 0.4e9, 1.0e9)
    assert value == pytest.approx(10 * math.log10(PAD_LOSS), abs=0.05)


def test_wrong_temperature_is_visible(ngspice):
    data = ngspice("pad_noise.cir", "pad_noise.dat", TEMP=85.0)
    value = noise.max_noise_figure(data, T0_CELSIUS, 50.0, 0.4e9, 1.0e9)
    assert value - expected_nf_db(85.0) > 0.15


def test_wrong_source_resistance_is_visible(ngspice):
    data = ngspice("pad_noise.cir", "pad_noise.dat", TEMP=27.0)
    value = noise.max_noise_figure(data, 27.0, 100.0, 0.4e9, 1.0e9)
    assert expected_nf_db(27.0) - value > 2.0
    with pytest.raises(MeasurementError, match="below the noise"):
        noise.noise_figure(data, 27.0, 400.0)


def test_cli_prints_named_figure(ngspice, cli):
    data = ngspice("pad_noise.cir", "pad_noise.dat", TEMP=27.0)
    result, figures = cli("dunwakelna.noise", data, "--temp", 27, "--rs", 50,
                          "--band", 0.4e9, 1.0e9, "--name", "nf_cc_max_db")
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["nf_cc_max_db"]
    assert figures["nf_cc_max_db"] == pytest.approx(expected_nf_db(27.0), abs=0.05)


# WORST VALUE AND BANDS

def synthetic_noise(path, factors, temp_c=27.0, rs=50.0):
    frequency = np.linspace(0.3e9, 1.1e9, len(factors))
    temp_k = temp_c + 273.15
    inoise = np.sqrt(4 * noise.BOLTZMANN * rs * (temp_k + (np.asarray(factors) - 1) * 290.0))
    write_wrdata(path, ["frequency", "onoise_spectrum", "inoise_spectrum"],
                 [frequency, inoise / 4, inoise])
    return frequency


@pytest.mark.parametrize("order", [1, -1])
def test_max_picks_the_worst_point_inside_the_band(tmp_path, order):
    factors = np.array([9.0, 2.0, 3.0, 5.0, 2.5, 1.5, 1.2, 1.1, 9.0])[::order]
    frequency = synthetic_noise(tmp_path / "noise.dat", factors)
    assert frequency[1] == pytest.approx(0.4e9) and frequency[-2] == pytest.approx(1.0e9)
    value = noise.max_noise_figure(tmp_path / "noise.dat", 27.0, 50.0, 0.4e9, 1.0e9)
    assert value == pytest.approx(10 * math.log10(5.0), abs=1e-6)


def test_band_outside_the_data_fails(tmp_path):
    synthetic_noise(tmp_path / "noise.dat", [2.0] * 9)
    with pytest.raises(MeasurementError, match="outside the data"):
        noise.max_noise_figure(tmp_path / "noise.dat", 27.0, 50.0, 0.2e9, 1.0e9)


def test_band_between_points_fails(tmp_path):
    synthetic_noise(tmp_path / "noise.dat", [2.0] * 9)
    with pytest.raises(MeasurementError, match="no data point"):
        noise.max_noise_figure(tmp_path / "noise.dat", 27.0, 50.0, 0.41e9, 0.49e9)


def test_reversed_band_fails(tmp_path):
    synthetic_noise(tmp_path / "noise.dat", [2.0] * 9)
    with pytest.raises(MeasurementError, match="not a valid interval"):
        noise.max_noise_figure(tmp_path / "noise.dat", 27.0, 50.0, 1.0e9, 0.4e9)


# BAD FILES

def test_missing_file_fails(tmp_path, cli):
    result, figures = cli("dunwakelna.noise", tmp_path / "absent.dat", "--temp", 27,
                          "--band", 0.4e9, 1.0e9)
    assert result.returncode != 0
    assert figures == {}
    assert "not found" in result.stderr


def test_garbled_file_fails(tmp_path, cli):
    path = tmp_path / "noise.dat"
    synthetic_noise(path, [2.0] * 9)
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e+08", "e+O8", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = cli("dunwakelna.noise", path, "--temp", 27, "--band", 0.4e9, 1.0e9)
    assert result.returncode != 0
    assert figures == {}
    assert "not a number" in result.stderr

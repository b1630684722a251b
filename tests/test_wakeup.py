import math

import numpy as np
import pytest

from conftest import write_wrdata
from dunwakelna import wakeup
from dunwakelna.data import MeasurementError

FREQUENCY = 0.9e9
EMF = 1e-3
GAIN_DB = 12.0
T_PD = 100e-9
T_END = 900e-9
IDD = -4.0e-3
WINDOW = 4 / FREQUENCY


def write_run(path, gain_db, idd=IDD, largest_step=20e-12, exchange=False):
    """Transient file like the wake-up bench writes, with the gain in dB given against time."""
    generator = np.random.default_rng(3)
    steps = generator.uniform(largest_step / 2, largest_step, int(2 * T_END / largest_step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < T_END], T_END)
    since_pd = np.maximum(time - T_PD, 0)

    amplitude = 10 ** (gain_db(time) / 20) * EMF / 2
    offset = 2e-3 * (1 - np.exp(-since_pd / 100e-9))
    differential = amplitude * np.sin(2 * math.pi * FREQUENCY * time + 0.3) + offset
    common = 0.9 + 0.05 * np.exp(-time / 50e-9)
    supply = np.where(time < T_PD, 0.0, idd * (1 - np.exp(-since_pd / 30e-9)))
    outp, outn = common + differential / 2, common - differential / 2
    if exchange:
        outp, outn = outn, outp
    write_wrdata(path, ["time", "v(outp)", "v(outn)", "i(vdd)"], [time, outp, outn, supply])
    return path


def switched(delay, before=GAIN_DB - 40):
    return lambda time: np.where(time >= T_PD + delay, GAIN_DB, before)


def run_cli(cli, path, reference_db=GAIN_DB, reference_idd=IDD):
    return cli("dunwakelna.wakeup", path, "--t-pd", T_PD, "--emf", EMF, "--freq", FREQUENCY,
               "--ref-gain-db", reference_db, "--ref-idd", reference_idd)


# SYNTHETIC RUNS

@pytest.mark.parametrize("delay", [301.7e-9, 40e-9])
def test_switched_tone_gives_delay_and_gain(tmp_path, cli, delay):
    path = write_run(tmp_path / "wake.dat", switched(delay))
    result, figures = run_cli(cli, path)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["t_wake_ns", "gain_db"]
    assert delay * 1e9 <= figures["t_wake_ns"] <= (delay + WINDOW) * 1e9
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.02)


def test_exchanged_outputs_read_the_same(tmp_path, cli):
    normal = run_cli(cli, write_run(tmp_path / "normal.dat", switched(301.7e-9)))[1]
    exchanged = run_cli(cli, write_run(tmp_path / "exchanged.dat", switched(301.7e-9),
                                       exchange=True))[1]
    assert exchanged == pytest.approx(normal, abs=1e-6)


def test_slow_tail_does_not_pass(tmp_path, cli):
    tau = (T_END - T_PD) / math.log(4)  # still 1.5 dB short at the end
    path = write_run(tmp_path / "wake.dat",
                     lambda time: GAIN_DB - 6 * np.exp(-np.maximum(time - T_PD, 0) / tau))
    result, figures = run_cli(cli, path)
    assert result.returncode != 0
    assert figures == {}


def test_late_settling_gives_no_wake_time(tmp_path, cli):
    path = write_run(tmp_path / "wake.dat", switched(T_END - T_PD - 50e-9, before=GAIN_DB - 3))
    result, figures = run_cli(cli, path)
    assert result.returncode != 0
    assert "t_wake_ns" not in figures


def test_circuit_that_never_wakes_gives_no_figure(tmp_path, cli):
    path = write_run(tmp_path / "wake.dat", lambda time: np.full_like(time, GAIN_DB - 30))
    result, figures = run_cli(cli, path)
    assert result.returncode != 0
    assert figures == {}
    assert "t_wake_ns" not in result.stdout


def test_gain_off_the_reference_withholds_gain(tmp_path, cli):
    path = write_run(tmp_path / "wake.dat", switched(301.7e-9))
    result, figures = run_cli(cli, path, reference_db=GAIN_DB + 0.5)
    assert result.returncode != 0
    assert list(figures) == ["t_wake_ns"]
    result, figures = run_cli(cli, path, reference_db=GAIN_DB + 0.1)
    assert result.returncode == 0
    assert list(figures) == ["t_wake_ns", "gain_db"]


@pytest.mark.parametrize("reference_idd", [1.05 * IDD, 0.95 * IDD, -IDD])
def test_supply_current_off_fails(tmp_path, cli, reference_idd):
    path = write_run(tmp_path / "wake.dat", switched(301.7e-9))
    result, figures = run_cli(cli, path, reference_idd=reference_idd)
    assert result.returncode != 0
    assert figures == {}
    assert "supply current" in result.stderr


def test_supply_current_within_tolerance_passes(tmp_path, cli):
    path = write_run(tmp_path / "wake.dat", switched(301.7e-9))
    result, figures = run_cli(cli, path, reference_idd=1.01 * IDD)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"t_wake_ns", "gain_db"}


def test_reference_file(tmp_path, cli):
    path = write_run(tmp_path / "wake.dat", switched(301.7e-9))
    reference = write_wrdata(tmp_path / "wake_ref.dat", ["frequency", "gain_ref_db", "idd_ref"],
                             [[FREQUENCY], [GAIN_DB], [IDD]])
    result, figures = cli("dunwakelna.wakeup", path, "--t-pd", T_PD, "--emf", EMF,
                          "--ref", reference)
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(GAIN_DB, abs=0.02)


def test_coarse_time_step_fails(tmp_path):
    path = write_run(tmp_path / "wake.dat", switched(301.7e-9), largest_step=200e-12)
    time, signal, supply = wakeup.read_transient(path)
    with pytest.raises(MeasurementError, match="maximum step"):
        wakeup.measure(time, signal, supply, T_PD, FREQUENCY, EMF, GAIN_DB, IDD)


def test_pd_edge_outside_the_run_fails(tmp_path):
    path = write_run(tmp_path / "wake.dat", switched(301.7e-9))
    time, signal, supply = wakeup.read_transient(path)
    with pytest.raises(MeasurementError, match="outside the run"):
        wakeup.measure(time, signal, supply, 2 * T_END, FREQUENCY, EMF, GAIN_DB, IDD)


# LIVE BEHAVIOURAL DECK

def test_behavioural_deck(ngspice, cli, tmp_path):
    data = ngspice("wake_behavioural.cir", "wake.dat")
    result, figures = cli("dunwakelna.wakeup", data, "--t-pd", 200e-9, "--emf", 1e-3,
                          "--ref", tmp_path / "wake_ref.dat")
    assert result.returncode == 0, result.stderr

    # 50 ns RC after a 1 ns PD ramp, 1 dB is reached at ln(1 / (1 - 10^(-1/20))) time constants
    settle = 0.5e-9 + 50e-9 * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert settle * 1e9 <= figures["t_wake_ns"] <= (settle + WINDOW) * 1e9
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4), abs=0.01)

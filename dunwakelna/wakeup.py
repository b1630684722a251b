import argparse
import math
import sys

import numpy as np

from dunwakelna.data import MeasurementError, figure_line, read_wrdata, run

SETTLE_DB = 1.0
GAIN_TOLERANCE_DB = 0.2
CURRENT_TOLERANCE = 0.02
MIN_SAMPLES_PER_PERIOD = 8
AMPLITUDE_FLOOR = 1e-30


def read_transient(path, outp="v(outp)", outn="v(outn)", supply="i(vdd)"):
    time, vectors = read_wrdata(path, "time", [outp, outn, supply])
    return time, vectors[outp] - vectors[outn], vectors[supply]


def read_reference(path):
    """Gain in dB and supply current that the deck wrote from its .ac and .op runs."""
    _, vectors = read_wrdata(path, "frequency", ["gain_ref_db", "idd_ref"])
    if len(vectors["gain_ref_db"]) != 1:
        raise MeasurementError(f"{path}: expected one row, got {len(vectors['gain_ref_db'])}")
    return float(vectors["gain_ref_db"][0]), float(vectors["idd_ref"][0])


# TONE FIT

def _weights(time):
    # Trapezoid weights make the fit a time integral on ngspice's uneven steps.
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def tone_amplitude(time, signal, frequency):
    """Least-squares amplitude of a tone at a known frequency.

    A constant and a ramp are fitted with it, because the output common mode
    and offset still drift while the circuit wakes.
    """
    if len(time) < 4:
        raise MeasurementError("too few samples for a tone fit")
    omega = 2 * math.pi * frequency
    centre = (time[0] + time[-1]) / 2
    span = max(time[-1] - time[0], 1e-30)
    basis = np.column_stack([
        np.ones_like(time),
        (time - centre) / span,
        np.cos(omega * time),
        np.sin(omega * time),
    ])
    root = np.sqrt(_weights(time))
    solution, *_ = np.linalg.lstsq(basis * root[:, None], signal * root, rcond=None)
    return math.hypot(solution[2], solution[3])


def _window(time, start, stop, periods):
    first, last = np.searchsorted(time, [start, stop], side="left")
    if last < len(time) and time[last] == stop:
        last += 1
    needed = MIN_SAMPLES_PER_PERIOD * periods
    if last - first < needed:
        raise MeasurementError(
            f"{last - first} samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
            f"need {needed}; set the transient's maximum step")
    return slice(first, last)


def gain_track(time, signal, frequency, emf, start, periods=4):
    """Gain in dB over windows of whole periods that step by one period from start.

    Each value is stamped at the centre of its window.
    """
    period = 1 / frequency
    width = periods * period
    count = int(math.floor((time[-1] - start - width) / period * (1 + 1e-9))) + 1
    if count < 1:
        raise MeasurementError("the run ends less than one fit window after PD falls")
    centres = np.empty(count)
    gains = np.empty(count)
    for index in range(count):
        low = start + index * period
        inside = _window(time, low, low + width, periods)
        amplitude = tone_amplitude(time[inside], signal[inside], frequency)
        centres[index] = low + width / 2
        gains[index] = 20 * math.log10(max(amplitude, AMPLITUDE_FLOOR) / (emf / 2))
    return centres, gains


def settled_gain(time, signal, frequency, emf, hold):
    """Gain in dB over the whole periods that fit in the last hold seconds."""
    periods = int(math.floor(hold * frequency * (1 + 1e-9)))
    if periods < 1:
        raise MeasurementError("the final window is shorter than one period")
    low = time[-1] - periods / frequency
    inside = _window(time, low, time[-1], periods)
    amplitude = tone_amplitude(time[inside], signal[inside], frequency)
    return 20 * math.log10(max(amplitude, AMPLITUDE_FLOOR) / (emf / 2))


def mean_over_end(time, values, hold):
    low = time[-1] - hold
    inside = time >= low
    if inside.sum() < 2:
        raise MeasurementError("fewer than two samples in the final window")
    selected_time = time[inside]
    selected = values[inside]
    area = np.sum((selected[1:] + selected[:-1]) * np.diff(selected_time)) / 2
    return area / (selected_time[-1] - selected_time[0])


# WAKE-UP

def wake_time(centres, gains, reference_db, t_pd, run_end, hold):
    """Time from PD falling until the gain is within SETTLE_DB of the reference for good.

    Returns None when the gain is outside at the last window, or when it has
    held for less than hold seconds before the end of the run.
    """
    outside = np.abs(gains - reference_db) > SETTLE_DB
    if outside[-1]:
        return None
    late = np.nonzero(outside)[0]
    first_good = late[-1] + 1 if late.size else 0
    settled_at = centres[first_good]
    if run_end - settled_at < hold * (1 - 1e-9):
        return None
    return settled_at - t_pd


def measure(time, signal, supply, t_pd, frequency, emf, reference_db, reference_idd,
            periods=4, hold=100e-9):
    """Figures and failure messages for one wake-up run."""
    if not emf > 0 or not frequency > 0:
        raise MeasurementError("EMF and frequency must be positive")
    if not time[0] <= t_pd < time[-1]:
        raise MeasurementError(f"PD falls at {t_pd * 1e9:g} ns, outside the run "
                               f"[{time[0] * 1e9:g}, {time[-1] * 1e9:g}] ns")
    if time[-1] - t_pd < hold:
        raise MeasurementError("the run ends less than the final window after PD falls")
    if reference_idd == 0:
        raise MeasurementError("the reference supply current is zero")

    figures = {}
    failures = []

    idd = mean_over_end(time, supply, hold)
    error = abs(idd - reference_idd) / abs(reference_idd)
    if error > CURRENT_TOLERANCE:
        failures.append(f"supply current {idd:.6g} A over the final window differs from "
                        f"the operating point {reference_idd:.6g} A by {100 * error:.2f}%")
        return figures, failures

    centres, gains = gain_track(time, signal, frequency, emf, t_pd, periods)
    delay = wake_time(centres, gains, reference_db, t_pd, time[-1], hold)
    if delay is None:
        failures.append(f"the gain does not stay within {SETTLE_DB} dB of {reference_db:.3f} dB "
                        f"for the last {hold * 1e9:g} ns (last window {gains[-1]:.3f} dB)")
    else:
        figures["t_wake_ns"] = delay * 1e9

    gain = settled_gain(time, signal, frequency, emf, hold)
    if abs(gain - reference_db) > GAIN_TOLERANCE_DB:
        failures.append(f"final gain {gain:.3f} dB is more than {GAIN_TOLERANCE_DB} dB "
                        f"from the reference {reference_db:.3f} dB")
    else:
        figures["gain_db"] = gain
    return figures, failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dunwakelna.wakeup",
        description="Wake-up time and settled gain from an ngspice transient wrdata file.")
    parser.add_argument("file", help="wrdata file with time, OUTP, OUTN and supply current")
    parser.add_argument("--t-pd", type=float, required=True, help="time PD falls, s")
    parser.add_argument("--emf", type=float, required=True, help="source EMF amplitude, V peak")
    parser.add_argument("--freq", type=float, default=0.9e9, help="tone frequency, Hz")
    parser.add_argument("--ref", help="wrdata file with gain_ref_db and idd_ref")
    parser.add_argument("--ref-gain-db", type=float, help="reference gain, dB")
    parser.add_argument("--ref-idd", type=float, help="reference supply current, A, same sign as the transient")
    parser.add_argument("--periods", type=int, default=4, help="tone periods per fit window")
    parser.add_argument("--hold", type=float, default=100e-9, help="final window, s")
    parser.add_argument("--outp", default="v(outp)")
    parser.add_argument("--outn", default="v(outn)")
    parser.add_argument("--supply", default="i(vdd)")
    args = parser.parse_args(argv)

    if args.ref:
        if args.ref_gain_db is not None or args.ref_idd is not None:
            parser.error("give either --ref or --ref-gain-db with --ref-idd")
        reference_db, reference_idd = read_reference(args.ref)
    elif args.ref_gain_db is None or args.ref_idd is None:
        parser.error("give --ref, or both --ref-gain-db and --ref-idd")
    else:
        reference_db, reference_idd = args.ref_gain_db, args.ref_idd
    if args.periods < 1:
        parser.error("--periods must be at least 1")

    time, signal, supply = read_transient(args.file, args.outp, args.outn, args.supply)
    figures, failures = measure(time, signal, supply, args.t_pd, args.freq, args.emf,
                                reference_db, reference_idd, args.periods, args.hold)
    for name in ("t_wake_ns", "gain_db"):
        if name in figures:
            print(figure_line(name, figures[name]))
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    run(main)

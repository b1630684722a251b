import argparse

import numpy as np

from dunwakelna.data import MeasurementError, band_max, figure_line, read_wrdata, run

BOLTZMANN = 1.380649e-23
T0 = 290.0
ZERO_CELSIUS = 273.15
SOURCE_TOLERANCE = 1e-6  # relative, covers the nine digits that wrdata keeps


def read_noise(path):
    """Frequency and input-referred noise density (V/sqrt(Hz)) at the source EMF.

    The bench must drive the input from a plain voltage source in series with
    a resistor of Rs. The z0 of a portnum source is noiseless in .noise, so
    with one the source noise is missing and the NF reads low.
    """
    frequency, vectors = read_wrdata(path, "frequency", ["onoise_spectrum", "inoise_spectrum"])
    inoise = vectors["inoise_spectrum"]
    if np.any(inoise <= 0) or np.any(vectors["onoise_spectrum"] <= 0):
        raise MeasurementError(f"{path}: noise density is zero or negative")
    return frequency, inoise


def noise_factor(inoise, temp_c, rs):
    """Noise factor with the source at T0, from the noise density at the source EMF.

    The simulated source resistor is noisy at the circuit temperature, so its
    own share is taken out and replaced by its share at T0.
    """
    temp_k = temp_c + ZERO_CELSIUS
    if not temp_k > 0:
        raise MeasurementError(f"temperature {temp_c} C is below absolute zero")
    if not rs > 0:
        raise MeasurementError(f"source resistance {rs} must be positive")
    source = 4 * BOLTZMANN * temp_k * rs
    excess = np.asarray(inoise, dtype=float) ** 2 - source
    if np.any(excess < -SOURCE_TOLERANCE * source):
        raise MeasurementError(
            f"input noise is below the noise of {rs:g} ohm at {temp_c:g} C; "
            "check the source resistance and the temperature")
    return 1 + np.maximum(excess, 0) / (4 * BOLTZMANN * T0 * rs)


def noise_figure(path, temp_c, rs=50.0):
    frequency, inoise = read_noise(path)
    return frequency, 10 * np.log10(noise_factor(inoise, temp_c, rs))


def max_noise_figure(path, temp_c, rs, f_low, f_high):
    frequency, nf_db = noise_figure(path, temp_c, rs)
    value, _ = band_max(frequency, nf_db, f_low, f_high, label="NF band")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dunwakelna.noise",
        description="Maximum noise figure over a band from an ngspice .noise wrdata file.")
    parser.add_argument("file", help="wrdata file with frequency, onoise_spectrum, inoise_spectrum")
    parser.add_argument("--temp", type=float, required=True,
                        help="circuit temperature in degrees Celsius, as in .temp")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in ohm")
    parser.add_argument("--band", type=float, nargs=2, required=True, metavar=("F_LOW", "F_HIGH"))
    parser.add_argument("--name", default="nf_max_db", help="figure name to print")
    args = parser.parse_args(argv)

    value = max_noise_figure(args.file, args.temp, args.rs, *args.band)
    print(figure_line(args.name, value))
    return 0


if __name__ == "__main__":
    run(main)

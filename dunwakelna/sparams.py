import argparse

import numpy as np
import skrf as rf

from dunwakelna.data import MeasurementError, band_max, band_min, figure_line, read_wrdata, run

PORTS = 3  # 1 input, 2 OUTP, 3 OUTN
VECTORS = [f"S_{row}_{column}" for row in range(1, PORTS + 1) for column in range(1, PORTS + 1)]
MAGNITUDE_FLOOR = 1e-15  # keeps an ideal match finite in dB


def read_network(path, z0=50.0):
    frequency, vectors = read_wrdata(path, "frequency", VECTORS, complex_values=True)
    s = np.empty((len(frequency), PORTS, PORTS), dtype=complex)
    for row in range(PORTS):
        for column in range(PORTS):
            s[:, row, column] = vectors[f"S_{row + 1}_{column + 1}"]
    network = rf.Network(frequency=rf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0)
    network.name = str(path)
    return network


def mixed_mode(network):
    """Mixed-mode network with ports (single-ended input, differential, common).

    The differential wave is OUTP minus OUTN, referred to twice the port
    impedance, and the common wave to half of it.
    """
    if network.nports != PORTS:
        raise MeasurementError(f"expected a {PORTS}-port network, got {network.nports} ports")
    mixed = network.copy()

    # se2gmm pairs the first two ports and keeps the last one single-ended
    mixed.renumber([0, 1, 2], [2, 0, 1])
    mixed.se2gmm(p=1)
    mixed.renumber([0, 1, 2], [1, 2, 0])
    return mixed


def two_port(mixed):
    """Single-ended input to differential output, common mode terminated."""
    return mixed.s[:, :2, :2]


def stability(s):
    """Rollett K and the input-side mu of two-port S matrices (f x 2 x 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasurementError("S12*S21 is zero, so K is undefined (check the port order)")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    return k, mu


def magnitude_db(values):
    return 20 * np.log10(np.maximum(np.abs(values), MAGNITUDE_FLOOR))


def figures(path, s11_band, k_band, z0=50.0):
    network = read_network(path, z0)
    frequency = network.f
    s = two_port(mixed_mode(network))
    k, mu = stability(s)
    s11_max, _ = band_max(frequency, magnitude_db(s[:, 0, 0]), *s11_band, label="S11 band")
    k_min, _ = band_min(frequency, k, *k_band, label="K band")
    mu_min, _ = band_min(frequency, mu, *k_band, label="K band")
    return {"s11_max_db": s11_max, "k_min": k_min, "mu_min": mu_min}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dunwakelna.sparams",
        description="S11 and stability of the single-ended to differential two-port "
                    "from a three-port ngspice .sp wrdata file.")
    parser.add_argument("file", help="wrdata file with frequency and S_1_1 to S_3_3")
    parser.add_argument("--s11-band", type=float, nargs=2, required=True, metavar=("F_LOW", "F_HIGH"))
    parser.add_argument("--k-band", type=float, nargs=2, required=True, metavar=("F_LOW", "F_HIGH"))
    parser.add_argument("--z0", type=float, default=50.0, help="port impedance in ohm")
    parser.add_argument("--mu", action="store_true", help="also print mu_min")
    args = parser.parse_args(argv)

    values = figures(args.file, args.s11_band, args.k_band, args.z0)
    names = ["s11_max_db", "k_min"] + (["mu_min"] if args.mu else [])
    lines = [figure_line(name, values[name]) for name in names]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    run(main)

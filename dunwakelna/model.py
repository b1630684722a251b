import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dunwakelna import blocks
from dunwakelna.data import MeasurementError, read_wrdata, run
from dunwakelna.noise import noise_figure
from dunwakelna.deck import simulate

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
MID_BAND = 0.65e9
IIP3_FREQUENCY = 0.9e9
TONE_SPACING = 20e6
GAIN_BAND = np.linspace(0.3e9, 1.0e9, 71)
REPORTED = (0.3e9, 0.4e9, 0.65e9, 0.9e9, 1.0e9)
NODES = blocks.SIGNAL_NETS
GROUND = "0"


@dataclass
class Parameters:
    devices: dict      # blocks.Device by name, at the code that they were read at
    codes: dict        # code -> {"m3": Device, "m4": Device}
    resistors: dict    # ohm
    capacitors: dict   # farad
    wires: dict        # (net, net) -> farad
    pad: np.ndarray    # admittance of pad and choke at each of frequencies
    mixer: np.ndarray  # admittance of one mixer input with the other grounded
    frequencies: np.ndarray
    temp_c: float
    supply_ma: float   # at code 8, from the operating point that the devices were read at


class Network:
    """Node equations Y v = j of the small-signal circuit, one frequency at a time."""

    def __init__(self, omega):
        self.omega = omega
        self.index = {node: number for number, node in enumerate(NODES)}
        self.matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)

    def _add(self, row, column, value):
        if row in self.index and column in self.index:
            self.matrix[self.index[row], self.index[column]] += value

    def admittance(self, a, b, value):
        self._add(a, a, value)
        self._add(b, b, value)
        self._add(a, b, -value)
        self._add(b, a, -value)

    def resistor(self, a, b, ohms):
        self.admittance(a, b, 1 / ohms)

    def capacitor(self, a, b, farads):
        self.admittance(a, b, 1j * self.omega * farads)

    def transconductance(self, into, out_of, plus, minus, value):
        """A current value (v(plus) - v(minus)) that leaves node into and enters node out_of."""
        for node, sign in ((into, 1), (out_of, -1)):
            self._add(node, plus, sign * value)
            self._add(node, minus, -sign * value)

    def device(self, drain, gate, source, bulk, fet):
        self.transconductance(drain, source, gate, source, fet.gm)
        self.transconductance(drain, source, drain, source, fet.gds)
        self.transconductance(drain, source, bulk, source, fet.gmbs)
        self.capacitor(gate, source, fet.cgs)
        self.capacitor(gate, drain, fet.cgd)
        self.capacitor(gate, bulk, fet.cgb)
        self.capacitor(drain, bulk, fet.cdb)
        self.capacitor(source, bulk, fet.csb)

    def solve(self, currents):
        vector = np.zeros(len(NODES), dtype=complex)
        for node, value in currents.items():
            vector[self.index[node]] += value
        return dict(zip(NODES, np.linalg.solve(self.matrix, vector)))


# CONNECTIONS
# Supplies, bias lines and the switches' gates are AC ground.
TERMINALS = {
    "m1": ("xcg_d1", "xcg_g1", "rfin", GROUND),
    "mc1": ("x", GROUND, "xcg_d1", GROUND),
    "m2": ("y", "xcs_g2", GROUND, GROUND),
    "m2p": ("y", "xcs_g2p", GROUND, GROUND),
    "m3": ("outn", "xcomb_g3", "xcomb_s3", GROUND),
    "m4": ("outp", "xcomb_g4", "xcomb_s4", GROUND),
}


def _ground(net):
    return net if net in NODES else GROUND


def _devices(parameters, code):
    devices = dict(parameters.devices)
    devices.update(parameters.codes[code])
    return devices


def network(parameters, frequency, code=8):
    omega = 2 * math.pi * frequency
    net = Network(omega)
    devices = _devices(parameters, code)
    index = int(np.argmin(abs(parameters.frequencies - frequency)))
    if abs(parameters.frequencies[index] - frequency) > 1e3:
        raise MeasurementError(f"the surroundings were not simulated at {frequency:g} Hz")

    # SOURCE, PAD AND CHOKE
    net.resistor("rfin", GROUND, RS)
    net.admittance("rfin", GROUND, parameters.pad[index])

    # STAGE 1: M1 common gate with its cascode, M2 and M2P common source
    for name, terminals in TERMINALS.items():
        net.device(*terminals, devices[name])
    for name, nets in blocks.RESISTORS.items():
        net.resistor(*(_ground(node) for node in sorted(nets)), parameters.resistors[name])
    for name, nets in blocks.CAPACITORS.items():
        net.capacitor(*(_ground(node) for node in sorted(nets)), parameters.capacitors[name])

    # WIRING
    for (a, b), value in parameters.wires.items():
        net.capacitor(a, b, value)

    # MIXER INPUT
    mixer = parameters.mixer[index]
    conductance, capacitance = mixer.real, mixer.imag / omega
    net.admittance("outp", "outn", conductance)
    net.capacitor("outp", GROUND, capacitance)
    net.capacitor("outn", GROUND, capacitance)
    return net


# GAIN
# The source is a Norton current EMF/Rs into RFIN; gain is the differential output over EMF/2.

def response(parameters, frequency, code=8, currents=None):
    net = network(parameters, frequency, code)
    return net.solve(currents or {"rfin": 1 / RS})


def gain_db(parameters, frequency, code=8):
    voltages = response(parameters, frequency, code)
    return 20 * math.log10(abs(2 * (voltages["outp"] - voltages["outn"])))


def transfer(net, into, out_of):
    """Differential output for a unit current that enters one node and leaves another."""
    currents = {}
    for node, sign in ((into, 1), (out_of, -1)):
        if node in NODES:
            currents[node] = currents.get(node, 0) + sign
    if not currents:
        return 0.0
    voltages = net.solve(currents)
    return voltages["outp"] - voltages["outn"]


# NOISE
# Every source is a current between two nodes. The source resistor counts at T0 and the rest
# at the circuit's temperature, as in the noise bench.

def noise_sources(parameters, code=8):
    kt = BOLTZMANN * (parameters.temp_c + 273.15)
    devices = _devices(parameters, code)
    sources = []
    for name, (drain, _, source, _) in TERMINALS.items():
        sources.append((name, drain, source, devices[name].noise))
    for name, nets in blocks.RESISTORS.items():
        a, b = (_ground(node) for node in sorted(nets))
        sources.append((name, a, b, 4 * kt / parameters.resistors[name]))
    return sources


def noise_contributions(parameters, frequency, code=8):
    net = network(parameters, frequency, code)
    kt = BOLTZMANN * (parameters.temp_c + 273.15)
    index = int(np.argmin(abs(parameters.frequencies - frequency)))
    source = abs(transfer(net, "rfin", GROUND)) ** 2 * 4 * BOLTZMANN * T0 / RS
    shares = {"choke": abs(transfer(net, "rfin", GROUND)) ** 2 * 4 * kt * parameters.pad[index].real}
    for name, a, b, density in noise_sources(parameters, code):
        shares[name] = abs(transfer(net, a, b)) ** 2 * density
    return source, shares


def noise_figure_db(parameters, frequency, code=8):
    source, shares = noise_contributions(parameters, frequency, code)
    return 10 * math.log10(1 + sum(shares.values()) / source)


# THIRD ORDER
# Each device's drain current is a1 u + a2 u^2 + a3 u^3 of its control voltage u, which the
# linear network gives per volt of EMF. Two equal tones of EMF amplitude A near f give each device
# a current at 2f1 - f2 of
#   3/4 a3 |u|^2 u A^3                       from its own cube, and
#   a2 (u v_diff + u* v_sum) A^3             from its square, mixing its tone with the
#                                            second-order voltages at f1 - f2 and 2f1,
# where v_diff and v_sum are the control voltages that every device's a2 |u|^2 and a2 u^2 / 2 make
# through the network at the tone spacing and at 2f. Each current reaches the output as the
# device's noise does. Products of higher order are left out.

def control_voltage(voltages, name):
    drain, gate, source, _ = TERMINALS[name]
    value = lambda node: voltages.get(node, 0.0)
    if name == "m1":
        return value(source)
    return value(gate) - value(source)


def second_order_voltages(parameters, frequency, sources, code=8):
    """Every device's control voltage at frequency for the second-order currents in sources."""
    net = network(parameters, frequency, code)
    currents = {}
    for name, value in sources.items():
        drain, _, source, _ = TERMINALS[name]
        for node, sign in ((drain, -1), (source, 1)):
            if node in NODES:
                currents[node] = currents.get(node, 0) + sign * value
    voltages = net.solve(currents) if currents else {}
    return {name: control_voltage(voltages, name) for name in TERMINALS}


def iip3_dbm(parameters, frequency=IIP3_FREQUENCY, code=8):
    net = network(parameters, frequency, code)
    voltages = net.solve({"rfin": 1 / RS})
    fundamental = voltages["outp"] - voltages["outn"]
    devices = _devices(parameters, code)
    control = {name: control_voltage(voltages, name) for name in TERMINALS}
    difference = second_order_voltages(parameters, TONE_SPACING,
                                       {name: devices[name].a2 * abs(control[name]) ** 2 for name in TERMINALS}, code)
    double = second_order_voltages(parameters, 2 * frequency,
                                   {name: devices[name].a2 * control[name] ** 2 / 2 for name in TERMINALS}, code)
    third = 0j
    for name, (drain, _, source, _) in TERMINALS.items():
        device, u = devices[name], control[name]
        current = 0.75 * device.a3 * abs(u) ** 2 * u + device.a2 * (u * difference[name] + np.conj(u) * double[name])
        third += transfer(net, source, drain) * current
    if third == 0:
        raise MeasurementError("the model has no third-order term")
    emf = math.sqrt(abs(fundamental) / abs(third))
    return 10 * math.log10(emf ** 2 / (8 * RS) / 1e-3)


def cancellation_ratio(parameters):
    """GY' over gm2 Rs GX': the M1 channel noise leaves as common mode at 1."""
    devices = parameters.devices
    resistors = parameters.resistors
    gx = 1 / resistors["rl1"] + 1 / resistors["rs4"]
    gy = 1 / resistors["rl2"] + 1 / resistors["rs3"] + devices["m2"].gds + devices["m2p"].gds
    return gy / ((devices["m2"].gm + devices["m2p"].gm) * RS * gx)


# BLOCK SIMULATIONS

def characterise(folder, netlist_text, codes=range(16), vdd=None, temp=None, noise_and_distortion=True, header=None):
    # header replaces the corner's models (default $SIGNOFF_HEADER), and vdd and temp override
    # its supply and temperature, as the tester does
    # every device is read at code 8, and only the combiner at the other codes
    codes = sorted(set(codes) | {8})
    elements, wires = blocks.flatten_core(netlist_text)
    groups = blocks.device_groups(elements)
    table = blocks.operating_point(folder, groups, codes, vdd=vdd, temp=temp, header=header)
    if noise_and_distortion:
        alone = lambda folder, devices: blocks.device_alone(folder, devices, header=header)
    else:
        alone = lambda folder, devices: devices
    devices = alone(folder, blocks.devices_at(table, groups, 8))
    code_devices = {}
    for code in codes:
        at_code = devices if code == 8 else alone(folder, blocks.devices_at(table, groups, code))
        code_devices[code] = {name: at_code[name] for name in blocks.CODE_DEVICES}
    supply = table["supply_ma"].get("8")
    if supply is None or not supply > 0:
        raise MeasurementError("the operating point at code 8 gave no supply current")
    resistors = blocks.passive_groups(elements, blocks.RESISTORS, lambda model: bool(blocks.RESISTOR.match(model)))
    capacitors = blocks.passive_groups(elements, blocks.CAPACITORS, lambda model: model == blocks.MIM)
    values = blocks.passive_values(folder, resistors, capacitors, header=header)
    frequencies, pad, mixer = blocks.surroundings(folder, GAIN_BAND, (TONE_SPACING, 2 * IIP3_FREQUENCY), header=header)
    return Parameters(
        devices=devices, codes=code_devices,
        resistors={name: values[name] for name in blocks.RESISTORS},
        capacitors={name: values[name] for name in blocks.CAPACITORS},
        wires=blocks.wire_capacitance(wires), pad=pad, mixer=mixer, frequencies=frequencies,
        temp_c=float(os.environ["SIGNOFF_TEMP"] if temp is None else temp), supply_ma=supply)


# TRANSISTORS
# The whole LNA at the same corner, for comparison only.

REFERENCE = """
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin 71 0.3g 1.0g
let gain = db(2*(v(outp)-v(outn)))
wrdata reference_gain.dat gain
noise v(outp,outn) v.xfix.vs lin 61 0.4g 1.0g
setplot noise1
wrdata reference_noise.dat onoise_spectrum inoise_spectrum
.endc
"""


def transistors(folder):
    simulate(folder, "model_reference", REFERENCE)
    frequency, vectors = read_wrdata(folder / "reference_gain.dat", "frequency", ["gain"])
    noise_frequency, nf = noise_figure(folder / "reference_noise.dat", float(os.environ["SIGNOFF_TEMP"]))
    return frequency, vectors["gain"], noise_frequency, nf


def _label(frequency):
    return f"{frequency / 1e9:.2f}".replace(".", "p").rstrip("0").rstrip("p") + "g"


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parameters = characterise(folder, netlist)
    frequency, gain, noise_frequency, nf = transistors(folder)

    model_mid = gain_db(parameters, MID_BAND)
    spice_mid = float(np.interp(MID_BAND, frequency, gain))
    print(f"gain_error_db = {abs(model_mid - spice_mid):.4f}")
    print(f"gain_model_db = {model_mid:.4f}")
    print(f"gain_transistors_db = {spice_mid:.4f}")
    print(f"iip3_dbm = {iip3_dbm(parameters):.4f}")
    print(f"cancellation_ratio = {cancellation_ratio(parameters):.4f}")
    for point in REPORTED:
        print(f"gain_{_label(point)}_model_db = {gain_db(parameters, point):.4f}")
        print(f"gain_{_label(point)}_transistors_db = {float(np.interp(point, frequency, gain)):.4f}")
    for point in REPORTED[1:]:
        print(f"nf_{_label(point)}_model_db = {noise_figure_db(parameters, point):.4f}")
        print(f"nf_{_label(point)}_transistors_db = {float(np.interp(point, noise_frequency, nf)):.4f}")
    for code in sorted(parameters.codes):
        print(f"gain_code{code}_model_db = {gain_db(parameters, MID_BAND, code):.4f}")


if __name__ == "__main__":
    run(main)

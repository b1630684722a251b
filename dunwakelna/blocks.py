import math
import re
from dataclasses import dataclass, field

import numpy as np

from dunwakelna.data import MeasurementError, read_wrdata
from dunwakelna.deck import ROOT, simulate, simulate_alone

# SIGNAL NETS
# Flat names as Magic writes them for lna_core. The schematic's internal nets are given the same
# names (instance, underscore, net), so one table serves both views. Every other net is taken
# as AC ground.
SIGNAL_NETS = ("rfin", "xcg_g1", "xcg_d1", "x", "y", "xcs_g2", "xcs_g2p", "xcomb_g3", "xcomb_g4",
               "xcomb_s3", "xcomb_s4", "t3", "t4", "outp", "outn")

# Device groups by their gate and the two nets of their channel.
DEVICES = {
    "m1": ("xcg_g1", {"rfin", "xcg_d1"}),
    "mc1": ("icas", {"xcg_d1", "x"}),
    "m2": ("xcs_g2", {"y", "vss"}),
    "m2p": ("xcs_g2p", {"y", "vdd"}),
    "m3": ("xcomb_g3", {"outn", "xcomb_s3"}),
    "m4": ("xcomb_g4", {"outp", "xcomb_s4"}),
}
# The combiner is the only stage that sees the code.
CODE_DEVICES = ("m3", "m4")

RESISTORS = {
    "rl1": {"x", "vdd"},
    "rl2": {"y", "vdd"},
    "rs3": {"t3", "xcomb_s3"},
    "rs4": {"t4", "xcomb_s4"},
    "rd3": {"outn", "vdd"},
    "rd4": {"outp", "vdd"},
    "rf1": {"xcg_g1", "vbcg"},
    "rb2": {"xcs_g2", "vbcs"},
    "rbp": {"xcs_g2p", "vbcp"},
    "rg3": {"xcomb_g3", "vdd"},
    "rg4": {"xcomb_g4", "vdd"},
}

CAPACITORS = {
    "cg1": {"xcg_g1", "vss"},
    "cin2": {"xcs_g2", "rfin"},
    "cin2p": {"xcs_g2p", "rfin"},
    "cc3": {"xcomb_g3", "x"},
    "cc4": {"xcomb_g4", "y"},
    "cx1": {"xcomb_s4", "x"},
    "cx2": {"xcomb_s3", "y"},
    "ct3": {"t3", "vss"},
    "ct4": {"t4", "vss"},
}

# Small-signal parameters read from each finger at the operating point. BSIM4 gives gm, gds,
# gmbs and the intrinsic capacitances with drain and source as the channel conducts, while vds
# and the junction capacitances follow the terminals as drawn. Its voltages of a pfet are
# those of the equivalent nfet (vds and vgs positive when on).
DEVICE_PARAMETERS = ("id", "gm", "gds", "gmbs", "vds", "vgs", "vbs", "cgs", "cgd", "cgb", "cdb", "csb",
                     "capbd", "capbs", "cgso", "cgdo", "cgbo")

FET = re.compile(r"sky130_fd_pr__([np])fet_01v8$")
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po_\w+$")
MIM = "sky130_fd_pr__cap_mim_m3_1"
CORE_PATH = "xfix.xdut.xcore"

NOISE_FREQUENCY = 0.65e9


@dataclass
class Element:
    path: str
    model: str
    nets: list
    parameters: dict = field(default_factory=dict)
    line: str = ""


# NETLIST

def unquoted(text):
    """The netlist with the spaces taken out of quoted expressions.

    xschem writes the junction areas as quoted expressions with spaces, which would read as
    nets, so they are closed up first. ngspice reads both forms alike.
    """
    return re.sub(r"'[^'\n]*'", lambda match: match.group(0).replace(" ", ""), text)


def in_subcircuits(text):
    """Each physical line with its words and the subcircuit that it stands in.

    A .subckt line already belongs to its subcircuit and an .ends line still does; lines outside
    every subcircuit get None.
    """
    subckt = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1].lower()
        yield subckt, line, words
        if words and words[0].lower() == ".ends":
            subckt = None


def _logical_lines(text):
    lines = []
    for raw in unquoted(text).splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    return lines


def _subcircuits(text):
    found = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "body": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current]["body"].append(line)
    return found


def _split(words):
    nets, model, parameters = [], None, {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
        else:
            nets.append(word)
    model = nets.pop().lower()
    return [net.lower() for net in nets], model, parameters


def flatten_core(text):
    """Devices, resistors, MIMs and wiring capacitors of lna_core with flat net names."""
    subcircuits = _subcircuits(text)
    if "lna_core" not in subcircuits:
        raise MeasurementError("the netlist holds no subcircuit lna_core")
    elements, wires = [], []

    def walk(name, path, mapping):
        for line in subcircuits[name]["body"]:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "c" and len(words) >= 4:
                a, b = (mapping(net.lower()) for net in words[1:3])
                wires.append((a, b, _number(words[3], line)))
            elif kind == "x":
                nets, model, parameters = _split(words)
                local = [mapping(net) for net in nets]
                instance = f"{path}.{words[0].lower()}"
                if model in subcircuits and model != name:
                    ports = subcircuits[model]["ports"]
                    if len(ports) != len(local):
                        raise MeasurementError(f"{words[0]} connects {len(local)} nets to {model}, which has {len(ports)}")
                    table = dict(zip(ports, local))
                    prefix = words[0].lower()
                    walk(model, instance, lambda net, table=table, prefix=prefix: table.get(net, f"{prefix}_{net}"))
                else:
                    elements.append(Element(instance, model, local, parameters, line))

    walk("lna_core", CORE_PATH, lambda net: net)
    return elements, wires


def _number(text, line=""):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasurementError(f"cannot read the value {text!r} in {line.strip()!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def device_groups(elements):
    """The fingers of each named device, found by their gate and channel nets."""
    groups = {name: [] for name in DEVICES}
    for element in elements:
        if not FET.match(element.model) or len(element.nets) != 4:
            continue
        drain, gate, source, _ = element.nets
        for name, (gate_net, channel) in DEVICES.items():
            if gate == gate_net and {drain, source} == channel:
                groups[name].append(element)
    empty = [name for name, fingers in groups.items() if not fingers]
    if empty:
        raise MeasurementError(f"no finger of {', '.join(empty)} found in lna_core")
    return groups


def passive_groups(elements, table, pattern):
    groups = {name: [] for name in table}
    for element in elements:
        if not pattern(element.model):
            continue
        ends = set(element.nets[:2])
        for name, nets in table.items():
            if ends == nets:
                groups[name].append(element)
    empty = [name for name, parts in groups.items() if not parts]
    if empty:
        raise MeasurementError(f"no element of {', '.join(empty)} found in lna_core")
    return groups


def wire_capacitance(wires):
    """Wiring capacitance between signal nets, and from each signal net to AC ground."""
    signal = set(SIGNAL_NETS)
    table = {}
    for a, b, value in wires:
        a = a if a in signal else "0"
        b = b if b in signal else "0"
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        table[key] = table.get(key, 0.0) + value
    return table


# BLOCK SIMULATIONS

def _spice_name(element):
    device = FET.match(element.model)
    return f"@m.{element.path}.msky130_fd_pr__{device.group(1)}fet_01v8"


def operating_point(folder, groups, codes, vdd=None, temp=None, header=None):
    """Every finger's small-signal parameters at the operating point of each code."""
    lines = [".control", "set num_threads=1"]
    if temp is not None:
        lines.insert(0, f".temp {temp}")
    if vdd is not None:
        lines.insert(0, f".param vdd={vdd}")
    for code in codes:
        lines += [f"alterparam code = {code}", "reset", "op", "let p = -i(vdd) * 1000", f'echo "supply:{code} $&p"']
        names = groups if code == 8 else CODE_DEVICES
        for name in names:
            for number, finger in enumerate(groups[name]):
                for parameter in DEVICE_PARAMETERS:
                    lines.append(f"let p = {_spice_name(finger)}[{parameter}]")
                    lines.append(f'echo "op{code}:{name}:{number}:{parameter} $&p"')
        lines.append("destroy all")
    lines.append(".endc")
    text = simulate(folder, "model_op", "\n".join(lines) + "\n", header=header)
    return parse_operating_point(text, groups, codes)


def tagged_values(text, tag):
    """Values of the lines 'tag:key value' that a deck echoed, by key."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(tag + ":"):
            continue
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            found[words[0][len(tag) + 1:]] = float(words[1])
        except ValueError:
            raise MeasurementError(f"cannot read the line {line.strip()!r}") from None
    return found


def parse_operating_point(text, groups, codes):
    table = {"supply_ma": tagged_values(text, "supply")}
    for code in codes:
        for key, value in tagged_values(text, f"op{code}").items():
            name, number, parameter = key.split(":")
            table.setdefault(code, {}).setdefault(name, {}).setdefault(int(number), {})[parameter] = value
    for code in codes:
        names = groups if code == 8 else CODE_DEVICES
        for name in names:
            for number in range(len(groups[name])):
                got = table.get(code, {}).get(name, {}).get(number, {})
                missing = [parameter for parameter in DEVICE_PARAMETERS if parameter not in got]
                if missing:
                    raise MeasurementError(f"code {code}, {name} finger {number}: no {', '.join(missing)}")
    return table


@dataclass
class Device:
    """One named device, its fingers summed as the channel conducts."""
    polarity: str
    fingers: int
    width: float
    length: float
    id: float
    gm: float
    gds: float
    gmbs: float
    vgs: float
    vds: float
    vbs: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    noise: float = math.nan  # drain current noise density, A^2/Hz
    a1: float = math.nan     # drain current against its control voltage, A/V
    a2: float = math.nan     # A/V^2
    a3: float = math.nan     # A/V^3


def combine(name, fingers, readings):
    """Sum the fingers of one device, each turned so that its source is the named net.

    A finger that conducts the other way from its drawing fails, because the model's equations
    take every device as the table of TERMINALS in the model has it.
    """
    sources = {"m1": "rfin", "mc1": "xcg_d1", "m2": "vss", "m2p": "vdd", "m3": "xcomb_s3", "m4": "xcomb_s4"}
    source_net = sources[name]
    polarity = FET.match(fingers[0].model).group(1)
    total = dict.fromkeys(("id", "gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cdb", "csb"), 0.0)
    bias = None
    for finger, reading in zip(fingers, (readings[number] for number in range(len(fingers)))):
        drawn_source = finger.nets[2]
        conducting = reading["vds"] >= 0
        physical_source = drawn_source if conducting else finger.nets[0]
        if physical_source != source_net:
            raise MeasurementError(f"{finger.path} conducts from {physical_source}, not from {source_net}")
        if drawn_source == source_net:
            junction_drain, junction_source = reading["capbd"], reading["capbs"]
            vgs, vds, vbs = reading["vgs"], reading["vds"], reading["vbs"]
        else:
            junction_drain, junction_source = reading["capbs"], reading["capbd"]
            vgs, vds, vbs = reading["vgs"] - reading["vds"], -reading["vds"], reading["vbs"] - reading["vds"]
        for key in ("id", "gm", "gds", "gmbs"):
            total[key] += abs(reading[key])
        total["cgs"] += -reading["cgs"] + reading["cgso"]
        total["cgd"] += -reading["cgd"] + reading["cgdo"]
        total["cgb"] += -reading["cgb"] + reading["cgbo"]
        total["cdb"] += -reading["cdb"] + junction_drain
        total["csb"] += -reading["csb"] + junction_source
        bias = bias or (vgs, vds, vbs)
    width = sum(_number(finger.parameters["w"], finger.line) for finger in fingers)
    length = _number(fingers[0].parameters["l"], fingers[0].line)
    count = sum(int(_number(finger.parameters.get("nf", "1"), finger.line)) for finger in fingers)
    return Device(polarity, count, width, length, vgs=bias[0], vds=bias[1], vbs=bias[2], **total)


def devices_at(table, groups, code):
    return {name: combine(name, groups[name], table[code][name]) for name in table[code]}


# PASSIVES
# Each resistor and MIM is placed alone with the corner's models: a resistor across 0.1 V for
# its DC value, a MIM under an AC volt at mid-band for its capacitance.

def passive_values(folder, resistors, capacitors, header=None):
    lines = []
    probes = []
    for name, parts in list(resistors.items()) + list(capacitors.items()):
        for number, part in enumerate(parts):
            node = f"n_{name}_{number}"
            extra = " ".join(f"{key}={value}" for key, value in part.parameters.items())
            if part.model == MIM:
                lines.append(f"v_{name}_{number} {node} 0 dc 0 ac 1")
                lines.append(f"x_{name}_{number} {node} 0 {part.model} {extra}")
            else:
                lines.append(f"v_{name}_{number} {node} 0 dc 0.1 ac 0")
                lines.append(f"x_{name}_{number} {node} 0 0 {part.model} {extra}")
            probes.append((name, number, part.model == MIM))
    control = [".control", "set num_threads=1", "op"]
    for name, number, is_mim in probes:
        if not is_mim:
            control += [f"let p = 0.1 / -i(v_{name}_{number})", f'echo "r:{name}:{number} $&p"']
    control += [f"ac lin 1 {NOISE_FREQUENCY} {NOISE_FREQUENCY}"]
    for name, number, is_mim in probes:
        if is_mim:
            control += [f"let p = mag(i(v_{name}_{number})) / (2 * pi * {NOISE_FREQUENCY})",
                        f'echo "c:{name}:{number} $&p"']
    control.append(".endc")
    deck = "\n".join(lines + control) + "\n"
    text = simulate_alone(folder, "model_passives", deck, header=header)
    result = {}
    for tag, table, combine_parts in (("r", resistors, lambda parts: 1 / sum(1 / part for part in parts)),
                                      ("c", capacitors, sum)):
        found = tagged_values(text, tag)
        for name, parts in table.items():
            readings = [found.get(f"{name}:{number}") for number in range(len(parts))]
            if any(reading is None or not reading > 0 for reading in readings):
                raise MeasurementError(f"the passives run gave no positive value for {name}")
            result[name] = combine_parts(readings)
    return result


# SURROUNDINGS
# The pad with its choke, and the mixer input, as the fixture holds them, by their admittance.

def surroundings(folder, band, points=(), header=None):
    """Admittances over a uniform band, then at each extra point, in that order."""
    runs = [f"ac lin {len(band)} {band[0]} {band[-1]}", "let ypad = -i(vpad)", "let ymix = -i(vmix)",
            "wrdata surroundings.dat ypad ymix", "destroy all"]
    for number, point in enumerate(points):
        runs += [f"ac lin 1 {point} {point}", "let ypad = -i(vpad)", "let ymix = -i(vmix)",
                 f"wrdata surroundings_{number}.dat ypad ymix", "destroy all"]
    deck = f"""
.include "{ROOT}/benches/environment.spice"
vpad pad 0 dc 0 ac 1
xpad pad 0 lna_pad
vmix outp 0 dc 0 ac 1
vmixn outn 0 dc 0 ac 0
xmix outp outn 0 mixer_load
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
""" + "\n".join(runs) + "\n.endc\n"
    simulate_alone(folder, "model_surroundings", deck, header=header)
    files = ["surroundings.dat"] + [f"surroundings_{number}.dat" for number in range(len(points))]
    frequency, pad, mixer = [], [], []
    for name in files:
        found, vectors = read_wrdata(folder / name, "frequency", ["ypad", "ymix"], complex_values=True)
        frequency.extend(found)
        pad.extend(vectors["ypad"])
        mixer.extend(vectors["ymix"])
    expected = list(band) + list(points)
    if len(frequency) != len(expected) or not np.allclose(frequency, expected, rtol=1e-6):
        raise MeasurementError("the surroundings run wrote other frequencies than were asked for")
    return np.array(frequency), np.array(pad), np.array(mixer)


# DEVICES ALONE
# Each named device is placed alone at its operating point for the noise of its drain current
# and for the third-order term of its transfer. The drain is held through 1 milliohm, so the
# output voltage is the drain noise current in ohms.

SENSE = 1e-3
SWEEP = 0.04  # volts either side of the operating point
SWEEP_STEP = 0.002


def replica_line(name, device, drain, gate, source, bulk):
    model = f"sky130_fd_pr__{device.polarity}fet_01v8"
    return f"x_{name} {drain} {gate} {source} {bulk} {model} w={device.width:g} l={device.length:g} nf={device.fingers}"


def device_alone(folder, devices, header=None):
    lines, control = [], [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for name, device in devices.items():
        sign = 1 if device.polarity == "n" else -1
        vgs, vds, vbs = sign * device.vgs, sign * device.vds, sign * device.vbs
        lines += [f"vg_{name} g_{name} 0 dc {vgs:.6f} ac 1",
                  f"vd_{name} dd_{name} 0 dc {vds:.6f}",
                  f"rsense_{name} dd_{name} d_{name} {SENSE} noisy=0",
                  f"vb_{name} b_{name} 0 dc {vbs:.6f}",
                  replica_line(name, device, f"d_{name}", f"g_{name}", "0", f"b_{name}")]
        control += [f"noise v(d_{name}) vg_{name} lin 1 {NOISE_FREQUENCY} {NOISE_FREQUENCY}",
                    "setplot noise1",
                    "let p = onoise_spectrum",
                    f'echo "noise:{name} $&p"',
                    "destroy all"]
        # CG device: the source moves and the gate stays, so vgs and vbs fall together
        if name == "m1":
            start, stop = -SWEEP, SWEEP
            lines += [f"vs_{name}t s_{name}t 0 dc 0",
                      f"vbt_{name} bt_{name} 0 dc {vbs:.6f}",
                      f"vgt_{name} gt_{name} 0 dc {vgs:.6f}",
                      f"vdt_{name} dt_{name} 0 dc {vds:.6f}",
                      replica_line(f"{name}t", device, f"dt_{name}", f"gt_{name}", f"s_{name}t", f"bt_{name}")]
            control += [f"dc vs_{name}t {start:.6f} {stop:.6f} {SWEEP_STEP}",
                        f"let current = -i(vdt_{name})",
                        f"wrdata transfer_{name}.dat current",
                        "destroy all"]
        else:
            centre = vgs
            lines += [f"vgt_{name} gt_{name} 0 dc {centre:.6f}",
                      f"vdt_{name} dt_{name} 0 dc {vds:.6f}",
                      f"vbt_{name} bt_{name} 0 dc {vbs:.6f}",
                      replica_line(f"{name}t", device, f"dt_{name}", f"gt_{name}", "0", f"bt_{name}")]
            control += [f"dc vgt_{name} {centre - SWEEP:.6f} {centre + SWEEP:.6f} {SWEEP_STEP}",
                        f"let current = -i(vdt_{name})",
                        f"wrdata transfer_{name}.dat current",
                        "destroy all"]
    control.append(".endc")
    text = simulate_alone(folder, "model_devices", "\n".join(lines + control) + "\n", header=header)
    found = tagged_values(text, "noise")
    for name, device in devices.items():
        if name not in found or not found[name] > 0:
            raise MeasurementError(f"the device run gave no drain noise for {name}")
        device.noise = (found[name] / SENSE) ** 2
        sweep, vectors = read_wrdata(folder / f"transfer_{name}.dat", "v-sweep", ["current"])
        sign = 1 if device.polarity == "n" else -1
        offset = sweep - (0.0 if name == "m1" else sign * device.vgs)
        if len(offset) < 9:
            raise MeasurementError(f"the transfer of {name} has {len(offset)} points")
        coefficients = np.polyfit(offset, vectors["current"], 5)[::-1]
        device.a1, device.a2, device.a3 = coefficients[1:4]
    return devices


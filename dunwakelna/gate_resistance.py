import os
from pathlib import Path

from dunwakelna import blocks
from dunwakelna.coupling import NOISE
from dunwakelna.data import MeasurementError, run
from dunwakelna.deck import simulate
from dunwakelna.noise import max_noise_figure

CODE = 8
SHEET_OHM = 48.0  # gate poly, ohm per square
ONE_END_BELOW_UM = 0.26  # the kit's generator contacts shorter fingers alternately at one end
RF_DEVICES = ("m1", "m2", "m2p", "m3", "m4")


def finger_resistance(width, length):
    """Distributed gate resistance of one finger, contacted at one end or at both."""
    if not (width > 0 and length > 0):
        raise MeasurementError(f"a finger of w={width} l={length} has no gate resistance")
    ends = 3 if length < ONE_END_BELOW_UM else 12
    return SHEET_OHM * width / (ends * length)


def _parent(subcircuits, path):
    """The subcircuit whose body holds the element at path."""
    parent = "lna_core"
    for instance in path[len(blocks.CORE_PATH) + 1:].split(".")[:-1]:
        lines = [line for line in subcircuits[parent]["body"] if line.split()[0].lower() == instance]
        if len(lines) != 1:
            raise MeasurementError(f"cannot find the instance {instance} in {parent}")
        parent = blocks._split(lines[0].split())[1]
    return parent


def with_gate_resistance(text):
    """The netlist with a resistor in series with the gate of every finger of the RF devices.

    Returns the new text and the inserted resistors as (device, element path, ohm). A schematic
    device of nf fingers gets one resistor of a finger's resistance over nf.
    """
    text = blocks.unquoted(text)
    elements, _ = blocks.flatten_core(text)
    groups = blocks.device_groups(elements)
    subcircuits = blocks._subcircuits(text)

    # RESISTOR OF EACH ELEMENT
    targets = {}
    for name in RF_DEVICES:
        for finger in groups[name]:
            key = (_parent(subcircuits, finger.path), finger.path.rsplit(".", 1)[1])
            if key in targets:
                raise MeasurementError(f"{key[1]} of {key[0]} stands for more than one device in lna_core")
            count = int(blocks._number(finger.parameters.get("nf", "1"), finger.line))
            width = blocks._number(finger.parameters["w"], finger.line) / count
            length = blocks._number(finger.parameters["l"], finger.line)
            targets[key] = (name, finger, finger_resistance(width, length) / count)

    # REWRITE
    # Plain resistors stand for the gate poly, which the extraction leaves out. They are noisy
    # at the circuit temperature, as the poly is.
    lines, inserted = [], []
    for subckt, line, words in blocks.in_subcircuits(text):
        key = (subckt, words[0].lower()) if words else None
        if key in targets:
            name, finger, ohm = targets.pop(key)
            if words[:6] != finger.line.split()[:6]:
                raise MeasurementError(f"the nets of {words[0]} in {subckt} do not fit on its first line")
            node = f"{words[0]}_poly"
            lines.append(f"Rpoly_{words[0]} {words[2]} {node} {ohm:.6g}")
            words[2] = node
            line = " ".join(words)
            inserted.append((name, finger.path, ohm))
        lines.append(line)
    if targets:
        left = ", ".join(f"{instance} of {subckt}" for subckt, instance in targets)
        raise MeasurementError(f"no line found for {left}")
    return "\n".join(lines) + "\n", inserted


def device_resistance(inserted):
    """Gate resistance of each device, its fingers' resistors in parallel."""
    conductance = {}
    for name, _, ohm in inserted:
        conductance[name] = conductance.get(name, 0.0) + 1 / ohm
    missing = [name for name in RF_DEVICES if name not in conductance]
    if missing:
        raise MeasurementError(f"no gate resistor placed on {', '.join(missing)}")
    return {name: 1 / conductance[name] for name in RF_DEVICES}


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    text = netlist.read_text()
    changed, inserted = with_gate_resistance(text)
    (folder / "netlist_rg.spice").write_text(changed)
    resistance = device_resistance(inserted)

    elements, _ = blocks.flatten_core(text)
    groups = blocks.device_groups(elements)
    devices = blocks.devices_at(blocks.operating_point(folder, groups, (CODE,)), groups, CODE)

    simulate(folder, "noise", NOISE.format(code=CODE, data="noise.dat"))
    simulate(folder, "noise_rg", NOISE.format(code=CODE, data="noise_rg.dat"), netlist=folder / "netlist_rg.spice")

    print(f"gate_resistors = {len(inserted)}")
    print(f"nf_max_db = {max_noise_figure(folder / 'noise.dat', temp, 50.0, 0.4e9, 1.0e9):.4f}")
    print(f"nf_rg_max_db = {max_noise_figure(folder / 'noise_rg.dat', temp, 50.0, 0.4e9, 1.0e9):.4f}")
    for name in RF_DEVICES:
        print(f"rg_{name}_ohm = {resistance[name]:.4g}")
        print(f"gm_{name}_ms = {1000 * devices[name].gm:.4g}")
        print(f"gm_rg_{name} = {devices[name].gm * resistance[name]:.4g}")


if __name__ == "__main__":
    run(main)

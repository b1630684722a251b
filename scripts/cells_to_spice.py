#!/usr/bin/env python3

import argparse
import json
import os
import re
import sys

# The subcircuit interface the analog blocks use: this order, these names.
PORTS = ["VDD", "VSS", "PD", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "FC_DONE",
         "EN", "EN_B", "TR0", "TR1", "TR2", "TR3", "FC"]
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def die(message):
    sys.exit(f"cells_to_spice.py: error: {message}")


def read_kit(path):
    """Pin order of every .subckt in the kit file, joining '+' continuation lines."""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError as error:
        die(f"cannot read kit SPICE {path}: {error.strerror}")
    lines = []
    for n, line in enumerate(raw, 1):
        if line.startswith("+"):
            if not lines:
                die(f"{path}:{n}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((n, line))
    kit = {}
    for n, line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 3:
            die(f"{path}:{n}: cannot parse .subckt line: {line.strip()}")
        pins = [t for t in words[2:] if "=" not in t]
        if words[1] in kit and kit[words[1]] != pins:
            die(f"{path}:{n}: {words[1]} defined twice with different pins")
        kit[words[1]] = pins
    if not kit:
        die(f"no .subckt found in kit SPICE {path}")
    return kit


def port_names(ports):
    """Yosys port bit -> upper-case subcircuit port name (TRIM0.. for a bus)."""
    names = {}
    for name, p in ports.items():
        bits = p.get("bits")
        if p.get("direction") not in ("input", "output") or not isinstance(bits, list):
            die(f"port {name}: unsupported direction or bits {p.get('direction')!r}")
        offset = p.get("offset", 0)
        for i, bit in enumerate(bits):
            index = offset + (len(bits) - 1 - i if p.get("upto") else i)
            spice = name.upper() + (str(index) if len(bits) > 1 else "")
            if not isinstance(bit, int):
                die(f"port {name}: bit {i} is the constant {bit!r}, not a net")
            if bit in names:
                die(f"ports {names[bit][0]} and {spice} are the same net; a buffer is missing")
            names[bit] = (spice, p["direction"])
    return names


def main():
    parser = argparse.ArgumentParser(description="Yosys JSON gate netlist of lna_ctrl to a SPICE subcircuit of kit cells")
    parser.add_argument("netlist", help="Yosys write_json netlist")
    parser.add_argument("out", help="SPICE file to write")
    parser.add_argument("--top", default="lna_ctrl")
    parser.add_argument("--kit", help="kit cells' SPICE (default under $PDK_ROOT)")
    args = parser.parse_args()

    kit_path = args.kit
    if not kit_path:
        if not os.environ.get("PDK_ROOT"):
            die("PDK_ROOT is not set and --kit is not given")
        kit_path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    kit = read_kit(kit_path)

    try:
        with open(args.netlist) as f:
            design = json.load(f)
    except OSError as error:
        die(f"cannot read netlist {args.netlist}: {error.strerror}")
    except json.JSONDecodeError as error:
        die(f"{args.netlist}: not a JSON netlist: {error}")
    module = design.get("modules", {}).get(args.top)
    if not isinstance(module, dict):
        die(f"{args.netlist}: no module {args.top}")

    ports = port_names(module.get("ports", {}))
    have = {n for n, _ in ports.values()}
    if have != set(PORTS) - {"VDD", "VSS"}:
        die(f"{args.top} ports {sorted(have)} differ from the subcircuit interface {PORTS[2:]}")

    # Internal nets keep their Yosys names where unique (SPICE is case-blind), else n_<bit>.
    nets = {bit: n for bit, (n, _) in ports.items()}
    used = {n.lower() for n in PORTS}
    for name, netname in sorted(module.get("netnames", {}).items()):
        for i, bit in enumerate(netname.get("bits", [])):
            if not isinstance(bit, int) or bit in nets or netname.get("hide_name"):
                continue
            candidate = re.sub(r"\W", "_", name) + (f"_{i}" if len(netname["bits"]) > 1 else "")
            if candidate.lower() not in used:
                nets[bit] = candidate
                used.add(candidate.lower())

    def net(bit):
        if bit not in nets:
            nets[bit] = f"n_{bit}"
            used.add(nets[bit])
        return nets[bit]

    drivers = {bit: f"port {n}" for bit, (n, d) in ports.items() if d == "input"}
    loads = set()
    lines = []
    natural = lambda s: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", s)]
    for cell_name in sorted(module.get("cells", {}), key=natural):
        cell = module["cells"][cell_name]
        cell_type = cell.get("type", "")
        if cell_type not in kit:
            die(f"cell {cell_name}: type {cell_type!r} not found in {kit_path}")
        if cell.get("parameters"):
            die(f"cell {cell_name} ({cell_type}) has parameters {cell['parameters']}; expected a plain kit cell")
        connections, directions = cell.get("connections", {}), cell.get("port_directions", {})
        extra = set(connections) - set(kit[cell_type])
        if extra:
            die(f"cell {cell_name} ({cell_type}): pins {sorted(extra)} are not in the kit subcircuit")
        pins = []
        for pin in kit[cell_type]:
            if pin in POWER:
                if pin in connections:
                    die(f"cell {cell_name} ({cell_type}): power pin {pin} is wired in the netlist; expected implicit")
                pins.append(POWER[pin])
                continue
            bits = connections.get(pin)
            if bits is None:
                die(f"cell {cell_name} ({cell_type}): pin {pin} is not connected")
            if len(bits) != 1 or not isinstance(bits[0], int):
                die(f"cell {cell_name} ({cell_type}): pin {pin} connects to {bits}; constants need hilomap")
            bit = bits[0]
            if directions.get(pin) == "output":
                if bit in drivers:
                    die(f"net {net(bit)} driven by both {drivers[bit]} and cell {cell_name}")
                drivers[bit] = f"cell {cell_name}"
            elif directions.get(pin) == "input":
                loads.add(bit)
            else:
                die(f"cell {cell_name} ({cell_type}): pin {pin} has no direction {directions.get(pin)!r}")
            pins.append(net(bit))
        lines.append(f"X{re.sub(r'[^A-Za-z0-9_]', '_', cell_name)} {' '.join(pins)} {cell_type}")
    if not lines:
        die(f"{args.top} has no cells")
    outputs = {bit for bit, (_, d) in ports.items() if d == "output"}
    for bit in sorted((loads | outputs) - set(drivers)):
        die(f"net {net(bit)} has no driver (missing input)")

    pdk = os.environ.get("PDK_ROOT")
    kit_shown = "$PDK_ROOT" + kit_path[len(pdk):] if pdk and kit_path.startswith(pdk) else kit_path
    text = "\n".join([
        f"* Generated by scripts/cells_to_spice.py from {args.netlist}; do not edit.",
        f"* {args.top} as {len(lines)} sky130_fd_sc_hd cells, pin order from {kit_shown}.",
        "* The deck must include the kit cells' SPICE; it is not copied here.",
        f".subckt {args.top} {' '.join(PORTS)}",
        *lines,
        f".ends {args.top}",
        ""])
    tmp = args.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, args.out)


if __name__ == "__main__":
    main()

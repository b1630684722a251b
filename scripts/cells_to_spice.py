#!/usr/bin/env python3
"""Turn the Yosys JSON gate netlist of lna_ctrl into a SPICE subcircuit of sky130_fd_sc_hd cells.

Usage: cells_to_spice.py [--kit KIT.spice] [--top lna_ctrl] NETLIST.json OUT.spice

Each cell becomes one X line whose pins follow the kit's own .subckt line (read from KIT.spice,
default $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice); VPWR and VPB go
to VDD, VGND and VNB to VSS.  The kit cells' definitions are not copied: the deck supplies them.
Any cell, pin, net or line that cannot be mapped stops the script with a message and exit 1.
"""
import argparse
import json
import os
import re
import sys

# The subcircuit interface the analog blocks use: this order, these names.
PORTS = ["VDD", "VSS", "PD", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "FC_DONE",
         "EN", "EN_B", "TR0", "TR1", "TR2", "TR3", "FC"]
POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def die(msg):
    sys.exit(f"cells_to_spice.py: error: {msg}")


def read_kit(path):
    """Pin order of every .subckt in the kit file, joining '+' continuation lines."""
    try:
        with open(path) as f:
            raw = f.read().splitlines()
    except OSError as e:
        die(f"cannot read kit SPICE {path}: {e.strerror}")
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
        tok = line.split()
        if not tok or tok[0].lower() != ".subckt":
            continue
        if len(tok) < 3:
            die(f"{path}:{n}: cannot parse .subckt line: {line.strip()}")
        pins = [t for t in tok[2:] if "=" not in t]
        if tok[1] in kit and kit[tok[1]] != pins:
            die(f"{path}:{n}: {tok[1]} defined twice with different pins")
        kit[tok[1]] = pins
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
            idx = offset + (len(bits) - 1 - i if p.get("upto") else i)
            spice = name.upper() + (str(idx) if len(bits) > 1 else "")
            if not isinstance(bit, int):
                die(f"port {name}: bit {i} is the constant {bit!r}, not a net")
            if bit in names:
                die(f"ports {names[bit][0]} and {spice} are the same net; a buffer is missing")
            names[bit] = (spice, p["direction"])
    return names


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="Yosys write_json netlist")
    ap.add_argument("out", help="SPICE file to write")
    ap.add_argument("--top", default="lna_ctrl")
    ap.add_argument("--kit", help="kit cells' SPICE (default under $PDK_ROOT)")
    a = ap.parse_args()

    kit_path = a.kit
    if not kit_path:
        if not os.environ.get("PDK_ROOT"):
            die("PDK_ROOT is not set and --kit is not given")
        kit_path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    kit = read_kit(kit_path)

    try:
        with open(a.netlist) as f:
            design = json.load(f)
    except OSError as e:
        die(f"cannot read netlist {a.netlist}: {e.strerror}")
    except json.JSONDecodeError as e:
        die(f"{a.netlist}: not a JSON netlist: {e}")
    mod = design.get("modules", {}).get(a.top)
    if not isinstance(mod, dict):
        die(f"{a.netlist}: no module {a.top}")

    ports = port_names(mod.get("ports", {}))
    have = {n for n, _ in ports.values()}
    if have != set(PORTS) - {"VDD", "VSS"}:
        die(f"{a.top} ports {sorted(have)} differ from the subcircuit interface {PORTS[2:]}")

    # Internal nets keep their Yosys names where unique (SPICE is case-blind), else n_<bit>.
    nets = {bit: n for bit, (n, _) in ports.items()}
    used = {n.lower() for n in PORTS}
    for name, nn in sorted(mod.get("netnames", {}).items()):
        for i, bit in enumerate(nn.get("bits", [])):
            if not isinstance(bit, int) or bit in nets or nn.get("hide_name"):
                continue
            cand = re.sub(r"\W", "_", name) + (f"_{i}" if len(nn["bits"]) > 1 else "")
            if cand.lower() not in used:
                nets[bit] = cand
                used.add(cand.lower())

    def net(bit):
        if bit not in nets:
            nets[bit] = f"n_{bit}"
            used.add(nets[bit])
        return nets[bit]

    drivers = {bit: f"port {n}" for bit, (n, d) in ports.items() if d == "input"}
    loads = set()
    lines = []
    natural = lambda s: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", s)]
    for cname in sorted(mod.get("cells", {}), key=natural):
        cell = mod["cells"][cname]
        ctype = cell.get("type", "")
        if ctype not in kit:
            die(f"cell {cname}: type {ctype!r} not found in {kit_path}")
        if cell.get("parameters"):
            die(f"cell {cname} ({ctype}) has parameters {cell['parameters']}; expected a plain kit cell")
        conns, dirs = cell.get("connections", {}), cell.get("port_directions", {})
        extra = set(conns) - set(kit[ctype])
        if extra:
            die(f"cell {cname} ({ctype}): pins {sorted(extra)} are not in the kit subcircuit")
        pins = []
        for pin in kit[ctype]:
            if pin in POWER:
                if pin in conns:
                    die(f"cell {cname} ({ctype}): power pin {pin} is wired in the netlist; expected implicit")
                pins.append(POWER[pin])
                continue
            bits = conns.get(pin)
            if bits is None:
                die(f"cell {cname} ({ctype}): pin {pin} is not connected")
            if len(bits) != 1 or not isinstance(bits[0], int):
                die(f"cell {cname} ({ctype}): pin {pin} connects to {bits}; constants need hilomap")
            bit = bits[0]
            if dirs.get(pin) == "output":
                if bit in drivers:
                    die(f"net {net(bit)} driven by both {drivers[bit]} and cell {cname}")
                drivers[bit] = f"cell {cname}"
            elif dirs.get(pin) == "input":
                loads.add(bit)
            else:
                die(f"cell {cname} ({ctype}): pin {pin} has no direction {dirs.get(pin)!r}")
            pins.append(net(bit))
        lines.append(f"X{re.sub(r'[^A-Za-z0-9_]', '_', cname)} {' '.join(pins)} {ctype}")
    if not lines:
        die(f"{a.top} has no cells")
    outputs = {bit for bit, (_, d) in ports.items() if d == "output"}
    for bit in sorted((loads | outputs) - set(drivers)):
        die(f"net {net(bit)} has no driver (missing input)")

    pdk = os.environ.get("PDK_ROOT")
    kit_shown = "$PDK_ROOT" + kit_path[len(pdk):] if pdk and kit_path.startswith(pdk) else kit_path
    text = "\n".join([
        f"* Generated by scripts/cells_to_spice.py from {a.netlist}; do not edit.",
        f"* {a.top} as {len(lines)} sky130_fd_sc_hd cells, pin order from {kit_shown}.",
        "* The deck must include the kit cells' SPICE; it is not copied here.",
        f".subckt {a.top} {' '.join(PORTS)}",
        *lines,
        f".ends {a.top}",
        ""])
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, a.out)


if __name__ == "__main__":
    main()

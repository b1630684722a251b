import math
import os
from pathlib import Path

from dunwakelna import blocks
from dunwakelna.data import MeasurementError, run
from dunwakelna.deck import KIT_CELLS, ROOT, simulate_alone
from dunwakelna.power_up import nodesets, settled

CODE = 8
SUPPLIES = {"low": 1.62, "high": 1.98}
MID_BAND = 0.65e9
TOP = ROOT / "spice" / "dunwakelna.spice"

# IREF is read in a 0 V source between lna_bias and the rest of its net, placed in a copy of the
# top cell, so that the reading does not depend on how either block names its devices.
SENSE_NET = "iref_sensed"
SENSE_SOURCE = "vsense_iref"
SENSE_PATH = "v.xfix.xdut." + SENSE_SOURCE

# The corner's header sets the supply, and the line after it sets the supply of this run.
CIRCUIT = """
.param vdd={vdd}
.include "{netlist}"
.include "{kit_cells}"
.include "{top}"
.include "{root}/benches/environment.spice"
.param code={code}
vdd vdd 0 {{vdd}}
vpd pd_src 0 0
xdrive pd_src pd trim0 trim1 trim2 trim3 lna_drivers
xfix vdd pd trim0 trim1 trim2 trim3 outp outn lna_fixture
"""

RUN = """
.control
set num_threads=1
op
let p = i({sense})
echo "regulation:{supply}:iref $&p"
{probes}
ac lin 1 {mid_band} {mid_band}
let p = db(2*(v(outp)-v(outn)))
echo "regulation:{supply}:gain_db $&p"
.endc
"""


# TOP CELL WITH THE SENSE SOURCE

def sensed_top(top_text, netlist_text, base):
    """The top cell with IREF of lna_bias led through the sense source, its includes under base."""
    subcircuits = blocks._subcircuits(netlist_text)
    if "lna_bias" not in subcircuits:
        raise MeasurementError("the netlist holds no subcircuit lna_bias")
    ports = subcircuits["lna_bias"]["ports"]
    if "iref" not in ports:
        raise MeasurementError(f"lna_bias has no port IREF among {' '.join(ports)}")
    position = ports.index("iref")

    lines, placed = [], 0
    for subckt, line, words in blocks.in_subcircuits(top_text):
        if words and words[0].lower() == ".include" and len(words) == 2:
            path = Path(words[1].strip("\"'"))
            line = f'.include "{path if path.is_absolute() else Path(base) / path}"'
        elif subckt == "dunwakelna" and words and words[0][0] in "xX" and words[-1].lower() == "lna_bias":
            nets = words[1:-1]
            if len(nets) != len(ports):
                raise MeasurementError(f"{words[0]} connects {len(nets)} nets to lna_bias, which has {len(ports)}")
            lines.append(f"{SENSE_SOURCE} {SENSE_NET} {nets[position]} 0")
            nets[position] = SENSE_NET
            line = " ".join([words[0], *nets, words[-1]])
            placed += 1
        lines.append(line)
    if placed != 1:
        raise MeasurementError(f"the top cell places lna_bias {placed} times, not once")
    return "\n".join(lines) + "\n"


# READINGS

def probe_lines(fingers, supply):
    lines = []
    for number, finger in enumerate(fingers):
        lines.append(f"let p = {blocks._spice_name(finger)}[id]")
        lines.append(f'echo "regulation:{supply}:m2:{number} $&p"')
    return lines


def readings(text, finger_count):
    """IREF in A, M2's current in A summed over its fingers, and the mid-band gain in dB, by supply."""
    found = blocks.tagged_values(text, "regulation")
    table = {}
    for supply in SUPPLIES:
        keys = [f"{supply}:iref", f"{supply}:gain_db"] + [f"{supply}:m2:{number}" for number in range(finger_count)]
        missing = [key for key in keys if key not in found or not math.isfinite(found[key])]
        if missing:
            raise MeasurementError(f"the regulation run printed no number for {', '.join(missing[:3])}")
        iref = found[f"{supply}:iref"]
        if not iref > 0:
            raise MeasurementError(f"IREF at the {supply} supply is {iref:g} A, so lna_bias does not source it")
        m2 = sum(abs(found[f"{supply}:m2:{number}"]) for number in range(finger_count))
        if not m2 > 0:
            raise MeasurementError(f"M2 carries no current at the {supply} supply")
        table[supply] = {"iref": iref, "m2": m2, "gain_db": found[f"{supply}:gain_db"]}
    return table


def change_pct(first, second):
    """How far two currents part, in percent of the smaller."""
    return 100 * abs(first - second) / min(first, second)


def changes(table):
    low, high = table["low"], table["high"]
    return {"iref_change_pct": change_pct(low["iref"], high["iref"]),
            "m2_change_pct": change_pct(low["m2"], high["m2"]),
            "gain_change_db": abs(high["gain_db"] - low["gain_db"])}


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not os.environ.get("PDK_ROOT"):
        raise MeasurementError("PDK_ROOT is not set")

    netlist_text = netlist.read_text()
    fingers = blocks.device_groups(blocks.flatten_core(netlist_text)[0])["m2"]
    top = folder / "dunwakelna_sensed.spice"
    top.write_text(sensed_top(TOP.read_text(), netlist_text, TOP.parent))

    text = ""
    for supply, vdd in SUPPLIES.items():
        name = f"regulation_{supply}"
        circuit = CIRCUIT.format(vdd=vdd, netlist=netlist, kit_cells=Path(os.environ["PDK_ROOT"], KIT_CELLS), top=top,
                                 root=ROOT, code=CODE)
        start = nodesets(folder, name, circuit)
        text += simulate_alone(folder, name, circuit + start + "\n" + RUN.format(
            sense=SENSE_PATH, supply=supply, probes="\n".join(probe_lines(fingers, supply)), mid_band=MID_BAND))
        settled((folder / f"{name}.log").read_text(), name)
    table = readings(text, len(fingers))

    for supply in SUPPLIES:
        print(f"iref_{supply}_ua = {1e6 * table[supply]['iref']:.4f}")
        print(f"m2_{supply}_ma = {1e3 * table[supply]['m2']:.4f}")
        print(f"gain_{supply}_db = {table[supply]['gain_db']:.4f}")
    for name, value in changes(table).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    run(main)

import math
import os
from pathlib import Path

from dunwakelna import blocks
from dunwakelna.data import MeasurementError, run
from dunwakelna.deck import KIT_CELLS, ROOT, simulate_alone, values

CODE = 15
WINDING_OHM = 2  # top of the choke's range, which lifts the CG source

# Tail units of the trim DAC: sinks on the IREF line whose other end is inside lna_trim. The
# mirror's sinks on the same line drain elsewhere and are left out. T3's units carry the most at
# code 15, and T4's, which switch on the complements of the code, at code 0, where they are read.
TAIL_GATE = "iref"
TAIL_PREFIXES = {"tail": "xtrim_d3", "tail4": "xtrim_d4"}
GROUPS = ("tail", "tail4", "mc1", "m2", "m2p")
CODE0_GROUPS = ("tail4",)

DECK = """
.include "{netlist}"
.include "{kit_cells}"
.include "{root}/spice/dunwakelna.spice"
.include "{root}/benches/environment.spice"
.param code={code}
vdd vdd 0 {{vdd}}
vpd pd_src 0 0
xdrive pd_src pd trim0 trim1 trim2 trim3 lna_drivers
xfix vdd pd trim0 trim1 trim2 trim3 outp outn lna_fixture rwinding={winding}
.control
set num_threads=1
op
let node = v({core}.t3)
echo "headroom t3_c15_v $&node"
let node = v({core}.t4)
echo "headroom t4_c15_v $&node"
let node = v({core}.x)
echo "headroom x_c15_v $&node"
let node = v({core}.y)
echo "headroom y_c15_v $&node"
{probes}
ac lin 71 0.3g 1.0g
let gain = db(2*(v(outp)-v(outn)))
let gain_min = vecmin(gain)
let gain_mid = gain[35]
echo "headroom gain_c15_min_db $&gain_min"
echo "headroom gain_c15_mid_db $&gain_mid"
destroy all
alterparam code = 0
reset
op
{probes_code0}
ac lin 1 0.65g 0.65g
let gain = db(2*(v(outp)-v(outn)))
echo "headroom gain_c0_mid_db $&gain"
.endc
"""
NODE_FIGURES = ("t3_c15_v", "t4_c15_v", "x_c15_v", "y_c15_v")
GAIN_FIGURES = ("gain_c15_min_db", "gain_c15_mid_db", "gain_c0_mid_db")


def tail_units(elements, prefix):
    found = []
    for element in elements:
        if not blocks.FET.match(element.model) or len(element.nets) != 4:
            continue
        drain, gate, source, _ = element.nets
        channel = {drain, source}
        if gate == TAIL_GATE and "vss" in channel and any(net.startswith(prefix) for net in channel):
            found.append(element)
    return found


def headroom_groups(text):
    """The fingers of each group, by the nets that they join."""
    elements, _ = blocks.flatten_core(text)
    devices = blocks.device_groups(elements)
    groups = {name: tail_units(elements, prefix) for name, prefix in TAIL_PREFIXES.items()}
    groups |= {"mc1": devices["mc1"], "m2": devices["m2"], "m2p": devices["m2p"]}
    empty = [name for name, fingers in groups.items() if not fingers]
    if empty:
        raise MeasurementError(f"no finger of {', '.join(empty)} found in lna_core")
    return groups


def probe_lines(groups, names=None):
    lines = []
    for name, fingers in groups.items():
        if names is not None and name not in names:
            continue
        for number, finger in enumerate(fingers):
            for parameter in ("vds", "vdsat"):
                lines.append(f"let p = {blocks._spice_name(finger)}[{parameter}]")
                lines.append(f'echo "op:{name}:{number}:{parameter} $&p"')
    return lines


def margins(text, groups):
    """Smallest VDS - VDSAT of each group in volts, with the finger that has it.

    A finger drawn with drain and source swapped reads a negative vds, and a pfet's figures may
    come with either sign, so both are taken as magnitudes.
    """
    readings = blocks.tagged_values(text, "op")
    worst = {}
    for name, fingers in groups.items():
        if not fingers:
            raise MeasurementError(f"no finger of {name} to read")
        for number, finger in enumerate(fingers):
            vds = readings.get(f"{name}:{number}:vds")
            vdsat = readings.get(f"{name}:{number}:vdsat")
            if vds is None or vdsat is None or not (math.isfinite(vds) and math.isfinite(vdsat)):
                raise MeasurementError(f"{name} finger {number} ({finger.path}): no vds or vdsat read")
            margin = abs(vds) - abs(vdsat)
            if name not in worst or margin < worst[name][0]:
                worst[name] = (margin, finger.path)
    return worst


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not os.environ.get("PDK_ROOT"):
        raise MeasurementError("PDK_ROOT is not set")

    groups = headroom_groups(netlist.read_text())
    deck = DECK.format(netlist=netlist, kit_cells=Path(os.environ["PDK_ROOT"], KIT_CELLS), root=ROOT,
                       code=CODE, winding=WINDING_OHM, core=blocks.CORE_PATH,
                       probes="\n".join(probe_lines(groups, [name for name in GROUPS if name not in CODE0_GROUPS])),
                       probes_code0="\n".join(probe_lines(groups, CODE0_GROUPS)))
    text = simulate_alone(folder, "headroom", deck)

    found = values(text, "headroom")
    missing = [name for name in NODE_FIGURES + GAIN_FIGURES if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"the headroom run printed no number for {', '.join(missing)}")
    worst = margins(text, groups)
    lowest = min(GROUPS, key=lambda name: worst[name][0])

    for name in NODE_FIGURES + GAIN_FIGURES:
        print(f"{name} = {found[name]:.5g}")
    for name in GROUPS:
        print(f"vds_margin_{name}_mv = {1000 * worst[name][0]:.1f}")
    print(f"vds_margin_min_mv = {1000 * worst[lowest][0]:.1f}")
    print(f"smallest margin: {lowest}, {worst[lowest][1]}")


if __name__ == "__main__":
    run(main)

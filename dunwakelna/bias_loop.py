import os
from pathlib import Path

from dunwakelna import blocks
from dunwakelna.data import MeasurementError, read_wrdata, run
from dunwakelna.deck import CIRCUIT, KIT_CELLS, ROOT, simulate
from dunwakelna.loop import stability
from dunwakelna.power_up import nodesets, settled

# The VGS-over-R loop of lna_bias is opened at the gate of MC1, the nfet whose gate is VR and
# whose channel joins VC and VSS. VR, with RC and CR on it, is the low-impedance side of the
# break and the gate the high-impedance one, so a series voltage injection reads the loop gain.
# The probe is a 0 V source in a copy of the netlist and leaves the operating point alone.
CELL = "lna_bias"
GATE_NET = "vr"
CHANNEL = {"vc", "vss"}
PROBE_NET = "loop_probe"
BIAS_PATH = "xfix.xdut.xbias"

LOOP = """
.param code={code}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 40 1k 3g
let loop_gain = -v({output})/v({probe})
wrdata bias_loop.dat loop_gain
.endc
"""


def opened_at_sense(text):
    """The netlist with the gates of MC1's fingers moved onto a probe net, and how many moved."""
    moved = 0
    out = []
    for subckt, line, words in blocks.in_subcircuits(text):
        if subckt == CELL and words and words[0].lower() == ".ends" and moved:
            out.append(f"vloop_probe {PROBE_NET} {GATE_NET} dc 0 ac 1")
        if (subckt == CELL and len(words) >= 6 and words[0][0] in "xX"
                and words[5].lower() == "sky130_fd_pr__nfet_01v8"
                and words[2].lower() == GATE_NET and {words[1].lower(), words[3].lower()} == CHANNEL):
            words[2] = PROBE_NET
            line = " ".join(words)
            moved += 1
        out.append(line)
    if not moved:
        raise MeasurementError(f"no finger of MC1 (nfet, gate on VR, between VC and VSS) in {CELL}")
    return "\n".join(out) + "\n", moved


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    code = int(float(os.environ.get("SIGNOFF_CODE", "8")))

    if not os.environ.get("PDK_ROOT"):
        raise MeasurementError("PDK_ROOT is not set")

    text, moved = opened_at_sense(netlist.read_text())
    opened = folder / "netlist_bias_loop.spice"
    opened.write_text(text)
    circuit = CIRCUIT.format(netlist=opened, kit_cells=Path(os.environ["PDK_ROOT"], KIT_CELLS), root=ROOT)
    start = nodesets(folder, "bias_loop", circuit + f".param code={code}\n")
    deck = LOOP.format(code=code, output=f"{BIAS_PATH}.{GATE_NET}", probe=f"{BIAS_PATH}.{PROBE_NET}")
    simulate(folder, "bias_loop", start + "\n" + deck, netlist=opened)
    settled((folder / "bias_loop.log").read_text(), "bias_loop")
    frequency, vectors = read_wrdata(folder / "bias_loop.dat", "frequency", ["loop_gain"], complex_values=True)
    dc_gain, unity, margin = stability(frequency, vectors["loop_gain"])

    print(f"mc1_fingers_opened = {moved}")
    print(f"dc_gain_db = {dc_gain:.2f}")
    print(f"unity_gain_mhz = {unity / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    run(main)

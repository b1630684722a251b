import math
import os
from pathlib import Path

import numpy as np

from dunwakelna import blocks
from dunwakelna.data import MeasurementError, read_wrdata, run
from dunwakelna.deck import simulate

# The replica loop is opened at the gate of its control device MPC (net VO in lna_mirror,
# xmirror_vo in the flat extraction of lna_core). The gate is the high-impedance side of the
# break and the OTA output with CCO the low-impedance one, so a series voltage injection
# (Middlebrook) reads the loop gain without a current injection. The probe is a 0 V source in
# a copy of the netlist: it carries only the test signal and leaves the operating point alone.
CONTROL_NET = {"lna_mirror": "vo", "lna_core": "xmirror_vo"}
PROBE_NET = "loop_probe"
MPC_CHANNEL = {"vdd", "vbcs"}

LOOP = """
.param code={code}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 40 10k 3g
let loop_gain = -v({output})/v({probe})
wrdata loop.dat loop_gain
.endc
"""


def opened_at_control(text):
    """The netlist with the gates of MPC's fingers moved onto a probe net, and the probe path.

    Returns the new text, the hierarchical name of the OTA output and of the probe net under
    the core, and the number of fingers moved.
    """
    moved = 0
    where = None
    out = []
    for subckt, line, words in blocks.in_subcircuits(text):
        if words and words[0].lower() == ".ends" and moved and where == subckt:
            out.append(f"vloop_probe {PROBE_NET} {CONTROL_NET[subckt]} dc 0 ac 1")
        if (subckt in CONTROL_NET and len(words) >= 6 and words[0][0] in "xX"
                and words[5].lower() == "sky130_fd_pr__pfet_01v8"
                and words[2].lower() == CONTROL_NET[subckt]
                and {words[1].lower(), words[3].lower()} == MPC_CHANNEL):
            if where not in (None, subckt):
                raise MeasurementError("the control device is found both in lna_mirror and in lna_core")
            where = subckt
            words[2] = PROBE_NET
            line = " ".join(words)
            moved += 1
        out.append(line)
    if not moved:
        raise MeasurementError("no finger of MPC (pfet, gate on VO, between VDD and VBCS) in the netlist")
    if where == "lna_mirror":
        output, probe = "xfix.xdut.xcore.xmirror.vo", f"xfix.xdut.xcore.xmirror.{PROBE_NET}"
    else:
        output, probe = "xfix.xdut.xcore.xmirror_vo", f"xfix.xdut.xcore.{PROBE_NET}"
    return "\n".join(out) + "\n", output, probe, moved


def stability(frequency, loop_gain):
    """DC loop gain in dB, the first unity-gain frequency and the phase margin there, in degrees.

    The phase is unwrapped from the lowest frequency, where a negative feedback loop that
    -v(out)/v(probe) measures reads near 0 degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 2 or frequency.size != loop_gain.size:
        raise MeasurementError("the loop gain needs at least two points on one frequency grid")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies must rise")
    magnitude = np.abs(loop_gain)
    if not np.all(np.isfinite(magnitude)):
        raise MeasurementError("the loop gain holds a value that is not a number")
    if magnitude[0] <= 1:
        raise MeasurementError(f"the loop gain is {20 * math.log10(magnitude[0]):.1f} dB at "
                               f"{frequency[0]:.3g} Hz, so the loop does not hold")
    if abs(math.degrees(np.angle(loop_gain[0]))) > 90:
        raise MeasurementError(f"the loop gain's phase is {math.degrees(np.angle(loop_gain[0])):.0f} degrees at "
                               f"{frequency[0]:.3g} Hz, so the feedback is positive")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError(f"the loop gain stays above unity up to {frequency[-1]:.3g} Hz")
    index = below[0]
    # log-linear interpolation between the two points around unity gain
    low, high = index - 1, index
    fraction = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    unity = math.exp(math.log(frequency[low]) + fraction * (math.log(frequency[high]) - math.log(frequency[low])))
    phase = np.unwrap(np.angle(loop_gain))
    phase_at = phase[low] + fraction * (phase[high] - phase[low])
    margin = 180.0 + math.degrees(phase_at)
    return 20 * math.log10(magnitude[0]), unity, margin


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    code = int(float(os.environ.get("SIGNOFF_CODE", "8")))

    text, output, probe, moved = opened_at_control(netlist.read_text())
    (folder / "netlist_loop.spice").write_text(text)
    simulate(folder, "loop", LOOP.format(code=code, output=output, probe=probe), netlist=folder / "netlist_loop.spice")
    frequency, vectors = read_wrdata(folder / "loop.dat", "frequency", ["loop_gain"], complex_values=True)
    dc_gain, unity, margin = stability(frequency, vectors["loop_gain"])

    print(f"mpc_fingers_opened = {moved}")
    print(f"dc_gain_db = {dc_gain:.2f}")
    print(f"unity_gain_mhz = {unity / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    run(main)

import math
import os
import re
import subprocess
from pathlib import Path

from dunwakelna.data import MeasurementError, run
from dunwakelna.noise import max_noise_figure

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
# Slow silicon loses about 1.2 dB from 27 C and 1.8 V to -40 C and 1.62 V, while fast silicon
# gains up to 0.5 dB, so the target sits 0.45 dB above 12 dB to centre the five corners.
TARGET_DB = 12.45
MID_BAND = 0.65e9
CODES = range(16)

CIRCUIT = """
.include "{netlist}"
.include "{kit_cells}"
.include "{root}/spice/dunwakelna.spice"
.include "{root}/benches/environment.spice"
.param code=8
vdd vdd 0 {{vdd}}
vpd pd_src 0 0
xdrive pd_src pd trim0 trim1 trim2 trim3 lna_drivers
xfix vdd pd trim0 trim1 trim2 trim3 outp outn lna_fixture
"""

# PRODUCTION TRIM
# The die is trimmed at 27 C and 1.8 V on the tester, whatever corner it came from, so these
# two lines override the header's temperature and supply. The last .temp and .param win.
SEARCH = """
.temp 27
.param vdd=1.8
.control
set num_threads=1
foreach step {codes}
  alterparam code = $step
  reset
  ac lin 1 {mid_band} {mid_band}
  let gain = db(2*(v(outp)-v(outn)))
  echo "search $step $&gain"
  destroy all
end
.endc
"""

# CHECK AT THE CORNER
CHECK = """
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
alterparam code = {code}
reset
ac lin 71 0.3g 1.0g
let gain = db(2*(v(outp)-v(outn)))
let gain_mid = gain[35]
let gain_low = vecmin(gain)
echo "check gain_min $&gain_low"
echo "check gain_mid $&gain_mid"
noise v(outp,outn) v.xfix.vs lin 61 0.4g 1.0g
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum
destroy all
alterparam code = 8
reset
ac lin 1 {mid_band} {mid_band}
let gain = db(2*(v(outp)-v(outn)))
echo "check gain_untrimmed $&gain"
.endc
"""


def simulate(folder, name, body, netlist=None):
    deck = folder / f"{name}.sp"
    text = f"* {name}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n" + CIRCUIT.format(
        netlist=netlist or os.environ["SIGNOFF_NETLIST"], kit_cells=KIT_CELLS, root=ROOT) + body + ".end\n"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice did not finish {deck} within 30 minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR|error:)", line)]
    if done.returncode or errors:
        raise MeasurementError(f"ngspice failed on {deck}: {errors[:2] or done.returncode}")
    return done.stdout


def values(text, tag):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != 3:
            raise MeasurementError(f"cannot read the line {line.strip()!r}")
        try:
            found[words[1]] = float(words[2])
        except ValueError:
            raise MeasurementError(f"cannot read the line {line.strip()!r}") from None
    return found


def pick_code(gains, target=TARGET_DB):
    """The code whose gain lies nearest the target; of two as near, the lower code."""
    if sorted(gains) != list(CODES):
        raise MeasurementError(f"the trim search measured codes {sorted(gains)}, not 0 to 15")
    if not all(math.isfinite(gain) for gain in gains.values()):
        raise MeasurementError("the trim search gave a gain that is not a number")
    return min(CODES, key=lambda step: (abs(gains[step] - target), step))


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])

    search = values(simulate(folder, "search", SEARCH.format(codes=" ".join(map(str, CODES)), mid_band=MID_BAND)), "search")
    gains = {int(code): gain for code, gain in search.items()}
    code = pick_code(gains)

    check = values(simulate(folder, "check", CHECK.format(code=code, mid_band=MID_BAND)), "check")
    missing = {"gain_min", "gain_mid", "gain_untrimmed"} - {name for name, value in check.items() if math.isfinite(value)}
    if missing:
        raise MeasurementError(f"the corner run printed no number for {', '.join(sorted(missing))}")
    nf = max_noise_figure(folder / "noise.dat", float(os.environ["SIGNOFF_TEMP"]), 50.0, 0.4e9, 1.0e9)

    for step in CODES:
        print(f"search_code{step}_db = {gains[step]:.4f}")
    print(f"code = {code}")
    print(f"gain_trimmed_db = {check['gain_mid']:.4f}")
    print(f"gain_min_db = {check['gain_min']:.4f}")
    print(f"nf_max_db = {nf:.4f}")
    print(f"gain_untrimmed_db = {check['gain_untrimmed']:.4f}")


if __name__ == "__main__":
    run(main)

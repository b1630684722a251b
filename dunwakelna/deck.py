import os
import re
import subprocess
from pathlib import Path

from dunwakelna.data import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"  # under $PDK_ROOT

# The whole LNA in its fixture at a code that alterparam can step.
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


def simulate(folder, name, body, netlist=None, header=None):
    """The whole LNA with the corner's header, or with header, then body."""
    if not os.environ.get("PDK_ROOT"):
        raise MeasurementError("PDK_ROOT is not set")
    kit_cells = Path(os.environ["PDK_ROOT"], KIT_CELLS)
    circuit = CIRCUIT.format(netlist=netlist or os.environ["SIGNOFF_NETLIST"], kit_cells=kit_cells, root=ROOT)
    return simulate_alone(folder, name, circuit + body, header=header)


def simulate_alone(folder, name, body, minutes=30, header=None):
    """A deck with the corner's header, or with header, and the lines of body only."""
    header = header or os.environ["SIGNOFF_HEADER"]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {name}\n.include \"{header}\"\n" + body + ".end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice did not finish {deck} within {minutes} minutes") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR|error:)", line)]
    if done.returncode or errors:
        raise MeasurementError(f"ngspice failed on {deck}: {errors[:2] or done.returncode}")
    return done.stdout


# PLAIN BENCHES
# A plain deck of benches/ runs here at a code of its own, with the cells and the header that
# signoff gives a command. Its includes are made absolute, since the run happens elsewhere.

def included(words, folder):
    """The file that a deck's .include line names, made absolute from the deck's folder, or None."""
    if len(words) != 2 or words[0].lower() != ".include":
        return None
    path = Path(words[1].strip("\"'"))
    return path if path.is_absolute() else (Path(folder) / path).resolve()


def deck_at_code(path, code, netlist=None):
    """The lines of the plain deck at path after its title, with its parameter code set to code."""
    if not isinstance(code, int) or code not in range(16):
        raise MeasurementError(f"code {code!r} is not one of 0 to 15")
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    if not os.environ.get("PDK_ROOT"):
        raise MeasurementError("PDK_ROOT is not set")
    lines = path.read_text().splitlines()[1:]
    settings = 0
    for index, line in enumerate(lines):
        words = line.split()
        keyword = words[0].lower() if words else ""
        target = included(words, path.parent)
        if target:
            lines[index] = f'.include "{target}"'
        elif keyword == ".param":
            line, count = re.subn(r"(?i)(?<![\w.])(code\s*=\s*)[^\s{}']+", rf"\g<1>{code}", line)
            settings += count
            lines[index] = line
        elif keyword == ".end":
            lines = lines[:index]
            break
    if settings != 1:
        raise MeasurementError(f"{path} sets the parameter code {settings} times, not once")
    kit_cells = Path(os.environ["PDK_ROOT"], KIT_CELLS)
    return "\n".join([f'.include "{netlist or os.environ["SIGNOFF_NETLIST"]}"', f'.include "{kit_cells}"', *lines, ""])


def values(text, tag):
    """Values of the lines 'tag name value' that a deck echoed, by name."""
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

import math
from pathlib import Path

from dunwakelna.data import MeasurementError
from dunwakelna.deck import simulate_alone

# Newton's method alone does not always find the operating point of the whole LNA at -40 C,
# and ngspice then takes a transient one whose currents need not have settled. A bench that
# needs an exact operating point first powers the circuit up in a transient from zero with PD
# low, and starts its operating point from the node voltages at the end of it.
STOP = 3e-6
# The largest step is the print step: without it ngspice caps the step at a fiftieth of the
# saved span (0.8 ns), and the run takes 150 times the points that a power-up needs.
STEP = 20e-9

POWER_UP = """
.control
set num_threads=1
set filetype=ascii
tran {step} {stop} {start} {step} uic
write {raw}
.endc
"""

# ngspice says this only on stderr, which the log keeps
FALLBACK = "Transient op started"


def final_voltages(raw_text):
    """The node voltages at the last point of an ASCII rawfile, by node name."""
    lines = raw_text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasurementError("the power-up rawfile has no variable list or no values") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) != 3:
            raise MeasurementError(f"cannot read the rawfile variable {line.strip()!r}")
        names.append((words[1], words[2]))
    numbers = [word for line in lines[values:] for word in line.split()]
    if len(numbers) < count + 1 or len(numbers) % (count + 1):
        raise MeasurementError(f"the power-up rawfile holds {len(numbers)} numbers, not whole points of {count}")
    try:
        last = [float(word) for word in numbers[-count:]]
    except ValueError:
        raise MeasurementError("the power-up rawfile holds a value that is not a number") from None
    found = {}
    for (name, kind), value in zip(names, last):
        if kind != "voltage" or "#" in name:
            continue
        if not math.isfinite(value):
            raise MeasurementError(f"the power-up run ends with {name} at {value}")
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        found[node] = value
    if not found:
        raise MeasurementError("the power-up rawfile holds no node voltage")
    return found


def nodeset_lines(voltages):
    return "\n".join(f".nodeset v({node})={value:.6g}" for node, value in sorted(voltages.items()))


def nodesets(folder, name, circuit):
    """Nodeset lines for circuit from the end of its power-up transient."""
    raw = f"{name}_power_up.raw"
    deck = circuit + POWER_UP.format(step=STEP, stop=STOP, start=STOP - 2 * STEP, raw=raw)
    simulate_alone(folder, f"{name}_power_up", deck)
    return nodeset_lines(final_voltages((Path(folder) / raw).read_text()))


def settled(log_text, name):
    if FALLBACK in log_text:
        raise MeasurementError(f"ngspice found no DC operating point in the {name} run and fell back to a "
                               "transient one, whose currents need not have settled")

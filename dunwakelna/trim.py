import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from dunwakelna import model, sparams
from dunwakelna.data import MeasurementError, run
from dunwakelna.deck import ROOT, deck_at_code, simulate, simulate_alone, values
from dunwakelna.noise import max_noise_figure

# Slow silicon loses about 1.2 dB from 27 C and 1.8 V to -40 C and 1.62 V, while fast silicon
# gains up to 0.5 dB, so the target sits 0.45 dB above 12 dB to centre the five corners.
TARGET_DB = 12.45
MID_BAND = model.MID_BAND
TEST_FREQUENCY = 0.9e9
TEST_CODE = 8
TEST_TEMP = 27
TEST_VDD = 1.8
CODES = range(16)
S11_BAND = (0.3e9, 1.0e9)
K_BAND = (10e6, 6e9)
SP_DECK = ROOT / "benches" / "sp.sp"

# A die whose supply current lies outside this window, as a ratio to the typical model's, or
# whose best code would leave the trimmed-gain window of the specification, is rejected rather
# than trimmed.
# The window came from signoff sim signoff/dunwakelna.toml trim at the five corners and with 30
# mismatch samples at tt (lna_core extracted, commit b1bae17). Against the typical 10.609 mA the
# tester reads 9.362 mA on slow devices with high resistors (ss_cold and ss_hot, ratio 0.883)
# and 12.473 mA on fast ones with low resistors (ff_hot and ff_cold, 1.176). The samples read
# 8.924 to 12.537 mA, a sigma of 8.4% of typical. Each end is its corner's ratio moved out by
# four sigmas (0.547 and 1.511), rounded out to 0.01. Four rather than three sigmas because 30
# samples leave sigma uncertain by about a third.
CURRENT_WINDOW = (0.54, 1.52)
WINDOW_TYPICAL_MA = 10.609  # the typical current that the window was sized from
WINDOW_TYPICAL_TOLERANCE = 0.02  # relative
GAIN_WINDOW_DB = (11.0, 13.0)

# MOVED RESISTORS
# The typical model is run again at the test code with every res_high_po resistor, body and heads
# alike, moved by each factor, and the tester reads the die's roll-off from mid-band to 0.9 GHz
# along its measured current through these runs (rolloff_db). Without them the fast die was read
# 0.11 dB high and trimmed one code low (doc/failures.rst, "Fast die trimmed one code low"). They
# are runs of the typical model with one kit parameter moved, not of a die's corner: 10% is a step
# of the sensitivity, inside the kit's own resistor corners of about 14%.
SHEET_FACTORS = (0.9, 1.1)
SHEET_CURRENT_SPACING = 0.02  # relative: each moved run must move the current at least this much
RESISTOR_PARAMETERS = "parameters_res_nom.spice"  # the tt section's resistor file
MOVED_PARAMETERS = ("sw_sky130_fd_pr__res_high_po_rs", "sw_poly_head_res")

KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"  # under $PDK_ROOT
TYPICAL_SECTION = "tt"
TYPICAL_CORNER = "tt"  # the configuration's corner at the tester's conditions


class TrimError(MeasurementError):
    pass


@dataclass
class TrimModel:
    """The typical model of the design at the tester's temperature and supply."""
    gain_mid_db: dict   # code -> gain at mid-band
    gain_test_db: float  # gain at the test frequency and the test code
    current_ma: float    # supply current at the test code
    sheet_rolloff: tuple  # (current_ma, roll-off in dB) at the test code with the resistors moved


def rolloff_db(current_ma, trim_model):
    """The fall from mid-band to the test frequency at the test code, for a die drawing current_ma.

    The resistor sheet sets most of the die's current through the beta multiplier, and RD with it
    the output poles, so the roll-off is read along the current: piecewise linear through the
    typical design and its moved-resistor runs, and straight on past the outer ones.
    """
    points = sorted([(trim_model.current_ma, trim_model.gain_mid_db[TEST_CODE] - trim_model.gain_test_db),
                     *trim_model.sheet_rolloff])
    inner = [index for index in range(1, len(points) - 1) if current_ma >= points[index][0]]
    index = inner[-1] if inner else 0
    (low_ma, low_db), (high_ma, high_db) = points[index], points[index + 1]
    return low_db + (high_db - low_db) * (current_ma - low_ma) / (high_ma - low_ma)


def code_estimates(gain_db, current_ma, trim_model):
    """Mid-band gain of each code: the measured 0.9 GHz gain moved to mid-band by the roll-off
    that the measured current reads, then stepped by the model's differences from the test code."""
    mid_db = gain_db + rolloff_db(current_ma, trim_model)
    return {code: mid_db + trim_model.gain_mid_db[code] - trim_model.gain_mid_db[TEST_CODE] for code in CODES}


def pick_code(current_ma, gain_db, trim_model, target=TARGET_DB):
    """The code whose mid-band gain, as the model steps it from the measured one, lies nearest target.

    The measured 0.9 GHz gain at the test code is moved to mid-band by the roll-off that the
    typical model gives at the measured current (rolloff_db), and to each code by the model's
    differences, so the die's own gain sets the level and the model only the roll-off and the
    steps. Of two codes as near, the lower is taken.
    """
    for label, value in (("supply current", current_ma), ("0.9 GHz gain", gain_db)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"the measured {label} is not a number: {value!r}")
    table = trim_model.gain_mid_db
    if sorted(table) != list(CODES):
        raise TrimError(f"the model gives codes {sorted(table)}, not 0 to 15")
    points = trim_model.sheet_rolloff
    if len(points) != len(SHEET_FACTORS) or any(len(point) != 2 for point in points):
        raise TrimError(f"the model holds {len(points)} moved-resistor points, not {len(SHEET_FACTORS)} pairs")
    sheet = [value for point in points for value in point]
    if not all(isinstance(value, (int, float)) and math.isfinite(value)
               for value in list(table.values()) + [trim_model.gain_test_db, trim_model.current_ma] + sheet):
        raise TrimError("the model holds a figure that is not a number")
    if not trim_model.current_ma > 0:
        raise TrimError(f"the model's supply current is {trim_model.current_ma} mA")
    currents = sorted([trim_model.current_ma] + [point[0] for point in points])
    if any(high <= low * (1 + SHEET_CURRENT_SPACING) for low, high in zip(currents, currents[1:])):
        raise TrimError(f"the model's currents {', '.join(f'{value:.3f}' for value in currents)} mA "
                        "do not spread with its resistors")
    low, high = CURRENT_WINDOW
    if not low <= current_ma / trim_model.current_ma <= high:
        raise TrimError(f"supply current {current_ma:.3f} mA is outside {low:.2f} to {high:.2f} times "
                        f"the typical {trim_model.current_ma:.3f} mA")
    estimate = code_estimates(gain_db, current_ma, trim_model)
    code = min(CODES, key=lambda code: (abs(estimate[code] - target), code))
    low, high = GAIN_WINDOW_DB
    if not low <= estimate[code] <= high:
        raise TrimError(f"a 0.9 GHz gain of {gain_db:.2f} dB puts the codes at {min(estimate.values()):.2f} to "
                        f"{max(estimate.values()):.2f} dB, so no code reaches {low} to {high} dB")
    return code


# TESTER
# The die is measured at 27 C and 1.8 V whatever corner it came from, so these two lines
# override the header's temperature and supply. The last .temp and .param win.
TESTER_CONDITIONS = f".temp {TEST_TEMP}\n.param vdd={TEST_VDD}"
TESTER = f"""
{TESTER_CONDITIONS}
.control
set num_threads=1
alterparam code = {TEST_CODE}
reset
op
let current = -i(vdd) * 1000
echo "tester current_ma $&current"
ac lin 1 {TEST_FREQUENCY} {TEST_FREQUENCY}
let gain = db(2*(v(outp)-v(outn)))
echo "tester gain_db $&gain"
destroy all
.endc
"""

# Mid-band gain at each of a list of codes. The trim's reach takes both ends at the tester, which
# the routine does not use.
CODE_SWEEP = """
{conditions}
.control
set num_threads=1
foreach step {codes}
  alterparam code = $step
  reset
  ac lin 1 {mid_band} {mid_band}
  let gain = db(2*(v(outp)-v(outn)))
  echo "{tag} $step $&gain"
  destroy all
end
.endc
"""


def code_sweep(folder, name, codes, conditions=TESTER_CONDITIONS):
    deck = CODE_SWEEP.format(conditions=conditions, codes=" ".join(map(str, codes)), mid_band=MID_BAND, tag=name)
    return {int(code): gain for code, gain in measured(simulate(folder, name, deck), name, [str(code) for code in codes]).items()}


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
{untrimmed}.endc
"""

# Mid-scale code before trim, which the corners print and the mismatch samples leave out
UNTRIMMED = """alterparam code = 8
reset
ac lin 1 {mid_band} {mid_band}
let gain = db(2*(v(outp)-v(outn)))
echo "check gain_untrimmed $&gain"
"""


def check_deck(code, untrimmed=True):
    return CHECK.format(code=code, mid_band=MID_BAND, untrimmed=UNTRIMMED.format(mid_band=MID_BAND) if untrimmed else "")


def with_choke(deck, choke_nh):
    """The deck with its one setting of choke_nh, in nH, replaced."""
    deck, count = re.subn(r"(?im)^(\.param\b.*?\bchoke_nh\s*=\s*)[^\s{}']+", rf"\g<1>{float(choke_nh):g}", deck)
    if count != 1:
        raise TrimError(f"the deck sets choke_nh {count} times, not once")
    return deck


def s_parameters(folder, code, choke_nh=None):
    """S11 and K of the sp bench's circuit at code: DC-blocked ports, pad and choke, no mixer model.

    choke_nh replaces the deck's own choke, so that a record can move the external part.
    """
    deck = deck_at_code(SP_DECK, code)
    if choke_nh is not None:
        deck = with_choke(deck, choke_nh)
    simulate_alone(folder, "sp", deck)
    return sparams.figures(Path(folder) / "sp.dat", S11_BAND, K_BAND)


# TYPICAL MODEL
# The tester holds one model, made at tt with no mismatch, whatever die it measures. Its header
# is the kit's own tt section, so that no model file of the die's corner or sample reaches it.

def typical_section(library_text, base):
    """The lines of the kit library's tt section, with its include paths made absolute under base."""
    lines, inside = [], False
    for raw in library_text.splitlines():
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 2:
            if inside:
                raise TrimError(f"the section {TYPICAL_SECTION} holds another section, {words[1]}")
            inside = words[1].lower() == TYPICAL_SECTION
        elif keyword == ".endl" and inside:
            break
        elif inside and keyword == ".include" and len(words) == 2:
            path = Path(words[1].strip("\"'"))
            lines.append(f'.include "{path if path.is_absolute() else Path(base) / path}"')
        elif inside and keyword.startswith("."):
            lines.append(raw.strip())
        elif inside and keyword and not keyword.startswith("*"):
            raise TrimError(f"cannot read the line {raw.strip()!r} of section {TYPICAL_SECTION}")
    else:
        raise TrimError(f"the kit library has no complete section {TYPICAL_SECTION}")
    includes = [line for line in lines if line.startswith(".include")]
    switches = [line.split() for line in lines if line.lower().startswith(".param mc_mm_switch")]
    if not includes:
        raise TrimError(f"the section {TYPICAL_SECTION} includes no model file")
    if [words[-1] for words in switches] != ["MC_MM_SWITCH=0"]:
        raise TrimError(f"the section {TYPICAL_SECTION} does not turn mismatch off once")
    return lines


def sheet_tag(factor):
    return f"sheet{round(factor * 100)}"


def moved_resistors(text, factor):
    """The kit's resistor parameter file with the nominal of each of MOVED_PARAMETERS times factor."""
    for name in MOVED_PARAMETERS:
        pattern = rf"(?m)^(\.param\s+{name}\s*=\s*\{{)([0-9.]+(?:[eE][-+]?[0-9]+)?)(\s*\+\s*corner_factor\b)"
        text, count = re.subn(pattern, lambda found: f"{found[1]}{float(found[2]) * factor:.6g}{found[3]}", text)
        if count != 1:
            raise TrimError(f"the kit's {RESISTOR_PARAMETERS} sets {name} {count} times, not once")
    return text


def typical_header(folder, factor=1.0):
    """The tester's model header in folder: tt, no mismatch, 27 C and 1.8 V, with the res_high_po
    resistors moved by factor where it is not 1."""
    if not os.environ.get("PDK_ROOT"):
        raise TrimError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"], KIT_LIBRARY)
    if not library.is_file():
        raise TrimError(f"the kit library {library} is missing")
    lines = typical_section(library.read_text(), library.parent)
    name = "typical_header.spice"
    if factor != 1.0:
        found = [index for index, line in enumerate(lines)
                 if line.startswith(".include") and Path(line.split(None, 1)[1].strip('"')).name == RESISTOR_PARAMETERS]
        if len(found) != 1:
            raise TrimError(f"the section {TYPICAL_SECTION} includes {RESISTOR_PARAMETERS} {len(found)} times, not once")
        kit_file = Path(lines[found[0]].split(None, 1)[1].strip('"'))
        moved = Path(folder) / f"parameters_res_{sheet_tag(factor)}.spice"
        moved.write_text(f"* {kit_file} with {', '.join(MOVED_PARAMETERS)} times {factor}\n"
                         + moved_resistors(kit_file.read_text(), factor))
        lines[found[0]] = f'.include "{moved.resolve()}"'
        name = f"typical_header_{sheet_tag(factor)}.spice"
    header = Path(folder) / name
    header.write_text("\n".join([f"* {TYPICAL_SECTION} from {library}", *lines, TESTER_CONDITIONS, ""]))
    return header


# Every code is run at three points, so that mid-band falls at the centre of the sweep and the
# test frequency at its end, and one operating point gives both. The supply current takes an
# operating point of its own at the test code.
SWEEP_START = 2 * MID_BAND - TEST_FREQUENCY
TYPICAL_NAMES = ([f"code{code}_db" for code in CODES] + ["test_db", "current_ma", "mid_hz", "test_hz"]
                 + [f"{sheet_tag(factor)}_{name}" for factor in SHEET_FACTORS for name in ("current_ma", "rolloff_db")])
TYPICAL_RUNS = ["typical"] + [f"typical_{sheet_tag(factor)}" for factor in SHEET_FACTORS]  # their logs make the table
FREQUENCY_TOLERANCE = 1e-6  # relative


# The typical sweep and the moved-resistor runs read the current and the three points alike, so
# that their roll-offs compare.
def current_lines(name):
    return ["op", "let current = -i(vdd) * 1000", f'echo "typical {name} $&current"', "destroy all"]


SWEEP_LINES = [f"ac lin 3 {SWEEP_START:.6g} {TEST_FREQUENCY:.6g}", "let gain = db(2*(v(outp)-v(outn)))"]


def typical_sweep():
    lines = [".control", "set num_threads=1"]
    for code in CODES:
        lines += [f"alterparam code = {code}", "reset"]
        if code == TEST_CODE:
            lines += current_lines("current_ma")
        lines += [*SWEEP_LINES, "let mid = gain[1]", f'echo "typical code{code}_db $&mid"']
        if code == TEST_CODE:
            lines += ["let test = gain[2]", 'echo "typical test_db $&test"',
                      "let mid_hz = real(frequency[1])", 'echo "typical mid_hz $&mid_hz"',
                      "let test_hz = real(frequency[2])", 'echo "typical test_hz $&test_hz"']
        lines.append("destroy all")
    return "\n".join([*lines, ".endc", ""])


def sheet_sweep(factor):
    """Current and roll-off from mid-band to the test frequency at the test code, under the header
    of typical_header(folder, factor)."""
    tag = sheet_tag(factor)
    return "\n".join([".control", "set num_threads=1", f"alterparam code = {TEST_CODE}", "reset",
                      *current_lines(f"{tag}_current_ma"), *SWEEP_LINES,
                      "let roll = gain[1] - gain[2]", f'echo "typical {tag}_rolloff_db $&roll"', "destroy all",
                      ".endc", ""])


def typical_model(text):
    """The TrimModel from the lines 'typical NAME VALUE' that the sweep echoed, each exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "typical":
            continue
        if len(words) != 3 or words[1] not in TYPICAL_NAMES:
            raise TrimError(f"cannot read the line {line.strip()!r} of the typical sweep")
        if words[1] in found:
            raise TrimError(f"the typical sweep printed {words[1]} twice")
        try:
            found[words[1]] = float(words[2])
        except ValueError:
            raise TrimError(f"cannot read the line {line.strip()!r} of the typical sweep") from None
        if not math.isfinite(found[words[1]]):
            raise TrimError(f"the typical sweep printed {words[1]} as {words[2]}")
    missing = [name for name in TYPICAL_NAMES if name not in found]
    if missing:
        raise TrimError(f"the typical sweep printed no {', '.join(missing)}")
    for name, frequency in (("mid_hz", MID_BAND), ("test_hz", TEST_FREQUENCY)):
        if abs(found[name] / frequency - 1) > FREQUENCY_TOLERANCE:
            raise TrimError(f"the typical sweep put {name} at {found[name]:g} Hz, not {frequency:g} Hz")
    return TrimModel(gain_mid_db={code: found[f"code{code}_db"] for code in CODES}, gain_test_db=found["test_db"],
                     current_ma=found["current_ma"],
                     sheet_rolloff=tuple((found[f"{sheet_tag(factor)}_current_ma"], found[f"{sheet_tag(factor)}_rolloff_db"])
                                         for factor in SHEET_FACTORS))


# The tester holds the typical table as a file, made by `make typical` from the sweep below.
# Every run at the typical corner sweeps the design again and fails where the file no longer
# matches it, so the file cannot fall behind the circuit.
TYPICAL_TABLE = ROOT / "dunwakelna" / "typical.txt"
TABLE_TOLERANCE_DB = 0.02
TABLE_TOLERANCE_CURRENT = 0.005  # relative


def tester_model(path=TYPICAL_TABLE):
    """The typical model that the tester holds."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"the typical table {path} is missing; make typical writes it")
    return typical_model(path.read_text())


def typical_run(folder):
    """The sweep of the design under the kit's tt section and the moved-resistor runs, as ngspice
    printed them (the logs of TYPICAL_RUNS)."""
    text = simulate(folder, "typical", typical_sweep(), header=typical_header(folder))
    for factor in SHEET_FACTORS:
        text += simulate(folder, f"typical_{sheet_tag(factor)}", sheet_sweep(factor), header=typical_header(folder, factor))
    return text


def table_differences(table, fresh):
    """The figures of the typical table that the fresh sweep moves by more than the tolerance."""
    moved = [f"code {code}: {table.gain_mid_db[code]:.3f} against {fresh.gain_mid_db[code]:.3f} dB" for code in CODES
             if abs(table.gain_mid_db[code] - fresh.gain_mid_db[code]) > TABLE_TOLERANCE_DB]
    if abs(table.gain_test_db - fresh.gain_test_db) > TABLE_TOLERANCE_DB:
        moved.append(f"test gain: {table.gain_test_db:.3f} against {fresh.gain_test_db:.3f} dB")
    if abs(table.current_ma / fresh.current_ma - 1) > TABLE_TOLERANCE_CURRENT:
        moved.append(f"current: {table.current_ma:.3f} against {fresh.current_ma:.3f} mA")
    for factor, (table_ma, table_db), (fresh_ma, fresh_db) in zip(SHEET_FACTORS, table.sheet_rolloff, fresh.sheet_rolloff):
        if abs(table_ma / fresh_ma - 1) > TABLE_TOLERANCE_CURRENT:
            moved.append(f"current with resistors times {factor}: {table_ma:.3f} against {fresh_ma:.3f} mA")
        if abs(table_db - fresh_db) > TABLE_TOLERANCE_DB:
            moved.append(f"roll-off with resistors times {factor}: {table_db:.3f} against {fresh_db:.3f} dB")
    return moved


def check_typical_table(folder, path=TYPICAL_TABLE):
    """Fail where the committed typical table is not the design's own sweep."""
    fresh = typical_model(typical_run(folder))
    moved = table_differences(tester_model(path), fresh)
    if moved:
        raise TrimError(f"the typical table {path} no longer matches the design ({'; '.join(moved[:3])}); "
                        "run make typical")


def production_trim(folder):
    """The tester's two measurements of the die, the typical table, and the code they pick."""
    tester = measured(simulate(folder, "tester", TESTER), "tester", ["current_ma", "gain_db"])
    trim_model = tester_model()
    return tester, trim_model, pick_code(tester["current_ma"], tester["gain_db"], trim_model)


def measured(text, tag, names):
    found = values(text, tag)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"the {tag} run printed no number for {', '.join(missing)}")
    return found


# MISMATCH SAMPLE OR CORNER
# signoff leaves SIGNOFF_SEED empty at a corner and sets it to the sample's seed (1 or more), ends
# the header's first line with "sample SEED", and takes the kit's mismatch section, which turns
# MC_MM_SWITCH on. All three must agree, or the run cannot tell what it is.

def mismatch_sample(seed, header_text):
    """True for a mismatch sample, False for a corner, from SIGNOFF_SEED and the header's text."""
    if seed is None:
        raise TrimError("SIGNOFF_SEED is not set, so the run cannot tell a mismatch sample from a corner")
    seed = seed.strip()
    if seed and not (seed.isdigit() and int(seed) > 0):
        raise TrimError(f"SIGNOFF_SEED is {seed!r}, neither empty nor a seed")
    lines = header_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise TrimError("the header does not begin with its title line")
    title = lines[0][1:].split()
    titled = len(title) >= 3 and title[-2] == "sample"
    if titled and title[-1] != seed:
        raise TrimError(f"the header's title {lines[0]!r} names another sample than SIGNOFF_SEED {seed!r}")
    switches = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", header_text)
    if len(switches) != 1 or switches[0] not in ("0", "1"):
        raise TrimError(f"the header sets MC_MM_SWITCH as {switches or 'nothing'}, not once to 0 or 1")
    if not bool(seed) == titled == (switches[0] == "1"):
        raise TrimError(f"SIGNOFF_SEED {seed!r}, the title {lines[0]!r} and MC_MM_SWITCH={switches[0]} disagree "
                        "on whether this run is a mismatch sample")
    return bool(seed)


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    sample = mismatch_sample(os.environ.get("SIGNOFF_SEED"), Path(os.environ["SIGNOFF_HEADER"]).read_text())
    if os.environ.get("SIGNOFF_CORNER") == TYPICAL_CORNER and not sample:
        check_typical_table(folder)

    tester, trim_model, code = production_trim(folder)
    wanted = ["gain_min", "gain_mid"] + ["gain_untrimmed"] * (not sample)
    check = measured(simulate(folder, "check", check_deck(code, untrimmed=not sample)), "check", wanted)
    nf = max_noise_figure(folder / "noise.dat", float(os.environ["SIGNOFF_TEMP"]), 50.0, 0.4e9, 1.0e9)

    figures = {
        "tester_current_ma": tester["current_ma"],
        "tester_gain_db": tester["gain_db"],
        "typical_current_ma": trim_model.current_ma,
        "model_code_estimate_db": code_estimates(tester["gain_db"], tester["current_ma"], trim_model)[code],
        "gain_trimmed_db": check["gain_mid"],
        "gain_min_db": check["gain_min"],
        "nf_max_db": nf,
    }
    if not sample:
        reach = code_sweep(folder, "reach", (0, 15))
        matching = s_parameters(folder, code, os.environ.get("SIGNOFF_CHOKE_NH"))
        figures |= {"gain_untrimmed_db": check["gain_untrimmed"], "code0_db": reach[0], "code15_db": reach[15],
                    "s11_max_db": matching["s11_max_db"], "k_min": matching["k_min"]}

    print(f"code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    run(main)

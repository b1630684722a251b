import math
import os
from dataclasses import dataclass
from pathlib import Path

from dunwakelna import model
from dunwakelna.data import MeasurementError, run
from dunwakelna.deck import simulate, values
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

# A die whose supply current lies outside this window, as a ratio to the typical model's, or
# whose best code would leave the trimmed-gain window of the specification, is rejected rather
# than trimmed.
# The window came from signoff sim signoff/dunwakelna.toml trim (lna_core extracted, circuit of
# commit 99e227b). Against the typical 9.881 mA the tester reads 8.159 mA on slow devices with
# high resistors (ss_hot, ratio 0.826) and 12.834 mA on fast ones with low resistors (ff_cold,
# 1.299). Thirty mismatch samples at tt read 8.231 to 11.583 mA, a sigma of 7.8% of typical.
# Each end is its corner's ratio moved out by four sigmas (0.570 and 1.702), rounded out to 0.05.
# Four rather than three sigmas because 30 samples leave sigma uncertain by about a third.
CURRENT_WINDOW = (0.55, 1.75)
GAIN_WINDOW_DB = (11.0, 13.0)

KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"  # under $PDK_ROOT
TYPICAL_SECTION = "tt"


class TrimError(MeasurementError):
    pass


@dataclass
class TrimModel:
    """The typical model of the design at the tester's temperature and supply."""
    gain_mid_db: dict   # code -> gain at mid-band
    gain_test_db: float  # gain at the test frequency and the test code
    current_ma: float    # supply current at the test code


def code_estimates(gain_db, trim_model):
    """Mid-band gain of each code: the measured 0.9 GHz gain stepped by the model's differences."""
    return {code: gain_db + trim_model.gain_mid_db[code] - trim_model.gain_test_db for code in CODES}


def pick_code(current_ma, gain_db, trim_model, target=TARGET_DB):
    """The code whose mid-band gain, as the model steps it from the measured one, lies nearest target.

    The measured 0.9 GHz gain at the test code is moved to mid-band and to each code by the
    model's differences, so the die's own gain sets the level and the model only the steps. Of two
    codes as near, the lower is taken.
    """
    for label, value in (("supply current", current_ma), ("0.9 GHz gain", gain_db)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"the measured {label} is not a number: {value!r}")
    table = trim_model.gain_mid_db
    if sorted(table) != list(CODES):
        raise TrimError(f"the model gives codes {sorted(table)}, not 0 to 15")
    if not all(math.isfinite(value) for value in list(table.values()) + [trim_model.gain_test_db, trim_model.current_ma]):
        raise TrimError("the model holds a figure that is not a number")
    if not trim_model.current_ma > 0:
        raise TrimError(f"the model's supply current is {trim_model.current_ma} mA")
    low, high = CURRENT_WINDOW
    if not low <= current_ma / trim_model.current_ma <= high:
        raise TrimError(f"supply current {current_ma:.3f} mA is outside {low:.2f} to {high:.2f} times "
                        f"the typical {trim_model.current_ma:.3f} mA")
    estimate = code_estimates(gain_db, trim_model)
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
alterparam code = 8
reset
ac lin 1 {mid_band} {mid_band}
let gain = db(2*(v(outp)-v(outn)))
echo "check gain_untrimmed $&gain"
.endc
"""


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


def typical_header(folder):
    """The tester's model header in folder: tt, no mismatch, 27 C and 1.8 V."""
    if not os.environ.get("PDK_ROOT"):
        raise TrimError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"], KIT_LIBRARY)
    if not library.is_file():
        raise TrimError(f"the kit library {library} is missing")
    lines = typical_section(library.read_text(), library.parent)
    header = Path(folder) / "typical_header.spice"
    header.write_text("\n".join([f"* {TYPICAL_SECTION} from {library}", *lines, TESTER_CONDITIONS, ""]))
    return header


def tester_model(folder, netlist_text):
    """The typical model at the tester, from block simulations of netlist_text at tt, 27 C and 1.8 V."""
    parameters = model.characterise(folder, netlist_text, vdd=TEST_VDD, temp=TEST_TEMP, noise_and_distortion=False,
                                    header=typical_header(folder))
    return TrimModel(
        gain_mid_db={code: model.gain_db(parameters, MID_BAND, code) for code in CODES},
        gain_test_db=model.gain_db(parameters, TEST_FREQUENCY, TEST_CODE),
        current_ma=parameters.supply_ma)


def production_trim(folder, netlist_text):
    """The tester's two measurements of the die, the typical model, and the code they pick."""
    tester = measured(simulate(folder, "tester", TESTER), "tester", ["current_ma", "gain_db"])
    trim_model = tester_model(folder, netlist_text)
    return tester, trim_model, pick_code(tester["current_ma"], tester["gain_db"], trim_model)


def measured(text, tag, names):
    found = values(text, tag)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"the {tag} run printed no number for {', '.join(missing)}")
    return found


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    tester, trim_model, code = production_trim(folder, netlist)
    reach = code_sweep(folder, "reach", (0, 15))

    check = measured(simulate(folder, "check", CHECK.format(code=code, mid_band=MID_BAND)), "check",
                     ["gain_min", "gain_mid", "gain_untrimmed"])
    nf = max_noise_figure(folder / "noise.dat", float(os.environ["SIGNOFF_TEMP"]), 50.0, 0.4e9, 1.0e9)

    print(f"tester_current_ma = {tester['current_ma']:.4f}")
    print(f"tester_gain_db = {tester['gain_db']:.4f}")
    print(f"typical_current_ma = {trim_model.current_ma:.4f}")
    print(f"model_code_estimate_db = {code_estimates(tester['gain_db'], trim_model)[code]:.4f}")
    print(f"code = {code}")
    print(f"code0_db = {reach[0]:.4f}")
    print(f"code15_db = {reach[15]:.4f}")
    print(f"gain_trimmed_db = {check['gain_mid']:.4f}")
    print(f"gain_min_db = {check['gain_min']:.4f}")
    print(f"nf_max_db = {nf:.4f}")
    print(f"gain_untrimmed_db = {check['gain_untrimmed']:.4f}")


if __name__ == "__main__":
    run(main)

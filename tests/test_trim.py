import math
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from dunwakelna.data import MeasurementError
from dunwakelna.deck import values
from dunwakelna.trim import tester_model as read_table
from dunwakelna.trim_search import half_step, nearest
from dunwakelna.trim import (CURRENT_WINDOW, GAIN_WINDOW_DB, SHEET_FACTORS, TARGET_DB, WINDOW_TYPICAL_MA, WINDOW_TYPICAL_TOLERANCE, TrimError, TrimModel, measured, mismatch_sample,
                             moved_resistors, pick_code, rolloff_db, sheet_sweep, table_differences, typical_header,
                             typical_model, typical_section, typical_sweep, with_choke)

CASES = Path(__file__).resolve().parent / "cases"


def level(current_ma, roll_db=0.5):
    """Moved-resistor points that leave the roll-off at roll_db whatever the current."""
    return ((current_ma * 1.1, roll_db), (current_ma * 0.9, roll_db))


def rising(step_db=0.25, start_db=10.3, test_db=None, current_ma=9.0):
    gains = {code: start_db + step_db * code for code in range(16)}
    # the test frequency reads 0.5 dB under mid-band
    return TrimModel(gain_mid_db=gains, gain_test_db=gains[8] - 0.5 if test_db is None else test_db,
                     current_ma=current_ma, sheet_rolloff=level(current_ma))


# The model puts code 8 at 12.3 dB and the test frequency at 11.8 dB.

def test_a_die_on_the_model_takes_the_code_nearest_the_target():
    assert pick_code(9.0, 11.8, rising(), target=12.3) == 8
    assert pick_code(9.0, 11.8, rising(), target=11.3) == 4


def test_the_measured_gain_sets_the_level():
    # a die 0.6 dB low reads 11.2 dB at 0.9 GHz, so it needs 0.6 dB more, which is 2.4 steps
    assert pick_code(9.0, 11.2, rising(), target=12.3) == 10
    assert pick_code(9.0, 12.4, rising(), target=12.3) == 6


def test_a_die_between_two_codes():
    # 0.1 dB and 0.15 dB from the two nearest codes
    assert pick_code(9.0, 11.8 + 0.1, rising(), target=12.3 - 0.05 + 0.25) == 8
    assert pick_code(9.0, 11.8 - 0.1, rising(), target=12.3 + 0.05) == 9


def test_a_tie_takes_the_lower_code():
    # codes 8 and 9 land at 12.5 and 13.0 dB, both 0.25 dB from the target
    assert pick_code(9.0, 12.0, rising(step_db=0.5, start_db=10.0), target=12.75) == 8


def test_unequal_misses_in_both_orders():
    model = TrimModel(gain_mid_db={code: 8.0 for code in range(16)}, gain_test_db=7.5, current_ma=9.0,
                      sheet_rolloff=level(9.0))
    model.gain_mid_db[5], model.gain_mid_db[6] = 12.2, 12.5
    assert pick_code(9.0, 7.5, model, target=12.3) == 5
    model.gain_mid_db[5], model.gain_mid_db[6] = 12.5, 12.2
    assert pick_code(9.0, 7.5, model, target=12.3) == 6


# ROLL-OFF READ FROM THE CURRENT
# The typical design rolls off 0.7 dB from mid-band to 0.9 GHz at 10 mA, 0.8 dB at 9 mA and
# 0.62 dB at 11 mA.

def sloped():
    gains = {code: 10.3 + 0.25 * code for code in range(16)}
    return TrimModel(gain_mid_db=gains, gain_test_db=gains[8] - 0.7, current_ma=10.0,
                     sheet_rolloff=((9.0, 0.8), (11.0, 0.62)))


@pytest.mark.parametrize("current_ma, roll_db", [(10.0, 0.7), (9.0, 0.8), (11.0, 0.62), (10.5, 0.66), (9.5, 0.75),
                                                 (12.0, 0.54), (8.0, 0.9)])
def test_the_rolloff_is_read_along_the_current(current_ma, roll_db):
    assert rolloff_db(current_ma, sloped()) == pytest.approx(roll_db, abs=1e-9)


def test_the_points_may_come_in_either_order():
    model = sloped()
    model.sheet_rolloff = model.sheet_rolloff[::-1]
    assert rolloff_db(10.5, model) == pytest.approx(0.66, abs=1e-9)


def test_a_die_of_more_current_is_read_with_less_rolloff():
    # at 11 mA a die that reads 11.5 dB at 0.9 GHz lies 0.62 dB under mid-band, so codes 8 and 9
    # land at 12.12 and 12.37 dB and code 9 is nearer 12.29 dB; at the typical 10 mA the 0.7 dB
    # puts them at 12.2 and 12.45 dB, and code 8 is nearer
    assert pick_code(11.0, 11.5, sloped(), target=12.29) == 9
    assert pick_code(10.0, 11.5, sloped(), target=12.29) == 8


@pytest.mark.parametrize("points", [((9.0, 0.8),), ((9.0, 0.8), (11.0, 0.62), (12.0, 0.5)), ((9.0, 0.8), (11.0,)),
                                    ((9.0, math.nan), (11.0, 0.62)), ((9.0, 0.8), (11.0, "0.62")),
                                    ((9.9, 0.8), (11.0, 0.62)), ((9.0, 0.8), (9.0, 0.62)), ((10.0, 0.8), (11.0, 0.62))])
def test_moved_resistor_points_that_cannot_be_read_fail(points):
    model = sloped()
    model.sheet_rolloff = points
    with pytest.raises(TrimError, match="model"):
        pick_code(10.0, 11.5, model, target=12.15)


KIT_RESISTORS = """* kit resistor parameters
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
.param sw_poly_head_res = {1.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.025,1)
"""


def test_the_moved_resistors_scale_the_body_and_the_heads_only():
    moved = moved_resistors(KIT_RESISTORS, 0.9).splitlines()
    assert moved[1].startswith(".param sw_sky130_fd_pr__res_high_po_rs = {292.5+corner_factor*0.0} + ")
    assert moved[2] == KIT_RESISTORS.splitlines()[2]
    assert moved[3].startswith(".param sw_poly_head_res = {0.9+corner_factor*0.0} + ")


@pytest.mark.parametrize("text", [KIT_RESISTORS.replace("sw_poly_head_res", "sw_poly_head"),
                                  KIT_RESISTORS + KIT_RESISTORS.splitlines()[1] + "\n",
                                  KIT_RESISTORS.replace("{325.0+corner_factor", "{corner_factor")])
def test_a_resistor_file_without_each_parameter_once_fails(text):
    with pytest.raises(TrimError, match="times, not once"):
        moved_resistors(text, 0.9)


def test_the_moved_header_includes_the_moved_file_only(tmp_path):
    nominal = typical_header(tmp_path).read_text().splitlines()
    for factor in SHEET_FACTORS:
        lines = typical_header(tmp_path, factor).read_text().splitlines()
        changed = [(old, new) for old, new in zip(nominal, lines) if old != new]
        assert len(lines) == len(nominal) and len(changed) == 1
        old, new = changed[0]
        assert old.endswith('parameters_res_nom.spice"')
        moved = Path(new.split(None, 1)[1].strip('"'))
        assert moved.parent == tmp_path.resolve() and f"{325.0 * factor:g}+corner_factor" in moved.read_text()


# CURRENT WINDOW

@pytest.mark.parametrize("current_ma", [0.0, -9.0, 9.0 * CURRENT_WINDOW[0] * 0.99, 9.0 * CURRENT_WINDOW[1] * 1.01, 1e6])
def test_a_current_out_of_range_is_an_error(current_ma):
    with pytest.raises(TrimError, match="supply current"):
        pick_code(current_ma, 11.8, rising(), target=12.3)


def test_a_current_inside_either_edge_is_taken():
    assert pick_code(9.0 * CURRENT_WINDOW[0] * 1.01, 11.8, rising(), target=12.3) == 8
    assert pick_code(9.0 * CURRENT_WINDOW[1] * 0.99, 11.8, rising(), target=12.3) == 8


def test_the_window_is_a_ratio_to_the_typical_current():
    # a die of 9 mA is typical against a model of 9 mA and half of it against one of 18 mA
    assert pick_code(18.0, 11.8, rising(current_ma=18.0), target=12.3) == 8
    with pytest.raises(TrimError, match="supply current"):
        pick_code(9.0, 11.8, rising(current_ma=18.0), target=12.3)


def test_the_window_holds_slow_and_fast_dies_and_no_gross_fault():
    # against one typical model a slow die reads about 12% low and a fast one about 18% high
    typical, dies = corner_figures()
    ratios = [die["current_ma"] / typical.current_ma for die in dies.values()]
    assert min(ratios) < 0.9 and max(ratios) > 1.15
    assert CURRENT_WINDOW[0] < min(ratios) and CURRENT_WINDOW[1] > max(ratios)
    assert CURRENT_WINDOW[0] > 0.5 and CURRENT_WINDOW[1] < 2.0


def test_the_window_was_sized_from_the_typical_current_of_the_committed_table():
    # a design whose typical current moves needs its window sized again
    assert abs(read_table().current_ma / WINDOW_TYPICAL_MA - 1) <= WINDOW_TYPICAL_TOLERANCE


def test_a_model_without_current_fails():
    with pytest.raises(TrimError, match="model"):
        pick_code(9.0, 11.8, rising(current_ma=0.0), target=12.3)


@pytest.mark.parametrize("gain_db", [5.0, 20.0])
def test_a_gain_out_of_range_is_an_error(gain_db):
    with pytest.raises(TrimError, match="codes at"):
        pick_code(9.0, gain_db, rising(), target=12.3)


@pytest.mark.parametrize("current_ma, gain_db", [(math.nan, 11.8), (9.0, math.nan), (None, 11.8), (9.0, "11.8")])
def test_a_measurement_that_is_not_a_number_fails(current_ma, gain_db):
    with pytest.raises(TrimError, match="not a number"):
        pick_code(current_ma, gain_db, rising(), target=12.3)


def test_a_model_without_every_code_fails():
    model = rising()
    del model.gain_mid_db[9]
    with pytest.raises(TrimError, match="codes"):
        pick_code(9.0, 11.8, model, target=12.3)


def test_a_model_figure_that_is_not_a_number_fails():
    model = rising()
    model.gain_mid_db[3] = math.nan
    with pytest.raises(TrimError):
        pick_code(9.0, 11.8, model, target=12.3)


def test_tester_lines_are_read_by_tag():
    text = "Circuit: * tester\ntester current_ma 9.88\ntester gain_db 11.86\nreach 0 9.4\n"
    assert measured(text, "tester", ["current_ma", "gain_db"]) == {"current_ma": 9.88, "gain_db": 11.86}
    assert values(text, "reach") == {"0": 9.4}


def test_a_missing_tester_line_fails():
    with pytest.raises(MeasurementError, match="gain_db"):
        measured("tester current_ma 9.88\n", "tester", ["current_ma", "gain_db"])


@pytest.mark.parametrize("line", ["tester gain_db", "tester gain_db 12.1 dB", "tester gain_db twelve"])
def test_a_garbled_tester_line_fails(line):
    with pytest.raises(MeasurementError):
        measured(f"tester current_ma 9.88\n{line}\n", "tester", ["current_ma", "gain_db"])


def test_a_low_die_that_still_reaches_the_window_takes_the_top_code():
    # code 15 lands at 11.2 dB, short of the target but inside 11 to 13 dB
    assert pick_code(9.0, 11.2 - (14.05 - 11.8), rising(), target=12.3) == 15


def test_a_die_just_outside_the_window_is_an_error():
    # code 15 lands at 10.9 dB
    with pytest.raises(TrimError, match="no code reaches"):
        pick_code(9.0, 10.9 - (14.05 - 11.8), rising(), target=12.3)


# TYPICAL HEADER
# The mismatch section comes first, so that a reader which takes the first .lib would be caught.

LIBRARY = """\
* kit library
.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/models_fet.spice
.endl tt_mm

.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1

* model files
.include continuous/models_fet.spice
.include /elsewhere/corners/tt.spice
.endl tt

.lib ss
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_ss.spice
.endl ss
"""


def test_the_tt_section_is_read_with_absolute_paths():
    assert typical_section(LIBRARY, "/kit/combined") == [
        ".param MC_MM_SWITCH=0",
        ".param corner_factor=1",
        '.include "/kit/combined/continuous/models_fet.spice"',
        '.include "/elsewhere/corners/tt.spice"',
    ]


@pytest.mark.parametrize("library, message", [
    (LIBRARY.replace(".lib tt\n", ".lib tx\n"), "no complete section"),
    (LIBRARY.split(".endl tt\n")[0], "no complete section"),
    (LIBRARY.replace("MC_MM_SWITCH=0\n.param corner", "MC_MM_SWITCH=1\n.param corner"), "mismatch"),
    (LIBRARY.replace(".param MC_MM_SWITCH=0\n.param corner", ".param corner"), "mismatch"),
    (LIBRARY.replace("* model files\n", "models here\n"), "cannot read"),
    (LIBRARY.replace(".include continuous/models_fet.spice\n.include /elsewhere/corners/tt.spice\n", ""), "includes no"),
])
def test_a_wrong_tt_section_fails(library, message):
    with pytest.raises(TrimError, match=message):
        typical_section(library, "/kit")


def test_the_kit_header_is_tt_at_the_tester(tmp_path):
    header = typical_header(tmp_path)
    lines = header.read_text().splitlines()
    includes = [Path(line.split(None, 1)[1].strip('"')) for line in lines if line.startswith(".include")]
    assert includes and all(path.is_absolute() and path.is_file() for path in includes)
    assert any(path.name == "parameters_fet_tt.spice" for path in includes)
    assert not any("_mm" in path.name or "_ss" in path.name or "_ff" in path.name for path in includes)
    assert ".param MC_MM_SWITCH=0" in lines
    assert lines[-2:] == [".temp 27", ".param vdd=1.8"]


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(TrimError, match="missing"):
        typical_header(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TrimError, match="PDK_ROOT"):
        typical_header(tmp_path)


# FIGURES OF THE DESIGN
# The routine sees only the typical table and each die's two tester figures, and its code is
# judged by the die's own gain at the corner's supply and temperature.

def corner_figures():
    table = tomllib.loads((CASES / "trim_corners.toml").read_text())
    typical = table["typical"]
    model = TrimModel(gain_mid_db=dict(enumerate(typical["gain_mid_db"])), gain_test_db=typical["gain_test_db"],
                      current_ma=typical["current_ma"],
                      sheet_rolloff=tuple(zip(typical["sheet_current_ma"], typical["sheet_rolloff_db"])))
    return model, table["corner"]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"])
def test_every_corner_is_trimmed_into_the_window_from_the_typical_table(corner):
    typical, dies = corner_figures()
    die = dies[corner]
    assert len(die["gain_mid_db"]) == 16
    code = pick_code(die["current_ma"], die["gain_test_db"], typical)
    low, high = GAIN_WINDOW_DB
    assert low <= die["gain_mid_db"][code] <= high


# The routine aims at TARGET_DB at the tester's 27 C and 1.8 V, so its code is judged there against
# the code whose gain lies nearest the target: it may miss it by no more than half the die's own
# step between the two. Before the routine read the roll-off from the current, the fast corners
# failed here (code 12 against 13; doc/failures.rst, "Fast die trimmed one code low").
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"])
def test_the_routine_lands_within_half_a_step_of_the_nearest_code(corner):
    typical, dies = corner_figures()
    die = dies[corner]
    gains = die["tester_mid_db"]
    assert len(gains) == 16
    code = pick_code(die["current_ma"], die["gain_test_db"], typical)
    best = nearest(gains, TARGET_DB)
    step = half_step(gains, best, TARGET_DB)
    assert abs(gains[code] - TARGET_DB) <= abs(gains[best] - TARGET_DB) + step


def test_the_extreme_mismatch_samples_pass_the_current_window():
    typical, _ = corner_figures()
    table = tomllib.loads((CASES / "trim_corners.toml").read_text())
    currents = table["mismatch"]["current_ma"]
    assert len(currents) == 2 and currents[0] < typical.current_ma < currents[1]
    for current_ma in currents:
        assert pick_code(current_ma, typical.gain_test_db, typical) in range(16)


# TYPICAL SWEEP
# The reader takes the lines that the sweep echoes, each name exactly once.

def typical_text(gains=None, test_db=12.5051, current_ma=10.5349, mid_hz=6.5e8, test_hz=9e8,
                 sheet=((11.7, 0.66), (9.6, 0.81))):
    gains = gains or {code: 10.0 + 0.25 * code for code in range(16)}
    lines = ["Circuit: * typical", "Doing analysis at TEMP = 27.000000"]
    lines += [f"typical code{code}_db {gain}" for code, gain in gains.items()]
    lines += [f"typical test_db {test_db}", f"typical current_ma {current_ma}", f"typical mid_hz {mid_hz}",
              f"typical test_hz {test_hz}"]
    for tag, (sheet_ma, sheet_db) in zip(("sheet90", "sheet110"), sheet):
        lines += [f"Circuit: * typical_{tag}", f"typical {tag}_current_ma {sheet_ma}", f"typical {tag}_rolloff_db {sheet_db}"]
    return "\n".join(lines) + "\n"


def test_a_known_table_is_read():
    gains = {code: 10.0 + 0.25 * code for code in range(16)}
    model = typical_model(typical_text(gains))
    assert model.gain_mid_db == gains
    assert model.gain_test_db == 12.5051 and model.current_ma == 10.5349
    assert model.sheet_rolloff == ((11.7, 0.66), (9.6, 0.81))


@pytest.mark.parametrize("name", ["code9_db", "sheet90_current_ma", "sheet110_rolloff_db"])
def test_a_missing_figure_fails(name):
    text = "\n".join(line for line in typical_text().splitlines() if not line.startswith(f"typical {name} "))
    with pytest.raises(TrimError, match=name):
        typical_model(text)


@pytest.mark.parametrize("line", [
    "typical code3_db", "typical code3_db 12.1 dB", "typical code3_db twelve", "typical code3_db nan",
    "typical code16_db 12.1", "typical code3_db 12.1\ntypical code3_db 12.2",
])
def test_a_garbled_or_repeated_line_fails(line):
    text = typical_text().replace("typical code3_db 10.75\n", line + "\n")
    assert line in text
    with pytest.raises(TrimError):
        typical_model(text)


@pytest.mark.parametrize("mid_hz, test_hz", [(9e8, 6.5e8), (4e8, 9e8), (6.5e8, 1.8e9)])
def test_a_sweep_off_its_frequencies_fails(mid_hz, test_hz):
    with pytest.raises(TrimError, match="Hz"):
        typical_model(typical_text(mid_hz=mid_hz, test_hz=test_hz))


def pole_run(folder, sweep):
    deck = folder / "typical_pole.cir"
    deck.write_text((CASES / "typical_pole.cir").read_text().replace("@SWEEP@", sweep))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def test_the_sweeps_read_known_gains_in_ngspice(tmp_path):
    # c+1 times a pole at mid-band: 3.01 dB down there, and 10 mA from 1.8 V into 180 ohm; the
    # moved-resistor runs, which move no resistor of this circuit, read code 8 alone
    text = pole_run(tmp_path, typical_sweep()) + "".join(pole_run(tmp_path, sheet_sweep(factor)) for factor in SHEET_FACTORS)
    model = typical_model(text)
    for code in range(16):
        assert model.gain_mid_db[code] == pytest.approx(20 * math.log10(code + 1) - 10 * math.log10(2), abs=1e-3)
    pole = 10 * math.log10(1 + (0.9 / 0.65) ** 2)
    assert model.gain_test_db == pytest.approx(20 * math.log10(9) - pole, abs=1e-3)
    assert model.current_ma == pytest.approx(10.0, rel=1e-4)
    assert len(model.sheet_rolloff) == len(SHEET_FACTORS)
    for current_ma, roll_db in model.sheet_rolloff:
        assert current_ma == pytest.approx(10.0, rel=1e-4)
        assert roll_db == pytest.approx(pole - 10 * math.log10(2), abs=1e-3)


# TYPICAL TABLE
# The tester reads the committed table, and the run at the typical corner compares it with a fresh
# sweep of the design.

def test_the_committed_table_is_read_with_its_comments(tmp_path):
    path = tmp_path / "typical.txt"
    path.write_text("# Generated by make typical; do not edit.\n" + typical_text())
    assert read_table(path).gain_mid_db[4] == 11.0


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(TrimError, match="make typical"):
        read_table(tmp_path / "typical.txt")


def test_a_table_that_matches_its_sweep_moves_nothing():
    table = typical_model(typical_text())
    assert table_differences(table, typical_model(typical_text())) == []


@pytest.mark.parametrize("code, step", [(0, 0.03), (15, -0.03), (8, 0.5)])
def test_a_code_moved_past_the_tolerance_is_named_in_either_direction(code, step):
    gains = {c: 10.0 + 0.25 * c for c in range(16)}
    moved = {**gains, code: gains[code] + step}
    for table, fresh in ((gains, moved), (moved, gains)):
        names = table_differences(typical_model(typical_text(table)), typical_model(typical_text(fresh)))
        assert names and names[0].startswith(f"code {code}:")


def test_a_gain_within_the_tolerance_is_not_named():
    gains = {c: 10.0 + 0.25 * c for c in range(16)}
    nearly = {c: g + 0.01 for c, g in gains.items()}
    assert table_differences(typical_model(typical_text(gains)), typical_model(typical_text(nearly))) == []


@pytest.mark.parametrize("fresh_ma", [10.5349 * 1.01, 10.5349 * 0.99])
def test_a_current_moved_one_percent_is_named(fresh_ma):
    names = table_differences(typical_model(typical_text()), typical_model(typical_text(current_ma=fresh_ma)))
    assert names == [f"current: 10.535 against {fresh_ma:.3f} mA"]


def test_a_moved_test_gain_is_named():
    names = table_differences(typical_model(typical_text()), typical_model(typical_text(test_db=12.6)))
    assert names == ["test gain: 12.505 against 12.600 dB"]


def test_a_moved_resistor_run_that_moved_is_named():
    fresh = typical_model(typical_text(sheet=((11.7, 0.70), (9.8, 0.81))))
    names = table_differences(typical_model(typical_text()), fresh)
    assert names == ["roll-off with resistors times 0.9: 0.660 against 0.700 dB",
                     "current with resistors times 1.1: 9.600 against 9.800 mA"]


# CHOKE OF A RECORD

def test_the_choke_is_replaced_once():
    deck = "* sp\n.param code=3 choke_nh=24\nxpad rfin 0 lna_pad lchoke={choke_nh*1e-9}\n"
    assert with_choke(deck, "22.8").splitlines()[1] == ".param code=3 choke_nh=22.8"
    assert "{choke_nh*1e-9}" in with_choke(deck, 25.2)


@pytest.mark.parametrize("deck", ["* sp\n.param code=3\n", "* sp\n.param choke_nh=24\n.param choke_nh=24\n"])
def test_a_deck_without_one_choke_setting_fails(deck):
    with pytest.raises(TrimError, match="choke_nh"):
        with_choke(deck, 22.8)


def test_a_garbled_choke_fails():
    with pytest.raises(ValueError):
        with_choke("* sp\n.param choke_nh=24\n", "twenty")


# MISMATCH SAMPLE OR CORNER

def header(title="* tt", switch="0"):
    return "\n".join([title, f".param MC_MM_SWITCH={switch}", ".param MC_PR_SWITCH=0",
                      ".include /kit/continuous/models_fet.spice", ".option seed=1", ".temp 27", ".param vdd=1.8", ""])


def test_a_corner_and_a_sample_are_told_apart():
    assert mismatch_sample("", header()) is False
    assert mismatch_sample("", header("* ss_cold vdd=1.62")) is False
    assert mismatch_sample("10002", header("* tt sample 10002", "1")) is True
    assert mismatch_sample("3", header("* tt vdd=1.62 sample 3", "1")) is True


@pytest.mark.parametrize("seed, text", [
    (None, header()),
    ("abc", header()),
    ("0", header()),
    ("-3", header("* tt sample -3", "1")),
    ("", header("* tt sample 4", "1")),
    ("4", header()),
    ("4", header("* tt sample 5", "1")),
    ("4", header("* tt sample 4", "0")),
    ("", header(switch="1")),
    ("", header().replace(".param MC_MM_SWITCH=0\n", "")),
    ("", header() + ".param MC_MM_SWITCH=0\n"),
    ("", header().split("\n", 1)[1]),
    ("", ""),
])
def test_a_run_that_cannot_be_told_fails(seed, text):
    with pytest.raises(TrimError):
        mismatch_sample(seed, text)


def test_the_sp_bench_holds_the_fixture_choke():
    # the sp bench names the choke so that a record can move it, and must start from the same part
    root = Path(__file__).resolve().parent.parent
    fixture = (root / "benches" / "environment.spice").read_text()
    default = re.search(r"(?m)^\.subckt lna_pad .*\blchoke=([0-9.]+)n\b", fixture)
    bench = re.search(r"(?m)^\.param .*\bchoke_nh=([0-9.]+)\b", (root / "benches" / "sp.sp").read_text())
    assert default and bench and float(default[1]) == float(bench[1])

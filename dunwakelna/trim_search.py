import os
from pathlib import Path

from dunwakelna import trim
from dunwakelna.data import run

# The routine's code, from the typical table and the tester's two measurements, against the code
# that a search over every code on transistors finds for the same die at the tester's conditions,
# where the routine aims. The gains at the corner's own supply and temperature show what the
# drift from 27 C and 1.8 V then adds.


def nearest(gains, target):
    return min(trim.CODES, key=lambda code: (abs(gains[code] - target), code))


def half_step(gains, code, target):
    """Half the die's own step from code to its neighbour on the other side of target."""
    neighbour = code + 1 if gains[code] < target else code - 1
    neighbour = min(max(neighbour, trim.CODES[0]), trim.CODES[-1])
    return abs(gains[neighbour] - gains[code]) / 2


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])

    tester, typical, routine = trim.production_trim(folder)
    at_tester = trim.code_sweep(folder, "search_tester", trim.CODES)
    at_corner = trim.code_sweep(folder, "search_corner", trim.CODES, conditions="")
    best = nearest(at_tester, trim.TARGET_DB)

    print(f"routine_code = {routine}")
    print(f"nearest_code = {best}")
    print(f"routine_error_db = {at_tester[routine] - trim.TARGET_DB:.4f}")
    print(f"nearest_error_db = {at_tester[best] - trim.TARGET_DB:.4f}")
    print(f"half_step_db = {half_step(at_tester, best, trim.TARGET_DB):.4f}")
    print(f"corner_trimmed_db = {at_corner[routine]:.4f}")
    print(f"tester_current_ma = {tester['current_ma']:.4f}")
    print(f"tester_gain_db = {tester['gain_db']:.4f}")
    print(f"typical_current_ma = {typical.current_ma:.4f}")
    print(f"typical_test_db = {typical.gain_test_db:.4f}")
    for factor, (current_ma, roll_db) in zip(trim.SHEET_FACTORS, typical.sheet_rolloff):
        print(f"typical_{trim.sheet_tag(factor)}_current_ma = {current_ma:.4f}")
        print(f"typical_{trim.sheet_tag(factor)}_rolloff_db = {roll_db:.4f}")
    print(f"routine_rolloff_db = {trim.rolloff_db(tester['current_ma'], typical):.4f}")
    print(f"tester_rolloff_db = {at_tester[trim.TEST_CODE] - tester['gain_db']:.4f}")
    for code in trim.CODES:
        print(f"typical_code{code}_db = {typical.gain_mid_db[code]:.4f}")
    for code in trim.CODES:
        print(f"tester_code{code}_db = {at_tester[code]:.4f}")
    for code in trim.CODES:
        print(f"corner_code{code}_db = {at_corner[code]:.4f}")


if __name__ == "__main__":
    run(main)

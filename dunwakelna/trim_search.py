import os
from pathlib import Path

from dunwakelna import trim
from dunwakelna.data import run

# The routine's code, from the typical model and the tester's two measurements, against the code
# that a search over every code on transistors finds at the corner's own supply and temperature.
CORNER_TARGET_DB = 12.0


def nearest(gains, target):
    return min(trim.CODES, key=lambda code: (abs(gains[code] - target), code))


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])

    tester, typical, routine = trim.production_trim(folder)
    at_corner = trim.code_sweep(folder, "search_corner", trim.CODES, conditions="")
    best = nearest(at_corner, CORNER_TARGET_DB)

    print(f"routine_code = {routine}")
    print(f"nearest_code = {best}")
    print(f"routine_error_db = {at_corner[routine] - CORNER_TARGET_DB:.4f}")
    print(f"nearest_error_db = {at_corner[best] - CORNER_TARGET_DB:.4f}")
    print(f"tester_current_ma = {tester['current_ma']:.4f}")
    print(f"tester_gain_db = {tester['gain_db']:.4f}")
    print(f"typical_current_ma = {typical.current_ma:.4f}")
    print(f"typical_test_db = {typical.gain_test_db:.4f}")
    for code in trim.CODES:
        print(f"typical_code{code}_db = {typical.gain_mid_db[code]:.4f}")
    for code in trim.CODES:
        print(f"corner_code{code}_db = {at_corner[code]:.4f}")


if __name__ == "__main__":
    run(main)

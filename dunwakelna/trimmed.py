import argparse
import math
import os
import re
from pathlib import Path

from dunwakelna import trim
from dunwakelna.data import MeasurementError, figure_line, run
from dunwakelna.deck import deck_at_code, simulate_alone

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"(?i)\bmeas\w*\b.*\bfailed\b|\berror\b.*\bmeas")


def printed(text, names):
    """The values of the lines 'NAME = VALUE' that ngspice printed for names, each exactly once."""
    failed = [line.strip() for line in text.splitlines() if FAILED_MEASURE.search(line)]
    if failed:
        raise MeasurementError(f"a measure failed: {failed[0]!r}")
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if name in found:
            raise MeasurementError(f"{name} was printed twice")
        try:
            found[name] = float(match[2])
        except ValueError:
            raise MeasurementError(f"cannot read the line {line.strip()!r}") from None
        if not math.isfinite(found[name]):
            raise MeasurementError(f"{name} was printed as {match[2]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no line '{missing[0]} = number' was printed")
    return [found[name] for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m dunwakelna.trimmed",
        description="A plain bench deck at the code that the production trim picks for this die.")
    parser.add_argument("deck", help="plain ngspice deck that sets the parameter code once")
    parser.add_argument("figures", nargs="+", help="names that the deck prints as 'NAME = VALUE'")
    args = parser.parse_args(argv)
    names = [name.lower() for name in args.figures]
    folder = Path(os.environ["SIGNOFF_DIR"])

    _, _, code = trim.production_trim(folder)
    text = simulate_alone(folder, Path(args.deck).stem, deck_at_code(args.deck, code))
    values = printed(text, names)

    print(f"code = {code}")
    for name, value in zip(names, values):
        print(figure_line(name, value))
    return 0


if __name__ == "__main__":
    run(main)

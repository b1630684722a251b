import argparse
import re
import shlex
import subprocess
import sys
from pathlib import Path

RUNS = re.compile(r"runs in (\S+?)\s*$")
ROW = re.compile(r"row (\S+), ([^:]+):")
KIT_CELL = re.compile(r"sky130_fd_sc_\w+__")


class SummaryError(Exception):
    pass


def views(netlists):
    """Each cell's view, by the first line of its netlist in a run's netlists folder."""
    found = {}
    for path in sorted(Path(netlists).glob("*.spice")):
        lines = path.read_text(errors="replace").splitlines()
        if not lines or not lines[0].startswith("*"):
            raise SummaryError(f"{path} does not begin with a comment line naming its view")
        found[path.name.split(".")[0]] = "extracted" if "extracted by Magic" in lines[0] else "schematic"
    return found


def run_folder(output):
    """The folder of a signoff sim run, from its last line 'Not a sign-off. ...; runs in FOLDER/spec'."""
    folders = [match[1] for line in output.splitlines() if (match := RUNS.search(line))]
    if len(folders) != 1:
        raise SummaryError(f"signoff sim printed {len(folders)} lines naming its runs' folder, not one")
    return Path(folders[0]).parent


def rows(output):
    """The row lines as signoff sim printed them, with the status word of each."""
    found = []
    for line in output.splitlines():
        match = ROW.match(line)
        if match:
            found.append((match[2], line))
        elif line.startswith("row "):
            raise SummaryError(f"cannot read the row line {line!r}")
    return found


def view_text(cells):
    own = [f"{cell} {view}" for cell, view in cells.items() if not KIT_CELL.match(cell)]
    kit = sorted({view for cell, view in cells.items() if KIT_CELL.match(cell)})
    kit_count = sum(bool(KIT_CELL.match(cell)) for cell in cells)
    return ", ".join(own + [f"{kit_count} kit standard cells {' and '.join(kit)}"] * bool(kit)) or "no cell netlist"


def simulate(signoff, config, bench, jobs):
    command = [*signoff, "sim", config, bench, "--corner", "tt", "--samples", "0", *(["-j", str(jobs)] if jobs else [])]
    print(f"## {' '.join(command)}", flush=True)
    process = subprocess.Popen(command, stdout=subprocess.PIPE, text=True)
    output = []
    for line in process.stdout:
        print(line, end="", flush=True)
        output.append(line)
    return process.wait(), "".join(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every bench at tt, then one summary of the rows as signoff sim printed them.")
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--signoff", default="signoff", help="the command that runs signoff, split as a shell would")
    parser.add_argument("--jobs", type=int, help="signoff sim -j")
    args = parser.parse_args(argv)

    # RUNS
    reports = []
    for bench in args.benches:
        status, output = simulate(shlex.split(args.signoff), args.config, bench, args.jobs)
        try:
            cells = view_text(views(run_folder(output) / "netlists"))
            found = rows(output)
        except (SummaryError, OSError) as error:
            cells, found, status = f"view unknown: {error}", [], status or 1
        reports.append((bench, status, cells, found))

    # SUMMARY
    print("\n# Summary at tt: rows as signoff sim printed them, with the view of each bench's cells")
    for bench, status, cells, found in reports:
        print(f"\n{bench} (exit {status}; {cells})")
        for _, line in found:
            print(f"  {line}")
        if not found:
            print("  no row line was printed")
    unmet = [(bench, line) for bench, _, _, found in reports for word, line in found if not word.startswith(("met", "measured"))]
    failed = [bench for bench, status, _, _ in reports if status]
    print(f"\nrows not met as printed: {len(unmet) or 'none'}")
    for bench, line in unmet:
        print(f"  {bench}: {line}")
    print(f"benches whose signoff sim exited non-zero: {' '.join(failed) or 'none'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

import os
from pathlib import Path

from dunwakelna.data import MeasurementError, figure_line, run
from dunwakelna.deck import KIT_CELLS, ROOT, included, simulate_alone
from dunwakelna.regulation import TOP, sensed_top
from dunwakelna.trimmed import printed

DECK = ROOT / "benches" / "startup.sp"
FIGURES = ["i_ref_ua", "t_start_ns", "t_fc_done_ns", "idd_pd_ua"]


def startup_deck(deck_text, deck_folder, netlist, kit_cells, top):
    """The lines of the start-up deck after its title, with the sensed top cell in place of the plain one."""
    lines = deck_text.splitlines()[1:]
    replaced = 0
    for index, line in enumerate(lines):
        words = line.split()
        path = included(words, deck_folder)
        if path:
            if path == TOP.resolve():
                path = top
                replaced += 1
            lines[index] = f'.include "{path}"'
        elif words and words[0].lower() == ".end":
            lines = lines[:index]
            break
    if replaced != 1:
        raise MeasurementError(f"the start-up deck includes {TOP.name} {replaced} times, not once")
    return "\n".join([f'.include "{netlist}"', f'.include "{kit_cells}"', *lines, ""])


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not os.environ.get("PDK_ROOT"):
        raise MeasurementError("PDK_ROOT is not set")

    top = folder / "dunwakelna_sensed.spice"
    top.write_text(sensed_top(TOP.read_text(), netlist.read_text(), TOP.parent))
    body = startup_deck(DECK.read_text(), DECK.parent, netlist, Path(os.environ["PDK_ROOT"], KIT_CELLS), top)
    text = simulate_alone(folder, "startup", body)
    for name, value in zip(FIGURES, printed(text, FIGURES)):
        print(figure_line(name, value))
    return 0


if __name__ == "__main__":
    run(main)

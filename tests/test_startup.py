from pathlib import Path

import pytest

from dunwakelna import startup
from dunwakelna.data import MeasurementError
from dunwakelna.regulation import TOP

BENCHES = TOP.parent.parent / "benches"

DECK = """dunwakelna bias start-up
.param tstart=1u
.include ../spice/dunwakelna.spice
.include environment.spice
vdd vdd 0 1.8
.control
let iload = i(v.xfix.xdut.vsense_iref)
.endc
.end
ignored after .end
"""


def test_deck_takes_the_sensed_top_cell():
    body = startup.startup_deck(DECK, BENCHES, "/run/cells.spice", "/kit/cells.spice", Path("/run/sensed.spice"))
    lines = body.splitlines()
    assert lines[:2] == ['.include "/run/cells.spice"', '.include "/kit/cells.spice"']
    assert '.include "/run/sensed.spice"' in lines
    assert f'.include "{(BENCHES / "environment.spice").resolve()}"' in lines
    assert not any("dunwakelna.spice" in line for line in lines)
    assert "ignored after .end" not in body
    assert "dunwakelna bias start-up" not in body


def test_deck_without_the_top_cell_fails():
    deck = DECK.replace(".include ../spice/dunwakelna.spice\n", "")
    with pytest.raises(MeasurementError, match="0 times"):
        startup.startup_deck(deck, BENCHES, "/run/cells.spice", "/kit/cells.spice", Path("/run/sensed.spice"))


def test_the_bench_reads_iref_in_the_sense_source():
    text = (BENCHES / "startup.sp").read_text()
    assert "i(v.xfix.xdut.vsense_iref)" in text
    assert "xmp4c" not in text.lower()

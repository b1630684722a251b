from pathlib import Path

import pytest

from dunwakelna.coupling import without_coupling
from dunwakelna.data import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_the_blocks_lose_cx1_and_cx2_only():
    opened, removed = without_coupling((CASES / "coupling_blocks.spice").read_text())
    assert removed == {"CX1": 1, "CX2": 1}
    assert "XCX1" not in opened and "XCX2" not in opened
    assert "XCC3 G3 X" in opened and "XCT3 T3 VSS" in opened
    assert "XCIN2 S3 Y" in opened  # same nets, other block


def test_the_extraction_loses_every_unit_and_the_plates_fringe():
    opened, removed = without_coupling((CASES / "coupling_extracted.spice").read_text())
    assert removed == {"CX1": 1, "CX2": 2}
    kept = [line.split()[0] for line in opened.splitlines()[2:-1]]
    assert kept == ["X1", "X4", "X5", "Cw2"]


def test_a_netlist_without_cx2_fails():
    text = (CASES / "coupling_blocks.spice").read_text().replace("XCX2 S3 Y", "XCX2 S3 OUTP")
    with pytest.raises(MeasurementError, match="CX2"):
        without_coupling(text)


def test_an_empty_netlist_fails():
    with pytest.raises(MeasurementError):
        without_coupling("")

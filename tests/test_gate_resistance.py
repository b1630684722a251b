from pathlib import Path

import pytest

from dunwakelna import blocks
from dunwakelna.data import MeasurementError
from dunwakelna.gate_resistance import device_resistance, finger_resistance, with_gate_resistance
from dunwakelna.blocks import unquoted

CASES = Path(__file__).parent / "cases"
BLOCKS = (CASES / "gate_resistance_blocks.spice").read_text()
EXTRACTED = (CASES / "gate_resistance_extracted.spice").read_text()
ONE_END_10UM = 48 * 10 / (3 * 0.15)
ONE_END_8UM = 48 * 8 / (3 * 0.15)


def resistors(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("Rpoly_"):
            name, gate, node, value = line.split()
            found[name] = (gate, node, float(value))
    return found


def test_one_end_below_026_um_and_both_ends_above():
    assert finger_resistance(10, 0.15) == pytest.approx(1066.67, rel=1e-5)
    assert finger_resistance(8, 0.3) == pytest.approx(106.667, rel=1e-5)
    assert finger_resistance(8, 0.26) == pytest.approx(48 * 8 / (12 * 0.26))


def test_every_extracted_finger_gets_its_own_resistor():
    changed, inserted = with_gate_resistance(EXTRACTED)
    found = resistors(changed)
    assert len(found) == len(inserted) == 11
    assert found["Rpoly_X1"] == ("xcg_g1", "X1_poly", pytest.approx(ONE_END_10UM, rel=1e-5))
    assert found["Rpoly_X7"] == ("xcs_g2p", "X7_poly", pytest.approx(ONE_END_8UM, rel=1e-5))
    assert "Rpoly_X2" not in found and "Rpoly_X12" not in found
    assert "X1 RFIN X1_poly xcg_d1 VSS" in changed
    assert "X2 x ICAS xcg_d1 VSS" in changed
    assert device_resistance(inserted) == pytest.approx(
        {"m1": ONE_END_10UM / 2, "m2": ONE_END_10UM / 3, "m2p": ONE_END_8UM / 2,
         "m3": ONE_END_10UM / 2, "m4": ONE_END_8UM / 2}, rel=1e-5)


def test_a_schematic_device_gets_a_finger_over_its_count():
    changed, inserted = with_gate_resistance(BLOCKS)
    found = resistors(changed)
    assert {name: value for name, (_, _, value) in found.items()} == pytest.approx(
        {"Rpoly_XM1": ONE_END_10UM / 2, "Rpoly_XM2": ONE_END_10UM / 3, "Rpoly_XM2P": ONE_END_8UM / 2,
         "Rpoly_XM3": ONE_END_10UM / 2, "Rpoly_XM4": 48 * 8 / (12 * 0.3) / 2}, rel=1e-5)
    assert found["Rpoly_XM2"][:2] == ("G2", "XM2_poly")
    assert len(inserted) == 5


def test_the_copy_still_reads_and_keeps_every_other_line():
    changed, _ = with_gate_resistance(BLOCKS)
    elements, _ = blocks.flatten_core(changed)
    gates = {element.path.rsplit(".", 1)[1]: element.nets[1] for element in elements}
    assert gates["xm2"] == "xcs_xm2_poly"
    assert gates["xmc1"] == "icas" and gates["xmpd2"] == "en_b"

    restored = "\n".join(line for line in changed.splitlines() if not line.startswith("Rpoly_")) + "\n"
    for gate, node, _ in resistors(changed).values():
        restored = restored.replace(f" {node} ", f" {gate} ")
    assert restored == unquoted(BLOCKS)


def test_a_device_with_no_finger_fails():
    text = "\n".join(line for line in EXTRACTED.splitlines() if "xcomb_g4" not in line)
    with pytest.raises(MeasurementError, match="m4"):
        with_gate_resistance(text)


def test_nets_that_do_not_fit_on_the_first_line_fail():
    text = BLOCKS.replace("XM3 OUTN G3 S3 VSS sky130_fd_pr__nfet_01v8", "XM3 OUTN G3\n+ S3 VSS sky130_fd_pr__nfet_01v8")
    with pytest.raises(MeasurementError, match="XM3"):
        with_gate_resistance(text)


def test_a_garbled_width_fails():
    with pytest.raises(MeasurementError):
        with_gate_resistance(EXTRACTED.replace("w=8 l=0.15", "w=8um l=0.15", 1))

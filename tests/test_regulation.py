import pytest

from dunwakelna import blocks, regulation
from dunwakelna.data import MeasurementError

CORE = """.subckt lna_cs VDD VSS RFIN Y VBCS
XM2 Y G2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=900 nf=450
XRB2 G2 VBCS VSS sky130_fd_pr__res_high_po_0p69 L=9.73
.ends
.subckt lna_core VDD VSS RFIN Y VBCS
xcs VDD VSS RFIN Y VBCS lna_cs
X5 VSS xcs_g2 y VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
"""

# The extracted finger X5 is drawn with drain and source swapped, so it reads a negative id.
READINGS = """regulation:low:iref 4.000000e-05
regulation:low:m2:0 6.000000e-03
regulation:low:m2:1 -1.000000e-04
regulation:low:gain_db 1.300000e+01
regulation:high:iref 4.040000e-05
regulation:high:m2:0 6.150000e-03
regulation:high:m2:1 -1.000000e-04
regulation:high:gain_db 1.325000e+01
"""

TOP = """.include lna_core.spice
.include ../build/logic/lna_ctrl.spice

.subckt dunwakelna VDD VSS RFIN OUTP OUTN PD
xctrl VDD VSS PD FC_DONE EN EN_B lna_ctrl
xbias VDD VSS IREF ICAS EN EN_B FC_DONE lna_bias
xcore VDD VSS RFIN OUTP OUTN IREF ICAS EN EN_B lna_core
.ends dunwakelna
"""

BIAS = """.subckt lna_bias VDD VSS IREF ICAS EN EN_B FC_DONE
XMP4C IREF VBPC N4 VDD sky130_fd_pr__pfet_01v8 L=0.25 W=51.2 nf=8
.ends
"""


def m2_fingers():
    elements, _ = blocks.flatten_core(CORE)
    return [element for element in elements if element.path.endswith(("xcs.xm2", ".x5"))]


# KNOWN ANSWERS

def test_the_readings_sum_the_fingers_by_magnitude():
    table = regulation.readings(READINGS, 2)
    assert table["low"]["iref"] == pytest.approx(40e-6)
    assert table["low"]["m2"] == pytest.approx(6.1e-3)
    assert table["high"]["m2"] == pytest.approx(6.25e-3)
    assert table["high"]["gain_db"] == pytest.approx(13.25)


def test_the_changes_of_a_known_table():
    found = regulation.changes(regulation.readings(READINGS, 2))
    assert found["iref_change_pct"] == pytest.approx(1.0)
    assert found["m2_change_pct"] == pytest.approx(100 * 0.15 / 6.1)
    assert found["gain_change_db"] == pytest.approx(0.25)


def test_a_fall_reads_as_large_as_a_rise():
    assert regulation.change_pct(100.0, 102.0) == pytest.approx(2.0)
    assert regulation.change_pct(102.0, 100.0) == pytest.approx(2.0)
    swapped = READINGS.replace("regulation:low", "regulation:x").replace("regulation:high", "regulation:low") \
        .replace("regulation:x", "regulation:high")
    rising = regulation.changes(regulation.readings(READINGS, 2))
    falling = regulation.changes(regulation.readings(swapped, 2))
    assert falling == pytest.approx(rising)
    assert all(value > 0 for value in falling.values())


def test_the_probes_name_each_finger_by_its_path():
    lines = regulation.probe_lines(m2_fingers(), "low")
    assert "let p = @m.xfix.xdut.xcore.xcs.xm2.msky130_fd_pr__nfet_01v8[id]" in lines
    assert "let p = @m.xfix.xdut.xcore.x5.msky130_fd_pr__nfet_01v8[id]" in lines
    assert 'echo "regulation:low:m2:1 $&p"' in lines


# TOP CELL

def test_the_sense_source_stands_in_the_iref_port_of_lna_bias():
    text = regulation.sensed_top(TOP, BIAS, "/root/spice")
    assert "vsense_iref iref_sensed IREF 0" in text
    assert "xbias VDD VSS iref_sensed ICAS EN EN_B FC_DONE lna_bias" in text
    assert "xcore VDD VSS RFIN OUTP OUTN IREF ICAS EN EN_B lna_core" in text
    assert '.include "/root/spice/lna_core.spice"' in text
    assert '.include "/root/spice/../build/logic/lna_ctrl.spice"' in text


def test_the_port_is_found_by_its_name_not_its_place():
    bias = BIAS.replace("VDD VSS IREF ICAS", "VDD VSS ICAS IREF")
    text = regulation.sensed_top(TOP, bias, "/root/spice")
    assert "xbias VDD VSS IREF iref_sensed EN EN_B FC_DONE lna_bias" in text
    assert "vsense_iref iref_sensed ICAS 0" in text


# FAILURES

@pytest.mark.parametrize("line, garbled", [
    ("regulation:high:m2:1 -1.000000e-04\n", ""),
    ("regulation:low:iref 4.000000e-05", "regulation:low:iref nan"),
    ("regulation:high:gain_db 1.325000e+01", "regulation:high:gain_db 13.25dB"),
    ("regulation:low:m2:0 6.000000e-03", "regulation:low:m2:0"),
])
def test_a_missing_or_garbled_reading_fails(line, garbled):
    text = READINGS.replace(line, garbled)
    assert text != READINGS
    with pytest.raises(MeasurementError):
        regulation.readings(text, 2)


def test_iref_flowing_into_lna_bias_fails():
    with pytest.raises(MeasurementError, match="does not source"):
        regulation.readings(READINGS.replace("regulation:high:iref 4.040000e-05", "regulation:high:iref -4.04e-05"), 2)


def test_a_top_cell_without_lna_bias_fails():
    with pytest.raises(MeasurementError, match="0 times"):
        regulation.sensed_top(TOP.replace(" lna_bias\n", " lna_bias2\n"), BIAS, "/root/spice")


def test_a_netlist_without_lna_bias_fails():
    with pytest.raises(MeasurementError, match="no subcircuit lna_bias"):
        regulation.sensed_top(TOP, "", "/root/spice")


def test_a_bias_placed_with_too_few_nets_fails():
    with pytest.raises(MeasurementError, match="connects 6 nets"):
        regulation.sensed_top(TOP.replace("xbias VDD VSS IREF", "xbias VDD IREF"), BIAS, "/root/spice")

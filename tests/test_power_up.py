import pytest

from dunwakelna.data import MeasurementError
from dunwakelna.power_up import final_voltages, nodeset_lines, settled

RAW = """Title: * power up
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
	0	time	time
	1	v(xfix.xdut.xbias.vr)	voltage
	2	xfix.xdut.xcore.y	voltage
	3	xfix.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8#body	voltage
	4	i(vdd)	current
Values:
 0	9.98e-06
	5.900000e-01
	1.210000e+00
	0.000000e+00
	-8.000000e-03

 1	1.000e-05
	5.923000e-01
	1.215000e+00
	0.000000e+00
	-8.100000e-03
"""


def test_the_last_point_gives_each_node_voltage():
    assert final_voltages(RAW) == {"xfix.xdut.xbias.vr": pytest.approx(0.5923), "xfix.xdut.xcore.y": pytest.approx(1.215)}


def test_nodesets_name_each_node():
    lines = nodeset_lines(final_voltages(RAW)).splitlines()
    assert lines == [".nodeset v(xfix.xdut.xbias.vr)=0.5923", ".nodeset v(xfix.xdut.xcore.y)=1.215"]


@pytest.mark.parametrize("old, new", [
    ("Values:\n", ""),
    ("No. Variables: 5", "No. Variables: 6"),
    ("\t1.215000e+00\n", ""),
    ("\t5.923000e-01", "\t5.923000e-01V"),
    ("\t5.923000e-01", "\tnan"),
])
def test_a_missing_or_garbled_rawfile_fails(old, new):
    text = RAW.replace(old, new)
    assert text != RAW
    with pytest.raises(MeasurementError):
        final_voltages(text)


def test_a_transient_operating_point_fails():
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(MeasurementError, match="transient"):
        settled(log, "regulation")
    settled("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "regulation")

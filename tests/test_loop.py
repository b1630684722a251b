import math

import numpy as np
import pytest

from dunwakelna.data import MeasurementError
from dunwakelna.loop import PROBE_NET, opened_at_control, stability


def two_poles(frequency, dc_gain=1000.0, first=1e4, second=1e7):
    s = 1j * frequency
    return dc_gain / ((1 + s / first) * (1 + s / second))


def expected(dc_gain=1000.0, first=1e4, second=1e7):
    # |T| = 1 solved on the closed form, then the phase there
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_poles(middle, dc_gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


FREQUENCY = np.logspace(3, 10, 561)


# KNOWN ANSWERS

def test_a_two_pole_loop_gives_its_closed_form_margin():
    dc_gain, unity, margin = stability(FREQUENCY, two_poles(FREQUENCY))
    unity_expected, margin_expected = expected()
    assert dc_gain == pytest.approx(20 * math.log10(abs(two_poles(FREQUENCY[0]))), abs=0.01)
    assert dc_gain == pytest.approx(60.0, abs=0.1)
    assert unity == pytest.approx(unity_expected, rel=0.01)
    assert margin == pytest.approx(margin_expected, abs=0.5)


def test_a_second_pole_nearer_costs_margin():
    wide = stability(FREQUENCY, two_poles(FREQUENCY, second=1e8))[2]
    near = stability(FREQUENCY, two_poles(FREQUENCY, second=2e6))[2]
    assert near < wide - 20
    assert near == pytest.approx(expected(second=2e6)[1], abs=0.5)


def test_half_the_gain_moves_unity_gain_down_an_octave():
    full = stability(FREQUENCY, two_poles(FREQUENCY, second=1e9))[1]
    half = stability(FREQUENCY, two_poles(FREQUENCY, dc_gain=500.0, second=1e9))[1]
    assert half == pytest.approx(full / 2, rel=0.05)


def test_a_sign_error_fails():
    with pytest.raises(MeasurementError, match="positive"):
        stability(FREQUENCY, -two_poles(FREQUENCY))


# FAILURES

def test_a_loop_below_unity_fails():
    with pytest.raises(MeasurementError, match="does not hold"):
        stability(FREQUENCY, two_poles(FREQUENCY, dc_gain=0.5))


def test_a_loop_that_never_crosses_fails():
    with pytest.raises(MeasurementError, match="stays above unity"):
        stability(FREQUENCY[:100], two_poles(FREQUENCY[:100]))


def test_falling_frequencies_fail():
    with pytest.raises(MeasurementError, match="rise"):
        stability(FREQUENCY[::-1], two_poles(FREQUENCY[::-1]))


def test_a_nan_fails():
    values = two_poles(FREQUENCY)
    values[10] = np.nan
    with pytest.raises(MeasurementError, match="not a number"):
        stability(FREQUENCY, values)


# NETLIST

SCHEMATIC = """.subckt lna_mirror VDD VSS IREF VBCS VO
XMPC VBCS VO VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=50 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
XMLB VO NA VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=8
XMPUO VO EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends
"""

EXTRACTED = """.subckt lna_core VDD VSS
X0 VBCS xmirror_vo VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=12.5 l=0.5
X1 VDD xmirror_vo VBCS VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=12.5 l=0.5
X2 xmirror_vo EN VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
.ends
"""


def test_the_schematic_control_gate_moves_to_the_probe():
    text, output, probe, moved = opened_at_control(SCHEMATIC)
    assert moved == 1
    assert f"XMPC VBCS {PROBE_NET} VDD VDD" in text
    assert f"vloop_probe {PROBE_NET} vo dc 0 ac 1" in text
    assert "XMLB VO NA" in text and "XMPUO VO EN" in text
    assert output == "xfix.xdut.xcore.xmirror.vo"


def test_every_extracted_finger_moves_either_way_round():
    text, output, probe, moved = opened_at_control(EXTRACTED)
    assert moved == 2
    assert sum(line.startswith("X") and f" {PROBE_NET} " in line for line in text.splitlines()) == 2
    assert "X2 xmirror_vo EN" in text
    assert probe == f"xfix.xdut.xcore.{PROBE_NET}"


def test_a_netlist_without_the_control_device_fails():
    with pytest.raises(MeasurementError, match="no finger of MPC"):
        opened_at_control(SCHEMATIC.replace("XMPC VBCS VO", "XMPC VBCS VX"))

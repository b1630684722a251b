import pytest

from dunwakelna.bias_loop import PROBE_NET, opened_at_sense
from dunwakelna.data import MeasurementError

SCHEMATIC = """.subckt lna_bias VDD VSS IREF ICAS EN EN_B FC_DONE
XMC1 VC VR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XMCD VC VC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
XMPCR NPCR VPC VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4
XRC VSS VR VSS sky130_fd_pr__res_high_po_0p35 L=68 mult=1 m=1
.ends
.subckt lna_mirror VDD VSS VR VC
XMX VC VR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
.ends
"""


def test_the_gate_of_mc1_moves_to_the_probe():
    text, moved = opened_at_sense(SCHEMATIC)
    assert moved == 1
    assert f"XMC1 VC {PROBE_NET} VSS VSS" in text
    assert f"vloop_probe {PROBE_NET} vr dc 0 ac 1" in text
    assert text.index("vloop_probe") < text.index(".ends")
    assert "+ ps='2*int((nf+2)/2) * (W/nf + 0.29)'" in text


def test_only_lna_bias_is_opened():
    text, _ = opened_at_sense(SCHEMATIC)
    assert "XMX VC VR VSS VSS" in text
    assert "XRC VSS VR VSS" in text and "XMCD VC VC VSS VSS" in text


def test_fingers_drawn_either_way_round_move():
    swapped = SCHEMATIC.replace("XMCD VC VC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1\n",
                                "X7 VSS VR VC VSS sky130_fd_pr__nfet_01v8 w=10 l=1\n")
    text, moved = opened_at_sense(swapped)
    assert moved == 2
    assert f"X7 VSS {PROBE_NET} VC VSS" in text


def test_a_netlist_without_mc1_fails():
    with pytest.raises(MeasurementError, match="no finger of MC1"):
        opened_at_sense(SCHEMATIC.replace("XMC1 VC VR", "XMC1 VC VX"))

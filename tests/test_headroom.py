from pathlib import Path

import pytest

from dunwakelna import blocks, headroom
from dunwakelna.data import MeasurementError

CASES = Path(__file__).parent / "cases"
CORE = (CASES / "headroom_core.spice").read_text()
OPERATING_POINT = (CASES / "headroom_op.txt").read_text()


def test_the_groups_hold_the_tail_units_and_no_mirror_sink():
    groups = headroom.headroom_groups(CORE)
    names = {name: [finger.path.rsplit(".", 1)[1] for finger in fingers] for name, fingers in groups.items()}
    assert names == {"tail": ["x7", "x8"], "tail4": ["x9"], "mc1": ["x1"], "m2": ["x2", "x3"], "m2p": ["x4"]}


def test_each_group_has_its_smallest_margin():
    worst = headroom.margins(OPERATING_POINT, headroom.headroom_groups(CORE))
    assert {name: round(1000 * margin, 3) for name, (margin, _) in worst.items()} == \
        {"tail": 20.0, "tail4": 169.0, "mc1": 60.0, "m2": 820.0, "m2p": 350.0}
    assert worst["tail"][1] == "xfix.xdut.xcore.x8"


def test_a_swapped_finger_counts_by_magnitude():
    groups = headroom.headroom_groups(CORE)
    drawn = OPERATING_POINT.replace("op:tail:1:vds -2.5", "op:tail:1:vds 2.5")
    assert headroom.margins(drawn, groups)["tail"][0] == pytest.approx(0.020)
    assert headroom.margins(OPERATING_POINT, groups)["tail"][0] == pytest.approx(0.020)


@pytest.mark.parametrize("mc1_vds, lowest", [("1.500000e-01", "tail"), ("1.000000e-01", "mc1")])
def test_the_lowest_group_is_picked_either_way(mc1_vds, lowest):
    text = OPERATING_POINT.replace("op:mc1:0:vds 1.500000e-01", f"op:mc1:0:vds {mc1_vds}")
    worst = headroom.margins(text, headroom.headroom_groups(CORE))
    assert min(worst, key=lambda name: worst[name][0]) == lowest


def test_probes_name_each_finger_by_its_polarity():
    lines = headroom.probe_lines(headroom.headroom_groups(CORE))
    assert "let p = @m.xfix.xdut.xcore.x8.msky130_fd_pr__nfet_01v8[vdsat]" in lines
    assert "let p = @m.xfix.xdut.xcore.x4.msky130_fd_pr__pfet_01v8[vds]" in lines
    assert len(lines) == 4 * 7


def test_the_t4_units_are_probed_apart_for_the_code_0_operating_point():
    groups = headroom.headroom_groups(CORE)
    code0 = headroom.probe_lines(groups, headroom.CODE0_GROUPS)
    rest = headroom.probe_lines(groups, [name for name in headroom.GROUPS if name not in headroom.CODE0_GROUPS])
    assert code0 == ["let p = @m.xfix.xdut.xcore.x9.msky130_fd_pr__nfet_01v8[vds]", 'echo "op:tail4:0:vds $&p"',
                     "let p = @m.xfix.xdut.xcore.x9.msky130_fd_pr__nfet_01v8[vdsat]", 'echo "op:tail4:0:vdsat $&p"']
    assert len(rest) == 4 * 6 and not any("x9." in line for line in rest)


def test_no_tail_unit_fails():
    text = CORE.replace("IREF VSS VSS", "VNT VSS VSS").replace("VSS IREF xtrim_d33", "VSS VNT xtrim_d33")
    with pytest.raises(MeasurementError, match="tail"):
        headroom.headroom_groups(text)


def test_no_cascode_fails():
    with pytest.raises(MeasurementError, match="mc1"):
        headroom.headroom_groups(CORE.replace("X1 x ICAS", "X1 x VCAS"))


@pytest.mark.parametrize("line, garbled", [
    ("op:tail:1:vds -2.500000e-01", "op:tail:1:vds -2.5e-01V"),
    ("op:tail:1:vds -2.500000e-01", "op:tail:1:vds nan"),
    ("op:m2p:0:vdsat -1.000000e-01", "op:m2p:0:vdsat"),
    ("op:mc1:0:vdsat 9.000000e-02", ""),
])
def test_a_garbled_or_missing_reading_fails(line, garbled):
    text = OPERATING_POINT.replace(line, garbled)
    assert text != OPERATING_POINT
    with pytest.raises(MeasurementError):
        headroom.margins(text, headroom.headroom_groups(CORE))


def test_quoted_expressions_are_closed_up():
    text = "XM1 D1 G1 RFIN VSS sky130_fd_pr__nfet_01v8 ad='int((nf+1)/2) * W/nf * 0.29' m=1\n"
    assert blocks.unquoted(text) == "XM1 D1 G1 RFIN VSS sky130_fd_pr__nfet_01v8 ad='int((nf+1)/2)*W/nf*0.29' m=1\n"

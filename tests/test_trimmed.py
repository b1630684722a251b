from pathlib import Path

import pytest

from dunwakelna.data import MeasurementError
from dunwakelna.deck import ROOT, deck_at_code
from dunwakelna.trimmed import printed

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = "/run/cells.spice"


# DECK AT A CODE

def test_the_code_is_set_and_the_includes_made_absolute():
    lines = deck_at_code(CASES / "plain_bench.sp", 5, netlist=NETLIST).splitlines()
    assert lines[0] == f'.include "{NETLIST}"'
    assert lines[1].startswith('.include "') and lines[1].endswith('sky130_fd_sc_hd.spice"')
    assert f'.include "{ROOT / "spice" / "dunwakelna.spice"}"' in lines
    assert '.include "/elsewhere/environment.spice"' in lines
    assert ".param barcode=3 code=5 t_pd=3u" in lines
    assert "alterparam t_pd = 2u" in lines
    assert not any(line.startswith(("plain bench", ".end ", "* after")) or line == ".end" for line in lines)


@pytest.mark.parametrize("code", [0, 15])
def test_either_end_of_the_trim(code):
    assert f".param barcode=3 code={code} t_pd=3u" in deck_at_code(CASES / "plain_bench.sp", code, netlist=NETLIST)


@pytest.mark.parametrize("code", [-1, 16, 8.0, "8"])
def test_a_code_outside_the_trim_fails(code):
    with pytest.raises(MeasurementError, match="code"):
        deck_at_code(CASES / "plain_bench.sp", code, netlist=NETLIST)


@pytest.mark.parametrize("replace, by", [(" code=8", ""), (" code=8", " code=8 code=9"), ("t_pd=3u\n", "t_pd=3u\n.param code=7\n")])
def test_a_deck_that_does_not_set_the_code_once_fails(tmp_path, replace, by):
    deck = tmp_path / "bench.sp"
    deck.write_text((CASES / "plain_bench.sp").read_text().replace(replace, by))
    with pytest.raises(MeasurementError, match="times, not once"):
        deck_at_code(deck, 4, netlist=NETLIST)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        deck_at_code(tmp_path / "absent.sp", 4, netlist=NETLIST)


@pytest.mark.parametrize("bench", ["sp.sp", "supply.sp", "wakeup.sp"])
def test_the_benches_run_at_a_picked_code(bench):
    lines = deck_at_code(ROOT / "benches" / bench, 11, netlist=NETLIST).splitlines()
    assert sum("code=11" in line for line in lines if line.startswith(".param")) == 1
    assert not any("code=8" in line for line in lines)
    assert all(Path(line.split()[1].strip('"')).is_absolute() for line in lines if line.startswith(".include"))


# FIGURES PRINTED BY A DECK

LOG = """
  Measurements for Transient Analysis

i_active            =  -9.718536e-03 from=  2.000000e-06 to=  3.000200e-06
i_pd                =  -2.540675e-08 from=  5.000000e-06 to=  6.000000e-06
p_mw                =  1.74934e+01
idd_pd_ua           =  2.54068e-02
vbcp_drift_mv = 1.2000000000e-01
"""


def test_known_figures_are_read_in_the_order_asked():
    assert printed(LOG, ["p_mw", "idd_pd_ua"]) == [17.4934, 0.0254068]
    assert printed(LOG, ["idd_pd_ua", "vbcp_drift_mv"]) == [0.0254068, 0.12]


def test_a_missing_figure_fails():
    with pytest.raises(MeasurementError, match="g2p_drift_mv"):
        printed(LOG, ["vbcp_drift_mv", "g2p_drift_mv"])


@pytest.mark.parametrize("line", [
    "p_mw                =   failed",
    "p_mw = nan",
    "p_mw = 1.7e+01\np_mw = 1.8e+01",
    " .meas tran p_mw param='-i_active*vdd*1e3' failed!",
    " meas tran vbcp_early find v(xfix.xdut.xcore.vbcp) at=1u failed!",
])
def test_a_garbled_or_failed_figure_fails(line):
    with pytest.raises(MeasurementError):
        printed(LOG.replace("p_mw                =  1.74934e+01", line), ["p_mw", "idd_pd_ua"])

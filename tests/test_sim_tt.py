import importlib.util
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sim_tt.py"
spec = importlib.util.spec_from_file_location("sim_tt", SCRIPT)
sim_tt = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sim_tt)

OUTPUT = """\
trim tt: code=4, gain_min_db=11.161, s11_max_db=-8.4367
row gain_min, met on the schematic: 11.1613 dB (at least 10) at tt
row s11_max, missed on the schematic: -7.9 dB (at most -8) at tt
row stability_k, not measured: 1 of 1 runs gave no value: at tt, no line 'k_min = number' was printed
row logic_bench, met: 0 (at most 0) at tt
Not a sign-off. Schematic of lna_bias; runs in build/signoff/dunwakelna.sim.trim/spec
"""


def netlists(folder, **first_lines):
    folder.mkdir(parents=True)
    for name, line in first_lines.items():
        (folder / f"{name}.spice").write_text(f"{line}\n.subckt {name.split('.')[0]} A B\n.ends\n")
    return folder


def test_views_by_the_first_line(tmp_path):
    folder = netlists(tmp_path / "netlists", lna_core="* lna_core, extracted by Magic",
                      **{"lna_bias.schematic": "* lna_bias"})
    assert sim_tt.views(folder) == {"lna_bias": "schematic", "lna_core": "extracted"}
    assert sim_tt.view_text(sim_tt.views(folder)) == "lna_bias schematic, lna_core extracted"


def test_no_netlist_is_said(tmp_path):
    assert sim_tt.view_text(sim_tt.views(tmp_path / "absent")) == "no cell netlist"


@pytest.mark.parametrize("line", ["", ".subckt lna_core A B"])
def test_a_netlist_without_its_comment_line_fails(tmp_path, line):
    folder = netlists(tmp_path / "netlists", lna_core=line)
    with pytest.raises(sim_tt.SummaryError):
        sim_tt.views(folder)


def test_rows_and_folder_as_printed():
    assert sim_tt.run_folder(OUTPUT) == Path("build/signoff/dunwakelna.sim.trim")
    found = sim_tt.rows(OUTPUT)
    assert [word for word, _ in found] == ["met on the schematic", "missed on the schematic", "not measured", "met"]
    assert found[1][1] == "row s11_max, missed on the schematic: -7.9 dB (at most -8) at tt"


@pytest.mark.parametrize("output", [OUTPUT.replace("; runs in", "; run in"), OUTPUT + OUTPUT.splitlines()[-1] + "\n"])
def test_no_single_run_folder_fails(output):
    with pytest.raises(sim_tt.SummaryError):
        sim_tt.run_folder(output)


def test_a_garbled_row_line_fails():
    with pytest.raises(sim_tt.SummaryError):
        sim_tt.rows(OUTPUT.replace("row gain_min, met", "row gain_min met"))


def fake_signoff(tmp_path, status):
    """A stand-in for signoff that prints OUTPUT, writes the run's netlists and exits with status."""
    folder = tmp_path / "build/signoff/dunwakelna.sim.trim"
    netlists(folder / "netlists", lna_core="* lna_core, extracted by Magic")
    script = tmp_path / "fake_signoff.py"
    script.write_text(f"import sys\nsys.stdout.write({OUTPUT!r})\nsys.exit({status})\n")
    return f"{sys.executable} {script}"


@pytest.mark.parametrize("status", [0, 1])
def test_every_bench_runs_before_the_summary(tmp_path, monkeypatch, capsys, status):
    monkeypatch.chdir(tmp_path)
    command = fake_signoff(tmp_path, status)
    assert sim_tt.main(["--signoff", command, "config.toml", "trim", "sp"]) == status
    text = capsys.readouterr().out
    summary = text.split("# Summary at tt")[1]
    assert text.count("## ") == 2 and text.index("## ") < text.index("# Summary")
    assert f"trim (exit {status}; lna_core extracted)" in summary and f"sp (exit {status}; lna_core extracted)" in summary
    assert summary.count("row s11_max, missed") == 4 and summary.count("row stability_k, not measured") == 4
    assert ("none" if status == 0 else "trim sp") in summary.splitlines()[-1]


def test_a_bench_without_its_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    script = tmp_path / "quiet.py"
    script.write_text("print('row gain_min, met on the schematic: 11 dB')\n")
    assert sim_tt.main(["--signoff", f"{sys.executable} {script}", "config.toml", "trim"]) == 1
    assert "view unknown" in capsys.readouterr().out


def test_kit_cells_are_counted_as_one_group(tmp_path):
    folder = netlists(tmp_path / "netlists", lna_core="* lna_core, extracted by Magic",
                      **{"sky130_fd_sc_hd__buf_2.schematic": "* sky130_fd_sc_hd__buf_2",
                         "sky130_fd_sc_hd__nor2_1.schematic": "* sky130_fd_sc_hd__nor2_1"})
    (folder / "kit").mkdir()
    assert sim_tt.view_text(sim_tt.views(folder)) == "lna_core extracted, 2 kit standard cells schematic"

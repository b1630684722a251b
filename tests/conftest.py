import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck from tests/cases in tmp_path with its @KEY@ fields filled in."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"

    def simulate(case, output, **fields):
        text = (CASES / case).read_text()
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        assert "@" not in text, f"unfilled field in {case}"
        deck = tmp_path / case
        deck.write_text(text)
        (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
        result = subprocess.run([program, "-b", deck.name], cwd=tmp_path, capture_output=True,
                                text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        produced = tmp_path / output
        assert produced.is_file(), f"{case} wrote no {output}\n{result.stdout}{result.stderr}"
        return produced

    return simulate


@pytest.fixture
def cli():
    """Run a module as the sign-off post command would, from the repository root."""

    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")

    def invoke(module, *arguments):
        result = subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                                cwd=REPOSITORY, env=environment, capture_output=True,
                                text=True, timeout=120)
        figures = {}
        for line in result.stdout.splitlines():
            name, separator, value = line.partition("=")
            if separator:
                figures[name.strip()] = float(value)
        return result, figures

    return invoke


def write_wrdata(path, names, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    table = np.column_stack(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
    return path

import numpy as np
import pytest

from conftest import write_wrdata
from dunwakelna.data import MeasurementError, band_max, band_min, read_wrdata

NAMES = ["onoise_spectrum", "inoise_spectrum"]


def good_file(path):
    frequency = np.array([1e8, 2e8, 3e8])
    return write_wrdata(path, ["frequency"] + NAMES, [frequency, frequency * 1e-18, frequency * 4e-18])


def edit(path, line, text):
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")
    return path


def test_good_file(tmp_path):
    frequency, vectors = read_wrdata(good_file(tmp_path / "a.dat"), "frequency", NAMES)
    assert frequency.tolist() == [1e8, 2e8, 3e8]
    assert vectors["inoise_spectrum"] == pytest.approx(frequency * 4e-18)


def test_default_layout_with_repeated_scale(tmp_path):
    path = tmp_path / "a.dat"
    frequency = np.array([1e8, 2e8])
    write_wrdata(path, ["frequency", NAMES[0], "frequency", NAMES[1]],
                 [frequency, frequency * 2, frequency, frequency * 3])
    _, vectors = read_wrdata(path, "frequency", NAMES)
    assert vectors[NAMES[1]].tolist() == [3e8, 6e8]


@pytest.mark.parametrize("line, text, message", [
    (2, " 2.0e8 1.0e-10", "2 fields, header has 3"),
    (2, " 2.0e8 1.0e-10 4.0e-10 5.0", "4 fields"),
    (2, " 2.0e8 nan 4.0e-10", "NaN"),
    (2, " 2.0e8 inf 4.0e-10", "NaN or infinite"),
    (2, " 2.0e8 1.0e-10 4.0e-1O", "not a number"),
    (2, " 1.0e8 1.0e-10 4.0e-10", "not strictly increasing"),
    (0, " frequency onoise_spectrum", "missing vectors inoise_spectrum"),
    (0, " frequency onoise_spectrum inoise_spectrum inoise_spectrum", "complex, expected real"),
    (0, " frequency onoise_spectrum onoise_total inoise_spectrum", "unexpected vector"),
    (0, " inoise_spectrum onoise_spectrum frequency", "first column must be the scale"),
    (0, " 1.0e8 1.0e-10 4.0e-10", "wr_vecnames"),
])
def test_bad_lines_fail(tmp_path, line, text, message):
    path = edit(good_file(tmp_path / "a.dat"), line, text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path, "frequency", NAMES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_wrdata(tmp_path / "absent.dat", "frequency", NAMES)


def test_empty_file_fails(tmp_path):
    (tmp_path / "a.dat").write_text("\n")
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(tmp_path / "a.dat", "frequency", NAMES)


def test_header_only_fails(tmp_path):
    (tmp_path / "a.dat").write_text(" frequency onoise_spectrum inoise_spectrum\n")
    with pytest.raises(MeasurementError, match="no data rows"):
        read_wrdata(tmp_path / "a.dat", "frequency", NAMES)


def test_disagreeing_scales_fail(tmp_path):
    path = tmp_path / "a.dat"
    frequency = np.array([1e8, 2e8])
    write_wrdata(path, ["frequency", NAMES[0], "frequency", NAMES[1]],
                 [frequency, frequency, frequency * 1.5, frequency])
    with pytest.raises(MeasurementError, match="scale columns disagree"):
        read_wrdata(path, "frequency", NAMES)


@pytest.mark.parametrize("order", [1, -1])
def test_band_extremes_in_both_orders(order):
    x = np.arange(1.0, 8.0)
    values = np.array([-9.0, 1.0, 4.0, 0.5, 3.0, 2.0, 9.0])[::order]
    assert band_max(x, values, 2.0, 6.0) == (4.0, 3.0 if order == 1 else 5.0)
    assert band_min(x, values, 2.0, 6.0) == (0.5, 4.0)

import math
import sys
from pathlib import Path

import numpy as np

EDGE_TOLERANCE = 1e-6  # relative, so that 1e9 matches 1.00000000e+09


class MeasurementError(Exception):
    pass


# WRDATA FILES

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _parse_header(tokens, scale, names, complex_values, path):
    width = 2 if complex_values else 1
    wanted = {name.lower(): name for name in names}
    columns = {}
    scale_columns = []
    position = 0
    while position < len(tokens):
        token = tokens[position].lower()
        if token == scale.lower():
            scale_columns.append(position)
            position += 1
            continue
        if token not in wanted:
            raise MeasurementError(f"{path}: unexpected vector {tokens[position]!r}, "
                                   f"expected {scale} and {', '.join(names)}")
        if token in columns:
            raise MeasurementError(f"{path}: vector {tokens[position]!r} is written twice")
        group = tokens[position:position + width]
        if len(group) < width or any(item.lower() != token for item in group):
            kind = "complex" if complex_values else "real"
            raise MeasurementError(f"{path}: vector {tokens[position]!r} is not written as {kind}")
        if position + width < len(tokens) and tokens[position + width].lower() == token:
            raise MeasurementError(f"{path}: vector {tokens[position]!r} is complex, expected real")
        columns[token] = list(range(position, position + width))
        position += width

    if not scale_columns or scale_columns[0] != 0:
        raise MeasurementError(f"{path}: first column must be the scale {scale!r}")
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path}: missing vectors {', '.join(missing)}")
    return scale_columns, {wanted[key]: value for key, value in columns.items()}


def read_wrdata(path, scale, names, complex_values=False):
    """Read an ngspice wrdata file written with wr_vecnames set.

    Returns the scale and a dict of vectors by the names asked for. Both the
    wr_singlescale layout and the default layout (scale repeated before each
    vector) are accepted, and repeated scale columns must agree.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    tokens = lines[0].split()
    if _is_number(tokens[0]):
        raise MeasurementError(f"{path}: no vector names in the first line "
                               "(the deck must 'set wr_vecnames')")
    scale_columns, columns = _parse_header(tokens, scale, names, complex_values, path)

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(tokens):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, "
                                   f"header has {len(tokens)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: header but no data rows")
    table = np.array(rows)

    scale_values = table[:, scale_columns[0]]
    for column in scale_columns[1:]:
        if not np.array_equal(table[:, column], scale_values):
            raise MeasurementError(f"{path}: scale columns disagree")
    if len(scale_values) > 1 and np.any(np.diff(scale_values) <= 0):
        raise MeasurementError(f"{path}: {scale} is not strictly increasing")

    vectors = {}
    for name, index in columns.items():
        if complex_values:
            vectors[name] = table[:, index[0]] + 1j * table[:, index[1]]
        else:
            vectors[name] = table[:, index[0]]
    return scale_values, vectors


# BANDS

def band_mask(x, low, high, label="band"):
    x = np.asarray(x, dtype=float)
    if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
        raise MeasurementError(f"{label} [{low:g}, {high:g}] is not a valid interval")
    slack = EDGE_TOLERANCE * max(abs(low), abs(high))
    if low < x[0] - slack or high > x[-1] + slack:
        raise MeasurementError(f"{label} [{low:g}, {high:g}] lies outside the data "
                               f"[{x[0]:g}, {x[-1]:g}]")
    mask = (x >= low - slack) & (x <= high + slack)
    if not mask.any():
        raise MeasurementError(f"{label} [{low:g}, {high:g}] holds no data point")
    return mask


def band_max(x, values, low, high, label="band"):
    mask = band_mask(x, low, high, label)
    selected = np.asarray(values)[mask]
    index = int(np.argmax(selected))
    return float(selected[index]), float(np.asarray(x)[mask][index])


def band_min(x, values, low, high, label="band"):
    mask = band_mask(x, low, high, label)
    selected = np.asarray(values)[mask]
    index = int(np.argmin(selected))
    return float(selected[index]), float(np.asarray(x)[mask][index])


# COMMAND LINE

def figure_line(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite ({value})")
    return f"{name} = {value:.6g}"


def run(main, argv=None):
    try:
        status = main(argv)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        status = 1
    sys.exit(status or 0)

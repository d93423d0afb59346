import math
import re
from pathlib import Path

import numpy as np

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)(.*)$")
_FIELD = re.compile(r"[A-Za-z_]\w*=")


def read_table(path, columns):
    """Columns of an ngspice wrdata file, checked, as a tuple of arrays."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    if columns < 1:
        raise ValueError("at least one column must be asked for")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != columns:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected {columns}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric token in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: NaN or infinity")
        rows.append(values)

    if not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)
    return tuple(table[:, k].copy() for k in range(columns))


def read_vectors(path, count, complex_values=False, single_scale=False):
    """The scale and `count` vectors of a wrdata file.

    By default wrdata writes the scale before every vector. With
    `set wr_singlescale` it writes it once, and single_scale must be set.
    Complex vectors take two columns each, real then imaginary.
    """
    width = 2 if complex_values else 1
    if count < 1:
        raise ValueError("at least one vector must be asked for")

    if single_scale:
        table = read_table(path, 1 + count * width)
        scale = table[0]
        vectors = [table[1 + k * width:1 + (k + 1) * width] for k in range(count)]
    else:
        table = read_table(path, count * (width + 1))
        scale = table[0]
        vectors = []
        for k in range(count):
            block = table[k * (width + 1):(k + 1) * (width + 1)]
            if not np.array_equal(block[0], scale):
                raise ValueError(f"{path}: scale of vector {k + 1} differs from the first")
            vectors.append(block[1:])

    if complex_values:
        return scale, [real + 1j * imaginary for real, imaginary in vectors]
    return scale, [vector[0] for vector in vectors]


def read_figures(text):
    """Figures printed as `name = number`, for example by ngspice's meas or echo.

    A line whose left side is a single name must carry a finite number, or a
    figure that a bench failed to measure could pass unnoticed. Fields such
    as `at=` or `from=` after the number are ignored, since meas prints them.
    Any other trailing text, and a name given twice, is an error.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE.match(line)
        if not match:
            continue
        name, token, rest = match.groups()
        if not token:
            raise ValueError(f"line {number}: {name} has no value")
        if rest.strip() and not _FIELD.match(rest.strip()):
            raise ValueError(f"line {number}: unexpected text after {name}: {line.strip()!r}")
        try:
            value = float(token)
        except ValueError:
            raise ValueError(f"line {number}: {name} = {token!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"line {number}: {name} is {token}")
        if name in figures:
            raise ValueError(f"line {number}: {name} given twice")
        figures[name] = value
    return figures

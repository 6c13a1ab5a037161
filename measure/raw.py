"""ngspice ASCII raw file reader"""

from pathlib import Path

import numpy as np


def read_raw(path):
    """The first plot of an ASCII raw file, as a list of (name, real array) in file order.

    Names repeat in noise plots (two flicker parts of one device), so the
    columns are kept as a list and not a dict.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"raw file not found: {path}")
    lines = path.read_text().split("\n")

    # read the header
    def header(key):
        found = [line for line in lines if line.startswith(key + ":")]
        if not found:
            raise ValueError(f"{path}: no '{key}' line")
        return found[0].split(":", 1)[1].strip()

    if "complex" in header("Flags"):
        raise ValueError(f"{path}: complex data, expected a real plot")
    try:
        count = int(header("No. Variables"))
        points = int(header("No. Points"))
    except ValueError:
        raise ValueError(f"{path}: unreadable variable or point count") from None
    if count < 1 or points < 1:
        raise ValueError(f"{path}: holds no data")
    try:
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except ValueError:
        raise ValueError(f"{path}: lacks the Variables or Values section") from None
    names = []
    for line in lines[start + 1:start + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])

    # read the values, point by point
    tokens = " ".join(lines[values + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: non-numeric value in the data") from None
    if (table[:, 0] != np.arange(points)).any():
        raise ValueError(f"{path}: points out of order")
    data = table[:, 1:]
    if not np.isfinite(data).all():
        raise ValueError(f"{path}: non-finite value in the data")
    return [(name, data[:, index].copy()) for index, name in enumerate(names)]

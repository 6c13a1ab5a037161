"""Waveform table reader"""

from pathlib import Path

import numpy as np


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of vector name to array, keyed exactly as in the header,
    with the first column also under "scale".
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"waveform file not found: {path}")

    # split into numbered non-blank lines
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file, no header line")

    # check the header
    _, names = lines[0]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header {names}")
    if "scale" in names:
        raise ValueError(f"{path}: header uses the reserved name 'scale'")
    if len(lines) == 1:
        raise ValueError(f"{path}: header {names} has no data rows")

    # parse the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number}: {len(fields)} values for {len(names)} vectors {names}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _numeric(field))
            raise ValueError(f"{path} line {number}: non-numeric value {bad!r}") from None
        if not np.isfinite(values).all():
            raise ValueError(f"{path} line {number}: non-finite value in {fields}")
        rows.append(values)

    # gather the columns
    data = np.array(rows)
    columns = {name: data[:, index].copy() for index, name in enumerate(names)}
    columns["scale"] = data[:, 0].copy()
    return columns


def _numeric(field):
    try:
        float(field)
    except ValueError:
        return False
    return True

# =============================================================================
# table.py - read ngspice's wrdata tables
# =============================================================================
"""Read the tables that ngspice's ``wrdata`` writes (with ``wr_singlescale``
and ``wr_vecnames`` set): one header line of names, then rows of numbers.
A complex vector takes two columns under the same name (real, imaginary)."""

import math
from pathlib import Path

import numpy as np

from . import MeasureError


# ---- reading ----------------------------------------------------------------
def read(path, complex_names=()):
    """Return {name: array} from a wrdata file.

    Names listed in ``complex_names`` are read as complex from their two
    columns. Every row must have as many numbers as the header has names,
    every number must be finite, and there must be at least one row."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        if len(ln) != len(names):
            raise MeasureError(f"{path}:{k}: {len(ln)} fields, header has {len(names)}")
        try:
            row = [float(x) for x in ln]
        except ValueError as err:
            raise MeasureError(f"{path}:{k}: not a number ({err})") from None
        if not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}:{k}: a value is not finite")
        rows.append(row)
    data = np.array(rows)
    out = {}
    k = 0
    while k < len(names):
        name = names[k]
        if name in complex_names:
            if k + 1 >= len(names) or names[k + 1] != name:
                raise MeasureError(f"{path}: {name} has no imaginary column")
            out[name] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            if name in out:
                raise MeasureError(f"{path}: {name} appears twice")
            out[name] = data[:, k]
            k += 1
    for name in complex_names:
        if name not in out:
            raise MeasureError(f"{path}: no column {name}")
    return out


def column(table, name):
    """One column of a table read by ``read``; a missing one raises."""
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]

# --------------------------------------------------------------------------------------
# results.py                 Tables and figures read from ngspice
# --------------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class ResultError(ValueError):
    """A block result that is missing, empty or garbled."""


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: no such result (the simulation wrote nothing)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ResultError(f"{path}: no data rows")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise ResultError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ResultError(f"{path}:{number}: {len(fields)} fields against {len(header)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ResultError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ResultError(f"{path}:{number}: a value that is not finite")
        rows.append(values)

    table = np.array(rows)
    return {name: table[:, header.index(name.lower())] for name in columns}


def read_figures(text, names, source="log"):
    """Figures printed as 'name = number'; each name's first printing counts, and must be finite."""
    found = {}
    for name, value in FIGURE.findall(text):
        name = name.lower()
        if name in found:
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise ResultError(f"{source}: {name} = {value!r} is not a number") from None
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise ResultError(f"{source}: no figure {', '.join(missing)}")
    values = {name: found[name.lower()] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ResultError(f"{source}: {', '.join(bad)} not finite")
    return values

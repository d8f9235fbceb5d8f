"""Reading the tables that ngspice `wrdata` writes.

The lane bench sets `wr_singlescale` and `wr_vecnames` before `wrdata`, so the file is one header line of vector
names (the first is `time`) and then one row per time point, whitespace-separated. A vector given to `wrdata` as an
expression with a space in it (such as `v(a) -i(vdd)`) gets a name with a space, which splits the header: this
reader then finds more names than columns and refuses the file. Give such an expression a name with `let` first.
"""
import re
from pathlib import Path

import numpy as np


def canonical(name):
    """Fold the spellings of one ngspice vector together: lower case, 'v(x)' -> 'x', 'i(x)' -> 'x#branch'."""
    name = name.strip().lower()
    m = re.fullmatch(r"v\(([^,()]+)\)", name)
    if m:
        return m.group(1).strip()
    m = re.fullmatch(r"i\(([^,()]+)\)", name)
    if m:
        return m.group(1).strip() + "#branch"
    return name


def _column(header, name):
    """Index of `name` in `header`: an exact (case-insensitive) match first, else one canonical match."""
    exact = [k for k, h in enumerate(header) if h.lower() == name.strip().lower()]
    if len(exact) == 1:
        return exact[0]
    folded = [k for k, h in enumerate(header) if canonical(h) == canonical(name)]
    if len(exact) > 1 or len(folded) > 1:
        raise ValueError(f"vector {name!r} names more than one column: {[header[k] for k in exact or folded]}")
    if not folded:
        raise ValueError(f"vector {name!r} is not in the table (columns: {' '.join(header)})")
    return folded[0]


def numeric_table(path, rows):
    """The rows of a table (lists of fields, every row as long as the header) as a float array; raises ValueError on
    a non-numeric or non-finite field."""
    try:
        table = np.array(rows, dtype=float)
    except ValueError as err:
        raise ValueError(f"{path}: non-numeric field ({err})") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value in the table")
    return table


def read_wrdata(path, names):
    """Read the columns `names` (and 'time') of a `wrdata` table into a dict of float arrays.

    Names match case-insensitively and in either form ngspice writes: 'rxd0' finds 'v(rxd0)' and the reverse,
    'i(vdd)' finds 'vdd#branch'. Raises ValueError on a missing file, a missing column, a non-numeric or
    non-finite field, a row whose length differs from the header's, time that does not strictly increase, an
    empty table, or a table without the single time column `wr_singlescale` gives.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wrdata file: {path}")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0].split()
    if header[0].lower() != "time":
        raise ValueError(f"{path}: the header does not start with 'time' (set wr_vecnames and wr_singlescale)")
    if any(h.lower() == "time" for h in header[1:]):
        raise ValueError(f"{path}: more than one time column (set wr_singlescale)")
    rows = [ln.split() for ln in lines[1:]]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    for k, row in enumerate(rows):
        if len(row) != len(header):
            raise ValueError(f"{path}: row {k + 2} has {len(row)} fields, the header {len(header)} names")
    table = numeric_table(path, rows)
    time = table[:, 0]
    if len(time) > 1 and not np.all(np.diff(time) > 0):
        k = int(np.argmax(np.diff(time) <= 0))
        raise ValueError(f"{path}: time does not increase at row {k + 3} ({time[k]:g} -> {time[k + 1]:g})")
    out = {"time": time}
    for name in names:
        out[name] = table[:, _column(header, name)]
    return out

# ============================================================================
# records.py  --  reading what the benches write
# ============================================================================

from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


def _table(path, rows):
    """Whitespace-separated rows as a float array, all of one length and
    every value finite."""
    if not rows:
        raise RecordError(f"{path} holds no data")
    if len({len(row) for row in rows}) != 1:
        raise RecordError(f"{path} has rows of unequal length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not a number")
    return table


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    return [line.split() for line in path.read_text().splitlines() if line.strip()]


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale. Every name asked for must be present."""
    lines = _lines(path)
    if len(lines) < 3:
        raise RecordError(f"{path} holds no data")
    header = lines[0]
    table = _table(path, lines[1:])
    if table.shape[1] != len(header):
        raise RecordError(f"{path} has rows of unequal length")
    found = {name.lower(): table[:, at] for at, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_rows(path, width):
    """Numeric rows of a fixed width, no header."""
    table = _table(path, _lines(path))
    if table.shape[1] != width:
        raise RecordError(f"{path} has a row that is not {width} numbers")
    return table

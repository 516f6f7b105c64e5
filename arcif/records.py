# ============================================================================
# records.py  --  reading what the benches write
# ============================================================================

from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale. Every name asked for must be present and every value
    finite."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path} holds no data")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise RecordError(f"{path} has rows of unequal length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not a number")
    found = {name.lower(): table[:, at] for at, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def read_rows(path, width):
    """Whitespace-separated numeric rows of a fixed width, no header."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise RecordError(f"{path} holds no data")
    if any(len(row) != width for row in rows):
        raise RecordError(f"{path} has a row that is not {width} numbers")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path} holds a value that is not a number")
    return table

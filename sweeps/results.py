# ============================================================================
# results.py  --  rows and figures of signoff sim runs
# ============================================================================

import csv
import tomllib
from pathlib import Path


class ResultError(ValueError):
    pass


def config_rows(path, root=None):
    """The [[spec]] rows of a configuration and of every file it includes,
    by name. Include paths are taken from the project root."""
    path = Path(path)
    root = Path(root) if root else path.resolve().parents[1]
    rows = {}
    pending = [path]
    while pending:
        name = pending.pop()
        try:
            data = tomllib.loads(Path(name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultError(f"{name}: {error}") from None
        for row in data.get("spec", []):
            rows[row["name"]] = row
        included = data.get("include", [])
        pending += [root / item for item in ([included] if isinstance(included, str) else included)]
    return rows


def read_values(path):
    """values.csv of a run: each row's name, where, value and unit."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path} is missing")
    with path.open(newline="") as handle:
        lines = list(csv.DictReader(handle))
    if not lines or set(lines[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise ResultError(f"{path} is not a table of row values")
    for line in lines:
        try:
            line["value"] = float(line["value"])
        except (TypeError, ValueError):
            raise ResultError(f"{path}: row {line['row']} has no number") from None
    return lines


def read_table(path):
    """table.md of a run: limit and status of each row, by its description."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")][0] != "Row":
        raise ResultError(f"{path} is not a table of rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ResultError(f"{path}: a line has {len(cells)} cells, not {len(header)}")
        entry = dict(zip(header, cells))
        table[entry["Row"]] = entry
    return table


def verdict(status):
    """met or missed, from a status of table.md; any other status as it is."""
    for word in ("met", "missed"):
        if status.startswith(word + " "):
            return word
    return status

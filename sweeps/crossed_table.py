#!/usr/bin/env python3
# ============================================================================
# crossed_table.py  --  crossed-corner runs into doc/crossed_corners.md
# ============================================================================

import argparse
import datetime
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sweeps.results import ResultError, config_rows, read_table, read_values, verdict  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def run_rows(folder, bench, corner, rows):
    """Result lines of one run, and the run's own line for the run table."""
    run = folder / f"{bench}.{corner}"
    mine = [row for row in rows.values() if row["figure"].split(".")[0] == bench and "samples" not in row]
    cpu = _cpu(run.with_suffix(run.suffix + ".time"))
    try:
        values = {line["row"]: line for line in read_values(run / "spec" / "values.csv")}
        table = read_table(run / "spec" / "table.md")
    except ResultError as error:
        return [], {"corner": corner, "bench": bench, "cpu": cpu, "result": f"no result ({_last_words(run, error)})"}

    lines = []
    for row in mine:
        found = values.get(row["name"])
        entry = table.get(row.get("about", ""))
        if found is None or entry is None:
            lines.append({"corner": corner, "bench": bench, "row": row["name"], "figure": row["figure"],
                          "value": "", "unit": row.get("unit", ""), "limit": _limit(row), "result": "not measured"})
            continue
        where = found["where"].split(" ", 1)[1] if " " in found["where"] else ""
        lines.append({"corner": corner, "bench": bench, "row": row["name"] + (f" ({where})" if where else ""),
                      "figure": row["figure"], "value": f"{found['value']:.4g}", "unit": found["unit"],
                      "limit": entry["Limit"], "result": verdict(entry["Status"])})
    missed = sum(line["result"] != "met" for line in lines)
    result = "every row met" if not missed else f"{missed} of {len(lines)} rows missed or not measured"
    return lines, {"corner": corner, "bench": bench, "cpu": cpu, "result": result}


def _limit(row):
    bounds = [f"at least {row['min']:g}"] if "min" in row else []
    bounds += [f"at most {row['max']:g}"] if "max" in row else []
    return ", ".join(bounds)


def _cpu(path):
    """User plus system seconds from a /usr/bin/time -f '%U %S %e' file."""
    try:
        words = path.read_text().split()[-3:]
        return float(words[0]) + float(words[1])
    except (OSError, ValueError, IndexError):
        return None


def _last_words(run, error):
    log = run.with_suffix(run.suffix + ".log")
    if log.is_file():
        lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
        if lines:
            return lines[-1][:160].replace("|", "/")
    return str(error)


def corner_lines(config, names):
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(config).read_text()).get("corner", [])}
    missing = [name for name in names if name not in corners]
    if missing:
        raise ResultError(f"{config} defines no corner {', '.join(missing)}")
    return [corners[name] for name in names]


def write(doc, corners, lines, runs, date, left_out=()):
    text = [
        "# ARCIF crossed corners",
        "",
        "The blocks were simulated at crossings of the specification's ranges of process, supply and",
        f"temperature by `make crossed` (sweeps/crossed.toml) on {date}, outside CI. Each block's",
        "shortest bench ran once at each crossing, without mismatch, on the extracted flash (the layout",
        "key of signoff/arcif.toml) and the schematics of the other blocks, and each figure is judged",
        "by signoff against its row in signoff/arcif.toml or signoff/arcif.limits.toml.",
        "Rows that the project sets at the typical corner alone are judged by the same limit here, and",
        "rows of a mismatch run are left out.",
        "",
    ]
    if left_out:
        text += [f"These benches were left out of this run, and their rows are not judged here: {', '.join(left_out)}.", ""]
    text += [
        "## 1. Corners",
        "",
        "The crossings are listed below. VDDD equals VDDA at each.",
        "",
        "| Corner | Process | VDDA (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        rc = corner.get("res", "nominal")
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {rc} |")
    text += [
        "",
        "## 2. Figures",
        "",
        "Every figure that a row holds is given below, with the row's limit and the verdict.",
        "",
        "| Corner | Bench | Row | Figure | Value | Unit | Limit | Result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for line in lines:
        text.append("| {corner} | {bench} | {row} | {figure} | {value} | {unit} | {limit} | {result} |".format(**line))
    text += [
        "",
        "## 3. Runs",
        "",
        "Each run is listed below with its CPU time (one core) and its outcome.",
        "",
        "| Corner | Bench | CPU (min) | Outcome |",
        "|---|---|---|---|",
    ]
    for run in runs:
        cpu = "" if run["cpu"] is None else f"{run['cpu'] / 60:.1f}"
        text.append(f"| {run['corner']} | {run['bench']} | {cpu} | {run['result']} |")
    Path(doc).write_text("\n".join(text) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("doc", type=Path)
    parser.add_argument("--config", default=ROOT / "sweeps" / "crossed.toml")
    parser.add_argument("--root", default=ROOT, help="the project root, from which includes are read")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--not-run", nargs="*", default=[], help="benches left out of this run")
    options = parser.parse_args(arguments)

    rows = config_rows(options.config, options.root)
    corners = corner_lines(options.config, options.corners)
    lines, runs = [], []
    for corner in options.corners:
        for bench in options.benches:
            found, run = run_rows(options.folder, bench, corner, rows)
            lines += found
            runs.append(run)

    stamps = [path.stat().st_mtime for path in options.folder.glob("*.time")]
    date = datetime.date.fromtimestamp(max(stamps)).isoformat() if stamps else datetime.date.today().isoformat()
    write(options.doc, corners, lines, runs, date, options.not_run)
    failed = any(run["result"].startswith("no result") for run in runs)
    return 1 if failed or any(line["result"] == "not measured" for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

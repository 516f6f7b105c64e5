#!/usr/bin/env python3
# ============================================================================
# run_times.py  --  time of each simulation in a signoff run
# ============================================================================
# Usage: run_times.py SPEC_FOLDER
# Each run folder holds run.log.cmd, written as ngspice starts, and run.log,
# written until it ends. Every run is one ngspice thread, so on an unloaded
# core its wall time stands for its CPU time.

import sys
from pathlib import Path


class TimeError(ValueError):
    pass


def run_minutes(folder):
    """Minutes from the start of the run's ngspice to its last log line."""
    folder = Path(folder)
    start, end = folder / "run.log.cmd", folder / "run.log"
    if not start.is_file() or not end.is_file():
        raise TimeError(f"{folder} lacks run.log.cmd or run.log")
    minutes = (end.stat().st_mtime - start.stat().st_mtime) / 60
    if minutes < 0:
        raise TimeError(f"{folder}: run.log is older than run.log.cmd")
    return minutes


def bench_times(spec):
    """For each bench folder under spec: its runs' minutes, by run name."""
    spec = Path(spec)
    if not spec.is_dir():
        raise TimeError(f"{spec} is missing")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = {run.name: run_minutes(run) for run in sorted(bench.iterdir()) if run.is_dir()}
        if not runs:
            raise TimeError(f"{bench} holds no run")
        benches[bench.name] = runs
    if not benches:
        raise TimeError(f"{spec} holds no bench")
    return benches


def table(benches):
    lines = ["| Bench | Runs | Shortest (min) | Longest (min) | In all (min) |",
             "|---|---|---|---|---|"]
    for name, runs in benches.items():
        values = list(runs.values())
        lines.append(f"| {name} | {len(values)} | {min(values):.1f} | {max(values):.1f} | {sum(values):.0f} |")
    total = sum(sum(runs.values()) for runs in benches.values())
    lines.append(f"| all | {sum(len(runs) for runs in benches.values())} | | | {total:.0f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: run_times.py SPEC_FOLDER")
    print(table(bench_times(sys.argv[1])))

#!/usr/bin/env python3
# ============================================================================
# thresholds_post.py  --  thresholds, kick and decision times of the flash
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arcif.records import read_columns  # noqa: E402
from arcif.thresholds import (TIMED, OverdriveError, check_reads, check_stops,  # noqa: E402
                              decision_figures, figures, from_record, kick_mv, kick_windows,
                              overdrive_probes, read_record)

PERIOD = 16.129e-9
EARLY = 100e-12
OUTER = (1, 15)
SETTLED_MV = 5.0


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdda = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    table = read_record(folder / "bisect.txt")
    check_stops(table, EARLY)
    check_reads(table, 50e-12)
    measured = from_record(table)
    for k, value in enumerate(measured, start=1):
        print(f"t{k:02d}_mv = {value:.4f}")
    for name, value in figures(measured).items():
        print(f"{name} = {value:.6g}")

    # kick while probing the outer comparators, once the VGA has settled
    names = ["time", "diff", "pin"] + [f"out{k}" for k in TIMED]
    wave = read_columns(folder / "thresholds.dat", names)
    windows = kick_windows(table, OUTER, SETTLED_MV)
    print(f"kick_mv = {kick_mv(wave['time'], wave['diff'], windows):.6g}")

    # A probe that read too far from 1 mV leaves the thresholds standing but
    # gives no decision time, so a row that asks for one finds no value.
    try:
        probes = overdrive_probes(table, measured)
    except OverdriveError as error:
        print(f"decision time not measured: {error}", file=sys.stderr)
        return
    outputs = {k: wave[f"out{k}"] for k in TIMED}
    found = decision_figures(wave["time"], wave["pin"], outputs, probes, PERIOD, vddd / 2, vdda / 2)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

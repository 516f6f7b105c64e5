#!/usr/bin/env python3
# ============================================================================
# thresholds_post.py  --  thresholds from the bisection record
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arcif.records import read_rows  # noqa: E402
from arcif.thresholds import figures, from_record  # noqa: E402


def main():
    table = read_rows(Path(os.environ["SIGNOFF_DIR"]) / "bisect.txt", 4)
    measured = from_record(table)
    for k, value in enumerate(measured, start=1):
        print(f"t{k:02d}_mv = {value:.4f}")
    for name, value in figures(measured).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

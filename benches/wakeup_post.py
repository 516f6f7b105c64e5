#!/usr/bin/env python3
# ============================================================================
# wakeup_post.py  --  wake-up time and gain code across power-down
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arcif.wakeup import wake_figures, wakes  # noqa: E402

PERIOD = 1 / 62e6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    found = wakes(folder / "wakeup.dat", level, PERIOD)
    if len(found) != 2:
        raise SystemExit(f"wakeup.dat holds {len(found)} power-down intervals, not 2")
    for name, value in wake_figures(found).items():
        print(f"{name} = {value:.6g}")
    for suffix, each in zip(("running", "stopped"), found):
        for name, value in each.items():
            print(f"{name}_{suffix} = {value:.6g}")


if __name__ == "__main__":
    main()

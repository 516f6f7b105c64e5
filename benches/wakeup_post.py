#!/usr/bin/env python3
# ============================================================================
# wakeup_post.py  --  wake-up time and gain code across power-down
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arcif.wakeup import wake  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    running = wake(folder / "reference.dat", folder / "clock_running.dat", level)
    stopped = wake(folder / "reference.dat", folder / "clock_stopped.dat", level)
    print(f"wake_ns = {max(running['wake_ns'], stopped['wake_ns']):.6g}")
    for suffix, found in (("running", running), ("stopped", stopped)):
        for name, value in found.items():
            print(f"{name}_{suffix} = {value:.6g}")
    print(f"gain_change = {max(abs(found['gain_after'] - found['gain_before']) for found in (running, stopped))}")


if __name__ == "__main__":
    main()

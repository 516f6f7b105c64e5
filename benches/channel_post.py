#!/usr/bin/env python3
# ============================================================================
# channel_post.py  --  channel codes against the ideal quantizer
# ============================================================================
# Arguments: the number of cycles compared, then for each window
# RECORD:GAIN_CODE:SUFFIX[:UNTIL_NS[:CYCLES]]. A window is compared over the
# last cycles of the record, or the last before UNTIL_NS, and CYCLES replaces
# the common count. Its figures are printed with the suffix.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from arcif.channel import compare  # noqa: E402


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    cycles = int(arguments[0])
    for argument in arguments[1:]:
        record, code, suffix, *rest = argument.split(":")
        if len(rest) > 2:
            raise SystemExit(f"argument {argument} has more than five fields")
        until = float(rest[0]) * 1e-9 if rest and rest[0] else None
        count = int(rest[1]) if len(rest) > 1 else cycles
        found = compare(folder / record, int(code), count, level, until)
        for name, value in found.items():
            print(f"{name}{suffix} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])

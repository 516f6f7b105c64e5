#!/usr/bin/env python3
# ============================================================================
# channel_post.py  --  channel codes against the ideal quantizer
# ============================================================================
# Arguments: the number of cycles compared, then RECORD:GAIN_CODE:SUFFIX or
# RECORD:GAIN_CODE:SUFFIX:UNTIL_NS for each window, compared over the last
# cycles of the record or over the last before UNTIL_NS; its figures are
# printed with the suffix.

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
        record, code, suffix, *until = argument.split(":")
        if len(until) > 1:
            raise SystemExit(f"argument {argument} has more than four fields")
        found = compare(folder / record, int(code), cycles, level,
                        float(until[0]) * 1e-9 if until else None)
        for name, value in found.items():
            print(f"{name}{suffix} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])

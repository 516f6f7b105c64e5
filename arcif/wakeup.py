# ============================================================================
# wakeup.py  --  wake-up time from runs with and without power-down
# ============================================================================

import numpy as np

from .codes import wake_index
from .records import read_columns
from .sampling import bits_to_codes, edges, sample

NAMES = ("time", "clk", "pd", "valid", "code0", "code1", "code2", "code3",
         "gain0", "gain1", "gain2", "gain3")


def _read(path, level):
    record = read_columns(path, NAMES)
    rising = edges(record["time"], record["clk"], level, rising=True)
    if len(rising) < 3:
        raise ValueError(f"{path} holds fewer than three clock edges")
    reads = rising[1:] - 0.5e-9
    codes = bits_to_codes([sample(record["time"], record[f"code{k}"], reads) for k in range(4)], level)
    gains = bits_to_codes([sample(record["time"], record[f"gain{k}"], reads) for k in range(4)], level)
    return record, rising[:-1], codes, gains


def wake(reference_path, path, level, run=16):
    """Wake time in ns from PD falling to the first sample of the first run of
    `run` samples within one code of the reference, the time VALID rises, and
    the gain code before power-down and after wake-up."""
    _, ref_instants, ref_codes, _ = _read(reference_path, level)
    record, instants, codes, gains = _read(path, level)
    falls = edges(record["time"], record["pd"], level, rising=False)
    rises = edges(record["time"], record["pd"], level, rising=True)
    if len(falls) != 1 or len(rises) != 1 or rises[0] >= falls[0]:
        raise ValueError(f"{path} does not hold one power-down interval")
    pd_rise, pd_fall = rises[0], falls[0]

    # pair each sample with the reference sample of the same clock edge
    pairs = [np.argmin(np.abs(ref_instants - t)) for t in instants]
    if any(abs(ref_instants[j] - t) > 0.5e-9 for j, t in zip(pairs, instants)):
        raise ValueError("clock edges of the two runs do not line up")
    start = int(np.searchsorted(instants, pd_fall))
    at = wake_index(codes, ref_codes[pairs], start, run)

    valid_up = edges(record["time"], record["valid"], level, rising=True)
    valid_up = valid_up[valid_up > pd_fall]
    if not len(valid_up):
        raise ValueError(f"VALID never rises after wake-up in {path}")
    before = gains[np.searchsorted(instants, pd_rise) - 1]
    return {"wake_ns": (instants[at] - pd_fall) * 1e9, "valid_ns": (valid_up[0] - pd_fall) * 1e9,
            "gain_before": int(before), "gain_after": int(gains[-1])}

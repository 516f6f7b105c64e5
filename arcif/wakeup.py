# ============================================================================
# wakeup.py  --  wake-up time from one run with power-down intervals
# ============================================================================
# The bench's tone repeats every REPEAT clock periods (6 tone periods in 61
# clocks, 6.098 MHz against 62 MHz), so the steady stretch before the first
# power-down is the run without power-down: the steady code of any later
# sample is that of the sample in the stretch at the same place in the
# repeat, counted on the clock grid, which holds while the clock is stopped.

import numpy as np

from .codes import wake_index
from .records import read_columns
from .sampling import codes_at, edges

NAMES = ("time", "clk", "pd", "valid", "code0", "code1", "code2", "code3",
         "gain0", "gain1", "gain2", "gain3")
REPEAT = 61


def _read(path, level, period):
    """Each sample is read 0.5 ns before the next edge of the clock grid, so
    a sample just before a stopped clock is read before the stop."""
    record = read_columns(path, NAMES)
    rising = edges(record["time"], record["clk"], level, rising=True)
    if len(rising) < 3:
        raise ValueError(f"{path} holds fewer than three clock edges")
    rising = rising[rising + period - 0.5e-9 <= record["time"][-1]]
    reads = rising + period - 0.5e-9
    codes = codes_at(record, NAMES[4:8], reads, level)
    gains = codes_at(record, NAMES[8:12], reads, level)
    return record, rising, codes, gains


def wakes(path, level, period, repeat=REPEAT, run=16):
    """For each power-down interval of the record, in order: the wake time in
    ns from PD falling to the first sample of the first run of `run` samples
    within one code of the steady codes, the time VALID rises, and the gain
    code before the first power-down and at the end of the interval's
    window (up to the next power-down or the end of the record)."""
    record, instants, codes, gains = _read(path, level, period)
    rises = edges(record["time"], record["pd"], level, rising=True)
    falls = edges(record["time"], record["pd"], level, rising=False)
    if not len(rises) or len(rises) != len(falls) or np.any(falls <= rises):
        raise ValueError(f"{path} does not hold whole power-down intervals")
    if np.any(rises[1:] <= falls[:-1]):
        raise ValueError(f"{path} holds overlapping power-down intervals")

    # the steady stretch: the last `repeat` samples before the first power-down
    end = int(np.searchsorted(instants, rises[0]))
    if end < repeat:
        raise ValueError(f"{path} holds fewer than {repeat} samples before power-down")
    grid = np.rint((instants - instants[0]) / period).astype(int)
    if np.any(np.abs(instants - instants[0] - grid * period) > 0.25 * period):
        raise ValueError(f"clock edges of {path} leave the {period * 1e9:.3f} ns grid")
    steady = {g % repeat: c for g, c in zip(grid[end - repeat:end], codes[end - repeat:end])}
    reference = np.array([steady[g % repeat] for g in grid])

    valid_up = edges(record["time"], record["valid"], level, rising=True)
    before = int(gains[end - 1])
    found = []
    for k, pd_fall in enumerate(falls):
        stop = int(np.searchsorted(instants, rises[k + 1])) if k + 1 < len(rises) else len(instants)
        start = int(np.searchsorted(instants, pd_fall))
        at = wake_index(codes[:stop], reference[:stop], start, run)
        up = valid_up[valid_up > pd_fall]
        if not len(up) or (k + 1 < len(rises) and up[0] > rises[k + 1]):
            raise ValueError(f"VALID does not rise after wake-up {k + 1} in {path}")
        found.append({"wake_ns": (instants[at] - pd_fall) * 1e9, "valid_ns": (up[0] - pd_fall) * 1e9,
                      "gain_before": before, "gain_after": int(gains[stop - 1])})
    return found


def wake_figures(found):
    """The worst wake-up and VALID times and the largest gain change over all
    power-down intervals."""
    if not found:
        raise ValueError("no power-down interval")
    return {"wake_ns": max(f["wake_ns"] for f in found),
            "valid_ns": max(f["valid_ns"] for f in found),
            "gain_change": max(abs(f["gain_after"] - f["gain_before"]) for f in found)}

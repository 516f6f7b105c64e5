# ============================================================================
# channel.py  --  channel codes against the ideal quantizer
# ============================================================================

import numpy as np

from .codes import agreement, fit_delay
from .records import read_columns
from .sampling import codes_at, edges

CODE_BITS = ("code0", "code1", "code2", "code3")
# The comparators may decide up to half a period after the rising edge.
DELAY_WINDOW = (-8e-9, 20e-9)


def sampled_codes(record, level):
    """Comparator decision instants (CLK rising edges) and the code that the
    AGC registered for each, read just before the next rising edge."""
    rising = edges(record["time"], record["clk"], level, rising=True)
    if len(rising) < 3:
        raise ValueError("the record holds fewer than three clock edges")
    return rising[:-1], codes_at(record, CODE_BITS, rising[1:] - 0.5e-9, level)


def compare(path, gain_code, cycles, level, until=None):
    """exact_pct, max_code_error and the fitted delay over the last cycles,
    or over the last cycles that decide before `until` (seconds)."""
    record = read_columns(path, ("time", "clk", "vsrc", *CODE_BITS))
    instants, codes = sampled_codes(record, level)
    if until is not None:
        keep = instants < until
        instants, codes = instants[keep], codes[keep]
    if len(codes) < cycles:
        raise ValueError(f"{path} holds {len(codes)} samples, fewer than {cycles}")
    instants, codes = instants[-cycles:], codes[-cycles:]
    gain = 10 ** (2 * gain_code / 20)
    delay, ideal = fit_delay(instants, codes, record["time"], 1e3 * record["vsrc"], gain, DELAY_WINDOW)
    exact, worst = agreement(codes, ideal)
    return {"exact_pct": exact, "max_code_error": worst, "delay_ns": delay * 1e9,
            "codes_seen": len(np.unique(codes))}

# ============================================================================
# channel.py  --  channel codes against the ideal quantizer
# ============================================================================

import numpy as np

from .codes import agreement, fit_delay, fit_gain_delay
from .records import read_columns
from .sampling import codes_at, edges

CODE_BITS = ("code0", "code1", "code2", "code3")
# The comparators may decide up to half a period after the rising edge. The
# window stays under one period, so a slip of a whole cycle is not fitted away.
DELAY_WINDOW = (-4e-9, 8e-9)
GAIN_SPAN_DB = 1.5


def sampled_codes(record, level):
    """Comparator decision instants (CLK rising edges) and the code that the
    AGC registered for each, read just before the next rising edge."""
    rising = edges(record["time"], record["clk"], level, rising=True)
    if len(rising) < 3:
        raise ValueError("the record holds fewer than three clock edges")
    return rising[:-1], codes_at(record, CODE_BITS, rising[1:] - 0.5e-9, level)


def compare(path, gain_code, cycles, level, until=None):
    """Figures over the last cycles, or over the last cycles that decide
    before `until` (seconds): exact_pct, max_code_error and the delay against
    the nominal gain of the code, exact_fitted_pct and gain_fitted_db with
    the gain fitted as well, and the number of distinct codes."""
    record = read_columns(path, ("time", "clk", "vsrc", *CODE_BITS))
    instants, codes = sampled_codes(record, level)
    if until is not None:
        keep = instants < until
        instants, codes = instants[keep], codes[keep]
    if len(codes) < cycles:
        raise ValueError(f"{path} holds {len(codes)} samples, fewer than {cycles}")
    instants, codes = instants[-cycles:], codes[-cycles:]
    time, source_mv = record["time"], 1e3 * record["vsrc"]

    gain = 10 ** (2 * gain_code / 20)
    delay, ideal = fit_delay(instants, codes, time, source_mv, gain, DELAY_WINDOW)
    exact, worst = agreement(codes, ideal)

    fitted, _, ideal = fit_gain_delay(instants, codes, time, source_mv, gain, DELAY_WINDOW, GAIN_SPAN_DB)
    exact_fitted, _ = agreement(codes, ideal)

    return {"exact_pct": exact, "max_code_error": worst, "delay_ns": delay * 1e9,
            "exact_fitted_pct": exact_fitted, "gain_fitted_db": 20 * np.log10(fitted),
            "codes_seen": len(np.unique(codes))}

# ============================================================================
# thresholds.py  --  thresholds from bisection, and their errors
# ============================================================================

import numpy as np

from .lloyd_max import design_fractions, thresholds_mv


def bisected(trials):
    """The threshold of one comparator from its trials [(input_mv, decision)]:
    the middle of the tightest bracket. Decisions must be consistent, and
    both must occur, or the threshold lies outside the searched range."""
    low = [vin for vin, decision in trials if decision == 0]
    high = [vin for vin, decision in trials if decision == 1]
    if len(low) + len(high) != len(trials):
        raise ValueError("a decision is neither 0 nor 1")
    if not low or not high:
        raise ValueError("the bisection ended at an edge of its bracket")
    if max(low) >= min(high):
        raise ValueError("decisions are not monotonic in the input")
    return 0.5 * (max(low) + min(high))


def from_record(table):
    """Thresholds t_1..t_15 in mV from rows (k, step, input_mv, decision)."""
    trials = {}
    for k, _, vin, decision in table:
        if k != int(k) or not 1 <= k <= 15 or decision not in (0, 1):
            raise ValueError(f"row ({k}, {vin}, {decision}) is not a trial")
        trials.setdefault(int(k), []).append((vin, int(decision)))
    missing = sorted(set(range(1, 16)) - set(trials))
    if missing:
        raise ValueError(f"no trials for comparators {missing}")
    return np.array([bisected(trials[k]) for k in range(1, 16)])


def figures(measured_mv):
    """Errors against the design fractions of the measured outer span."""
    measured = np.asarray(measured_mv, float)
    if measured.shape != (15,) or not np.all(np.isfinite(measured)):
        raise ValueError("15 finite thresholds are needed")
    span = measured[-1] - measured[0]
    if span <= 0:
        raise ValueError("the outer span is not positive")
    target = measured[0] + design_fractions() * span
    design = thresholds_mv()
    nominal_span = design[-1] - design[0]
    # residual after a straight-line fit, as an estimate of the random offset
    slope, intercept = np.polyfit(design, measured, 1)
    residual = measured - (slope * design + intercept)
    return {
        "error_mv": float(np.max(np.abs(measured - target))),
        "span_mv": float(span),
        "span_error_db": float(20 * np.log10(span / nominal_span)),
        "offset_sigma_mv": float(np.std(residual, ddof=2)),
    }

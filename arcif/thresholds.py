# ============================================================================
# thresholds.py  --  flash thresholds, kick and decision times
# ============================================================================

import numpy as np

from .lloyd_max import design_fractions, thresholds_mv
from .records import read_rows
from .sampling import edges

# k, step, edge (s), read time (s), read (mV), decision, stop aim (s),
# stop reached (s), searched range low and high (mV)
COLUMNS = 10
TIMED = (1, 8, 15)


# ----------------------------------------------------------------------------
# Bisection record
# ----------------------------------------------------------------------------

def read_record(path):
    """The bisection record as a table, one row for each stop."""
    return read_rows(path, COLUMNS)


def check_stops(table, early, slack=20e-12):
    """Every stop must land after its aim and at most `early` later, which
    is before the capture edge begins. A stop that lands elsewhere read a
    decision at the wrong time. The record gives times to six digits, so
    `slack` covers their rounding."""
    late = table[:, 7] - table[:, 6]
    bad = np.nonzero((late < -slack) | (late > early + slack))[0]
    if len(bad):
        row = table[bad[0]]
        raise ValueError(f"a stop aimed at {row[6]:.6g} s landed at {row[7]:.6g} s")


def check_reads(table, before, slack=20e-12):
    """Every probe must be read at most `before` ahead of its edge, within
    the rounding `slack` of the record."""
    probes = table[table[:, 0] >= 1]
    ahead = probes[:, 2] - probes[:, 3]
    bad = np.nonzero((ahead < -slack) | (ahead > before + slack))[0]
    if len(bad):
        row = probes[bad[0]]
        raise ValueError(f"the probe at the edge {row[2]:.6g} s was read at {row[3]:.6g} s")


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


def _rows(table):
    """Rows of comparators 1 to 15, checked for whole numbers and decisions."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != COLUMNS:
        raise ValueError(f"the record needs {COLUMNS} columns")
    quiet = table[:, 0] == 0
    probes = table[~quiet]
    k, step, decision = probes[:, 0], probes[:, 1], probes[:, 5]
    if np.any((k != np.round(k)) | (k < 1) | (k > 15)):
        raise ValueError("a row names no comparator from 1 to 15")
    if np.any(step != np.round(step)) or np.any((decision != 0) & (decision != 1)):
        raise ValueError("a row has a step that is not whole or a decision that is not 0 or 1")
    return probes


def from_record(table):
    """Thresholds t_1 .. t_15 in mV from the bisection steps (step 1 and up)
    of the record. Every read must lie inside its comparator's searched
    range, and the range must hold the threshold."""
    probes = _rows(table)
    found = []
    for k in range(1, 16):
        own = probes[probes[:, 0] == k]
        trials = own[own[:, 1] >= 1]
        if not len(trials):
            raise ValueError(f"no trials for comparator {k}")
        ranges = np.unique(own[:, 8:10], axis=0)
        if len(ranges) != 1 or ranges[0, 0] >= ranges[0, 1]:
            raise ValueError(f"comparator {k} has no single searched range")
        low, high = ranges[0]
        reads = trials[:, 4]
        if np.any((reads <= low) | (reads >= high)):
            raise ValueError(f"a probe of comparator {k} lies outside {low:.1f} to {high:.1f} mV")
        found.append(bisected(list(zip(reads, trials[:, 5].astype(int)))))
    return np.array(found)


class OverdriveError(ValueError):
    """A decision-time probe read too far from 1 mV of overdrive."""


def overdrive_probes(table, thresholds, near=(0.5, 1.5)):
    """The decision-time probes (steps below 0) as (k, edge, decision). Each
    timed comparator needs one probe of each sign whose read lies between
    near[0] and near[1] mV beyond its threshold on the side it decided."""
    probes = _rows(table)
    timed = probes[probes[:, 1] < 0]
    found = []
    for k in TIMED:
        own = timed[timed[:, 0] == k]
        if sorted(own[:, 5]) != [0, 1]:
            raise ValueError(f"comparator {k} lacks a decision-time probe of each sign")
        for row in own:
            drive = (row[4] - thresholds[k - 1]) * (1 if row[5] else -1)
            if not near[0] <= drive <= near[1]:
                raise OverdriveError(f"comparator {k} was timed at {drive:.2f} mV of overdrive")
            found.append((k, row[2], int(row[5])))
    if len(found) != 2 * len(TIMED):
        raise ValueError("a comparator outside 1, 8 and 15 was timed")
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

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


def kick_windows(table, comparators, largest_move_mv):
    """Decision windows (edge, stop, read in mV) of the probes of the given
    comparators whose level moved by at most largest_move_mv from the probe
    before, so that the VGA has settled and what moves is the kick. Settling
    probes (step 0) are left out."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != COLUMNS or len(table) < 2:
        raise ValueError(f"the record needs {COLUMNS} columns and two rows")
    moves = np.abs(np.diff(table[:, 4]))
    rows = table[1:]
    chosen = np.isin(rows[:, 0], comparators) & (rows[:, 1] != 0) & (moves <= largest_move_mv)
    return [(row[2], row[7], row[4]) for row in rows[chosen]]


def kick_mv(time, diff, windows):
    """The largest departure of the differential signal (V) from its value
    at the start of each window [(start, end, base_mv)], in mV."""
    time, diff = np.asarray(time, float), np.asarray(diff, float)
    if not len(windows):
        raise ValueError("no window to read the kick in")
    worst = 0.0
    for start, end, base in windows:
        inside = (time >= start) & (time <= end)
        if end <= start or start < time[0] or end > time[-1] or inside.sum() < 2:
            raise ValueError(f"the window {start:.6g} to {end:.6g} s is not in the record")
        worst = max(worst, float(np.max(np.abs(1000 * diff[inside] - base))))
    return worst


def decision_time(time, clock, output, edge, period, clock_level, output_level, decision):
    """From the clock's rising edge at or just after `edge` to the output's
    last crossing of output_level towards the decision before the next
    rising edge, and from that edge to the falling (capture) edge, in s.
    The output must finish on the decided side."""
    time = np.asarray(time, float)
    rises = edges(time, clock, clock_level, rising=True)
    rises = rises[(rises >= edge) & (rises < edge + period / 4)]
    if len(rises) != 1:
        raise ValueError(f"no single rising clock edge after {edge:.6g} s")
    rise = rises[0]
    end = rise + period
    if end > time[-1]:
        raise ValueError(f"the record ends before the cycle after {edge:.6g} s does")
    falls = edges(time, clock, clock_level, rising=False)
    falls = falls[(falls > rise) & (falls < end)]
    if len(falls) != 1:
        raise ValueError(f"no single capture edge after {rise:.6g} s")
    toward = edges(time, output, output_level, rising=bool(decision))
    away = edges(time, output, output_level, rising=not decision)
    toward = toward[(toward > rise) & (toward < end)]
    away = away[(away > rise) & (away < end)]
    if not len(toward):
        raise ValueError(f"the output does not reach {decision} after {rise:.6g} s")
    if len(away) and away[-1] > toward[-1]:
        raise ValueError(f"the output leaves {decision} again after {rise:.6g} s")
    return toward[-1] - rise, falls[0] - rise


def decision_figures(time, clock, outputs, probes, period, clock_level, output_level):
    """Worst decision time over the probes [(k, edge, decision)] with
    outputs {k: wave}, and the least margin to the capture edge, in ns."""
    if not probes:
        raise ValueError("no decision-time probe")
    worst, margin = 0.0, np.inf
    for k, edge, decision in probes:
        delay, capture = decision_time(time, clock, outputs[k], edge, period,
                                       clock_level, output_level, decision)
        worst = max(worst, delay)
        margin = min(margin, capture - delay)
    return {"decision_ns": 1e9 * worst, "decision_margin_ns": 1e9 * margin}

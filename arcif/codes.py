# ============================================================================
# codes.py  --  code comparison, delay fit and wake-up time
# ============================================================================

import numpy as np

from .quantizer import quantize


def agreement(codes, reference):
    """Share of equal codes in percent, and the largest code error."""
    codes, reference = np.asarray(codes, int), np.asarray(reference, int)
    if codes.shape != reference.shape or codes.size == 0:
        raise ValueError("code records differ in length or are empty")
    error = np.abs(codes - reference)
    return 100.0 * np.mean(error == 0), int(error.max())


def fit_delay(instants, codes, time, source_mv, gain, window, step=10e-12):
    """The delay from source to comparator decision, searched over the window
    (shortest, longest), that makes the ideal quantizer of gain x source agree
    best with the codes: most exact codes first, then the smallest summed
    error. Returns (delay, ideal codes)."""
    instants = np.asarray(instants, float)
    shortest, longest = window
    if instants[0] - longest < time[0] or instants[-1] - shortest > time[-1]:
        raise ValueError("the source record does not cover the delay window")
    delays = np.arange(shortest, longest + step / 2, step)
    moments = instants[None, :] - delays[:, None]
    ideal = quantize(gain * np.interp(moments.ravel(), time, source_mv)).reshape(moments.shape)
    error = np.abs(np.asarray(codes)[None, :] - ideal)
    exact, summed = np.count_nonzero(error == 0, axis=1), error.sum(axis=1)
    # the middle of the best plateau, not its first point
    best = np.nonzero((exact == exact.max()) & (summed == summed[exact == exact.max()].min()))[0]
    delay = delays[best[len(best) // 2]]
    return delay, quantize(gain * np.interp(instants - delay, time, source_mv))


def wake_index(codes, reference, start, run=16, tolerance=1):
    """Index of the first sample, from start on, that begins a run of `run`
    samples each within `tolerance` codes of the reference."""
    error = np.abs(np.asarray(codes, int) - np.asarray(reference, int))
    if error.shape[0] < start + run:
        raise ValueError("the record ends before a whole run after wake-up")
    good = error <= tolerance
    for at in range(start, len(good) - run + 1):
        if good[at:at + run].all():
            return at
    raise ValueError("the codes never stay within tolerance for a whole run")

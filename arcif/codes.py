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


def _delays(instants, time, window, step):
    instants = np.asarray(instants, float)
    shortest, longest = window
    if instants[0] - longest < time[0] or instants[-1] - shortest > time[-1]:
        raise ValueError("the source record does not cover the delay window")
    return instants, np.arange(shortest, longest + step / 2, step)


def _best(scores):
    """Index of the middle of the best plateau of (exact, summed error)
    scores: most exact codes first, then the smallest summed error."""
    exact, summed = scores
    top = exact == exact.max()
    best = np.nonzero(top & (summed == summed[top].min()))[0]
    return best[len(best) // 2]


def _scores(codes, ideal):
    error = np.abs(np.asarray(codes)[None, :] - ideal)
    return np.count_nonzero(error == 0, axis=1), error.sum(axis=1)


def fit_delay(instants, codes, time, source_mv, gain, window, step=10e-12):
    """The delay from source to comparator decision, searched over the window
    (shortest, longest), that makes the ideal quantizer of gain x source agree
    best with the codes. Returns (delay, ideal codes)."""
    instants, delays = _delays(instants, time, window, step)
    moments = instants[None, :] - delays[:, None]
    ideal = quantize(gain * np.interp(moments.ravel(), time, source_mv)).reshape(moments.shape)
    delay = delays[_best(_scores(codes, ideal))]
    return delay, quantize(gain * np.interp(instants - delay, time, source_mv))


def fit_gain_delay(instants, codes, time, source_mv, gain, window, span_db=1.5,
                   gain_step_db=0.01, step=10e-12):
    """The gain within span_db of the nominal gain, and the delay within the
    window, that together make the ideal quantizer agree best with the codes.
    Gains that tie are resolved to the middle one. Returns (gain, delay,
    ideal codes)."""
    instants, delays = _delays(instants, time, window, step)
    moments = instants[None, :] - delays[:, None]
    source = np.interp(moments.ravel(), time, source_mv)
    offsets = np.arange(-span_db, span_db + gain_step_db / 2, gain_step_db)
    gains = gain * 10 ** (offsets / 20)

    # best delay of each gain
    exact = np.empty(len(gains), int)
    summed = np.empty(len(gains), int)
    for at, trial in enumerate(gains):
        scores = _scores(codes, quantize(trial * source).reshape(moments.shape))
        best = _best(scores)
        exact[at], summed[at] = scores[0][best], scores[1][best]

    fitted = gains[_best((exact, summed))]
    delay, ideal = fit_delay(instants, codes, time, source_mv, fitted, window, step)
    return fitted, delay, ideal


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

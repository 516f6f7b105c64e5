# ============================================================================
# quantizer.py  --  ideal flash quantizer
# ============================================================================

import numpy as np

from .lloyd_max import thresholds_mv


def quantize(signal_mv, thresholds=None):
    """Codes 0..15: the number of thresholds each sample lies above."""
    levels = thresholds_mv() if thresholds is None else np.asarray(thresholds, float)
    signal = np.asarray(signal_mv, float)
    if not np.all(np.isfinite(signal)):
        raise ValueError("signal holds a value that is not a number")
    return np.searchsorted(levels, signal, side="left").astype(int)

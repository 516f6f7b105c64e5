# ============================================================================
# lloyd_max.py  --  Lloyd-Max thresholds of the flash converter
# ============================================================================
# Decision levels of the 16-level quantizer of a unit Gaussian, from J. Max,
# "Quantizing for Minimum Distortion", IRE Trans. Information Theory, 1960,
# Table I.

import numpy as np

LEVELS_SIGMA = (0.2582, 0.5224, 0.7995, 1.0993, 1.4371, 1.8435, 2.4008)
TARGET_RMS_MV = 150.0


def thresholds_mv(rms_mv=TARGET_RMS_MV):
    """The 15 thresholds t_1 .. t_15 in mV, ascending."""
    upper = np.array(LEVELS_SIGMA) * rms_mv
    return np.concatenate([-upper[::-1], [0.0], upper])


def design_fractions():
    """Where each threshold sits in the outer span, (t_k - t_1) / (t_15 - t_1)."""
    levels = thresholds_mv()
    return (levels - levels[0]) / (levels[-1] - levels[0])

import numpy as np
import pytest

from arcif.lloyd_max import design_fractions, thresholds_mv
from arcif.quantizer import quantize


def test_thresholds_are_max_levels_at_150_mv():
    levels = thresholds_mv()
    assert levels.shape == (15,)
    assert levels[-1] == pytest.approx(360.12)
    assert levels[8] == pytest.approx(38.73)
    assert np.allclose(levels, -levels[::-1])


def test_design_fractions_run_from_zero_to_one():
    fractions = design_fractions()
    assert fractions[0] == 0 and fractions[-1] == 1
    assert fractions[7] == pytest.approx(0.5)
    assert fractions[13] == pytest.approx((276.525 + 360.12) / 720.24)


@pytest.mark.parametrize("signal, code", [(-400, 0), (-300, 1), (-1, 7), (1, 8),
                                          (164.8, 11), (165.0, 12), (300, 14), (400, 15)])
def test_codes_count_thresholds_below(signal, code):
    assert quantize([signal])[0] == code


def test_half_scale_would_move_codes():
    # a factor of two in the thresholds changes the code of a 300 mV sample
    assert quantize([300.0], thresholds_mv(75.0))[0] == 15
    assert quantize([300.0])[0] == 14


def test_not_a_number_fails():
    with pytest.raises(ValueError):
        quantize([0.0, float("nan")])

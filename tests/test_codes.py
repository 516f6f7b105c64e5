import numpy as np
import pytest

from arcif.codes import agreement, fit_delay, fit_gain_delay, wake_index
from arcif.quantizer import quantize

WINDOW = (-4e-9, 8e-9)
PERIOD = 1 / 62e6


def test_agreement_counts_exact_and_worst():
    assert agreement([1, 2, 3, 4], [1, 2, 3, 4]) == (100.0, 0)
    assert agreement([1, 2, 3, 6], [1, 2, 3, 4]) == (75.0, 2)


@pytest.mark.parametrize("codes", [[0, 5, 5, 7], [7, 5, 5, 0]])
def test_worst_error_in_either_order(codes):
    reference = [3, 5, 5, 6] if codes[0] == 0 else [6, 5, 5, 3]
    assert agreement(codes, reference)[1] == 3


def test_agreement_rejects_unequal_records():
    with pytest.raises(ValueError):
        agreement([1, 2], [1, 2, 3])
    with pytest.raises(ValueError):
        agreement([], [])


def _tone(delay, gain=10 ** 0.6, sign=1.0):
    time = np.arange(0, 4e-6, 0.05e-9)
    source = 100.0 * np.sin(2 * np.pi * 6.098e6 * time + 0.3)
    instants = 1e-6 + np.arange(160) / 62e6
    codes = quantize(sign * gain * np.interp(instants - delay, time, source))
    return instants, codes, time, source


@pytest.mark.parametrize("known", [3.2e-9, -2.5e-9])
def test_delay_fit_finds_a_known_delay(known):
    instants, codes, time, source = _tone(known)
    delay, ideal = fit_delay(instants, codes, time, source, 10 ** 0.6, WINDOW)
    assert delay == pytest.approx(known, abs=0.15e-9)
    assert agreement(codes, ideal) == (100.0, 0)


def test_wrong_gain_or_sign_is_not_fitted_away():
    instants, codes, time, source = _tone(3.2e-9, gain=2 * 10 ** 0.6)
    _, ideal = fit_delay(instants, codes, time, source, 10 ** 0.6, WINDOW)
    assert agreement(codes, ideal)[0] < 60
    instants, codes, time, source = _tone(3.2e-9, sign=-1.0)
    _, ideal = fit_delay(instants, codes, time, source, 10 ** 0.6, WINDOW)
    assert agreement(codes, ideal)[1] >= 2


def test_delay_fit_needs_the_source_history():
    instants, codes, time, source = _tone(3.2e-9)
    with pytest.raises(ValueError):
        fit_delay(instants, codes, time[time > 0.995e-6], source[time > 0.995e-6], 10 ** 0.6, WINDOW)


def test_one_cycle_slip_is_not_fitted_away():
    instants, codes, time, source = _tone(PERIOD + 2.0e-9)
    _, ideal = fit_delay(instants, codes, time, source, 10 ** 0.6, WINDOW)
    assert agreement(codes, ideal)[0] < 60


@pytest.mark.parametrize("offset_db", [-0.7, 0.5])
def test_gain_fit_finds_a_known_gain(offset_db):
    instants, codes, time, source = _tone(2.5e-9, gain=10 ** ((12 + offset_db) / 20))
    _, ideal = fit_delay(instants, codes, time, source, 10 ** 0.6, WINDOW)
    assert agreement(codes, ideal)[0] < 95
    gain, delay, ideal = fit_gain_delay(instants, codes, time, source, 10 ** 0.6, WINDOW)
    assert 20 * np.log10(gain) == pytest.approx(12 + offset_db, abs=0.1)
    assert delay == pytest.approx(2.5e-9, abs=0.3e-9)
    assert agreement(codes, ideal) == (100.0, 0)


@pytest.mark.parametrize("gain, sign", [(2 * 10 ** 0.6, 1.0), (10 ** 0.6 / 2, 1.0), (10 ** 0.6, -1.0)])
def test_gain_fit_stays_near_nominal(gain, sign):
    instants, codes, time, source = _tone(2.5e-9, gain=gain, sign=sign)
    fitted, _, ideal = fit_gain_delay(instants, codes, time, source, 10 ** 0.6, WINDOW, span_db=1.5)
    assert abs(20 * np.log10(fitted) - 12) <= 1.5 + 1e-9
    assert agreement(codes, ideal)[0] < 60


def test_gain_fit_needs_the_source_history():
    instants, codes, time, source = _tone(3.2e-9)
    with pytest.raises(ValueError):
        fit_gain_delay(instants, codes, time[time > 0.995e-6], source[time > 0.995e-6], 10 ** 0.6, WINDOW)


def test_wake_index_finds_the_first_whole_run():
    reference = np.full(60, 8)
    codes = reference.copy()
    codes[:20] = 0
    assert wake_index(codes, reference, 0) == 20
    codes[25] = 10
    assert wake_index(codes, reference, 0) == 26
    codes[25] = 9
    assert wake_index(codes, reference, 0) == 20


def test_wake_index_fails_without_a_run():
    reference = np.full(30, 8)
    with pytest.raises(ValueError):
        wake_index(np.zeros(30, int), reference, 0)
    with pytest.raises(ValueError):
        wake_index(reference, reference, 20)

import numpy as np
import pytest

from arcif.lloyd_max import thresholds_mv
from arcif.thresholds import bisected, figures, from_record


def test_bisection_takes_the_middle_of_the_last_bracket():
    trials = [(0.0, 1), (-20.0, 0), (-10.0, 1), (-15.0, 0), (-12.5, 1)]
    assert bisected(trials) == pytest.approx(-13.75)


def test_bisection_at_a_bracket_edge_fails():
    with pytest.raises(ValueError):
        bisected([(0.0, 1), (-20.0, 1), (-30.0, 1)])
    with pytest.raises(ValueError):
        bisected([(0.0, 0), (20.0, 0)])


def test_inconsistent_decisions_fail():
    with pytest.raises(ValueError):
        bisected([(0.0, 1), (5.0, 0)])


def _record(thresholds):
    rows = []
    for k, threshold in enumerate(thresholds, start=1):
        low, high = threshold - 40.0, threshold + 40.0
        for step in range(8):
            middle = 0.5 * (low + high) if step else low + 40.0 + 7.0
            decision = int(middle > threshold)
            rows.append((k, step, middle, decision))
            low, high = (low, middle) if decision else (middle, high)
    return np.array(rows)


def test_record_gives_thresholds_within_resolution():
    found = from_record(_record(thresholds_mv() + 1.3))
    assert np.allclose(found, thresholds_mv() + 1.3, atol=0.4)


def test_record_missing_a_comparator_fails():
    table = _record(thresholds_mv())
    with pytest.raises(ValueError):
        from_record(table[table[:, 0] != 9])
    table[3, 0] = 16
    with pytest.raises(ValueError):
        from_record(table)


def test_exact_thresholds_have_no_error():
    found = figures(thresholds_mv())
    assert found["error_mv"] == pytest.approx(0, abs=1e-9)
    assert found["span_error_db"] == pytest.approx(0, abs=1e-9)


def test_scaled_span_is_no_threshold_error_but_a_span_error():
    found = figures(1.1 * thresholds_mv())
    assert found["error_mv"] == pytest.approx(0, abs=1e-9)
    assert found["span_error_db"] == pytest.approx(20 * np.log10(1.1))
    assert figures(0.5 * thresholds_mv())["span_error_db"] == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("first, second", [(3.0, -6.0), (-6.0, 3.0)])
def test_worst_error_in_either_order(first, second):
    levels = thresholds_mv()
    levels[2] += first
    levels[11] += second
    assert figures(levels)["error_mv"] == pytest.approx(6.0)


def test_outer_offset_moves_every_target():
    levels = thresholds_mv()
    levels[14] += 10.0
    # comparator 14 sits at 0.884 of the span, so its target moves by 8.84 mV
    assert figures(levels)["error_mv"] == pytest.approx(10 * (276.525 + 360.12) / 720.24)


def test_garbled_thresholds_fail():
    with pytest.raises(ValueError):
        figures(thresholds_mv()[:14])
    with pytest.raises(ValueError):
        figures(thresholds_mv()[::-1])

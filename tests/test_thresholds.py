import numpy as np
import pytest

from arcif.lloyd_max import thresholds_mv
from arcif.thresholds import (OverdriveError, bisected, check_reads, check_stops, decision_figures,
                              decision_time, figures, from_record, kick_mv, kick_windows,
                              overdrive_probes, read_record)

PERIOD = 16.129e-9
START = 600e-9
EARLY = 100e-12


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------

def _row(k, step, cycle, read_mv, decision, low, high):
    edge = START + cycle * PERIOD
    aim = edge + PERIOD / 2 - EARLY
    return [k, step, edge, edge, read_mv, decision, aim, aim + 20e-12, low, high]


def _record(thresholds, timed=(1, 8, 15), steps=7):
    """A bisection of every comparator about its true threshold plus 3 mV,
    with a settling cycle ahead of each, and two overdrive probes on the
    timed comparators, as the bench writes it."""
    rows = [[0, 0, 0, 0, 0, 0, START - PERIOD / 2 - EARLY, START - PERIOD / 2 - EARLY + 1e-11, 0, 0]]
    cycle = 0
    for k, threshold in enumerate(thresholds, start=1):
        low, high = threshold + 3 - 24, threshold + 3 + 24
        edges = (low, high)
        rows.append(_row(k, 0, cycle, 0.5 * (low + high), int(0.5 * (low + high) > threshold), *edges))
        cycle += 1
        decision = 0
        for step in range(1, steps + 1):
            middle = 0.5 * (low + high)
            decision = int(middle > threshold)
            rows.append(_row(k, step, cycle, middle, decision, *edges))
            cycle += 1
            low, high = (low, middle) if decision else (middle, high)
        if k in timed:
            estimate = 0.5 * (low + high)
            for step in (-1, -2):
                decision = 1 - decision
                rows.append(_row(k, step, cycle, estimate + (1.0 if decision else -1.0), decision, *edges))
                cycle += 1
    return np.array(rows)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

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


def test_record_gives_thresholds_within_resolution():
    found = from_record(_record(thresholds_mv() + 1.3))
    assert np.allclose(found, thresholds_mv() + 1.3, atol=48 / 2 ** 7)


def test_settling_and_overdrive_rows_are_no_trials():
    table = _record(thresholds_mv())
    # a settling read far from the threshold with the wrong decision
    settle = np.nonzero((table[:, 0] == 5) & (table[:, 1] == 0))[0][0]
    table[settle, 4], table[settle, 5] = table[settle, 9] - 1, 0
    assert np.allclose(from_record(table), thresholds_mv(), atol=0.2)


def test_record_missing_a_comparator_fails():
    table = _record(thresholds_mv())
    with pytest.raises(ValueError):
        from_record(table[table[:, 0] != 9])
    table[3, 0] = 16
    with pytest.raises(ValueError):
        from_record(table)


def test_read_outside_the_searched_range_fails():
    table = _record(thresholds_mv())
    first = np.nonzero((table[:, 0] == 4) & (table[:, 1] == 1))[0][0]
    table[first, 4] = table[first, 9] + 0.5
    with pytest.raises(ValueError):
        from_record(table)


def test_threshold_beyond_the_searched_range_fails():
    table = _record(thresholds_mv())
    table[table[:, 0] == 12, 8:10] += 30.0
    table[table[:, 0] == 12, 4] += 30.0
    table[(table[:, 0] == 12) & (table[:, 1] >= 1), 5] = 1
    with pytest.raises(ValueError):
        from_record(table)


def test_garbled_record_fails(tmp_path):
    table = _record(thresholds_mv())
    table[7, 5] = 0.5
    with pytest.raises(ValueError):
        from_record(table)
    with pytest.raises(ValueError):
        from_record(table[:, :9])
    path = tmp_path / "bisect.txt"
    path.write_text("1 1 6e-07 6e-07 -350.1 1 6.08e-07 6.081e-07 -390 -310\n"
                    "the transient stopped early\n")
    with pytest.raises(ValueError):
        read_record(path)
    with pytest.raises(ValueError):
        read_record(tmp_path / "missing.txt")


# ----------------------------------------------------------------------------
# Stops and reads
# ----------------------------------------------------------------------------

def test_stops_in_time_pass():
    check_stops(_record(thresholds_mv()), EARLY)


def test_stop_on_its_aim_within_rounding_passes():
    table = _record(thresholds_mv())
    table[40, 7] = table[40, 6]
    check_stops(table, EARLY)
    table[40, 7] = table[40, 6] - 10e-12
    check_stops(table, EARLY)


@pytest.mark.parametrize("shift", [EARLY + 30e-12, -30e-12, 1e-9])
def test_stop_late_or_early_fails(shift):
    table = _record(thresholds_mv())
    table[40, 7] = table[40, 6] + shift
    with pytest.raises(ValueError):
        check_stops(table, EARLY)


def test_read_away_from_the_edge_fails():
    table = _record(thresholds_mv())
    check_reads(table, 50e-12)
    table[12, 3] = table[12, 2] - 1e-9
    with pytest.raises(ValueError):
        check_reads(table, 50e-12)
    table[12, 3] = table[12, 2] + 30e-12
    with pytest.raises(ValueError):
        check_reads(table, 50e-12)


# ----------------------------------------------------------------------------
# Threshold figures
# ----------------------------------------------------------------------------

def test_exact_thresholds_have_no_error():
    found = figures(thresholds_mv())
    assert found["error_mv"] == pytest.approx(0, abs=1e-9)
    assert found["span_error_db"] == pytest.approx(0, abs=1e-9)
    assert found["span_mv"] == pytest.approx(720.24)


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


def test_offset_sigma_of_alternating_offsets():
    offsets = np.where(np.arange(15) % 2, 2.0, -2.0)
    found = figures(thresholds_mv() + offsets)["offset_sigma_mv"]
    assert 1.8 < found < 2.3
    assert figures(1.05 * thresholds_mv() + 4.0)["offset_sigma_mv"] == pytest.approx(0, abs=1e-9)


def test_garbled_thresholds_fail():
    with pytest.raises(ValueError):
        figures(thresholds_mv()[:14])
    with pytest.raises(ValueError):
        figures(thresholds_mv()[::-1])
    levels = thresholds_mv()
    levels[3] = np.nan
    with pytest.raises(ValueError):
        figures(levels)


# ----------------------------------------------------------------------------
# Overdrive probes
# ----------------------------------------------------------------------------

def test_overdrive_probes_of_both_signs():
    table = _record(thresholds_mv())
    found = overdrive_probes(table, thresholds_mv())
    assert sorted((k, d) for k, _, d in found) == [(1, 0), (1, 1), (8, 0), (8, 1), (15, 0), (15, 1)]


def test_overdrive_far_from_1_mv_fails():
    table = _record(thresholds_mv())
    timed = np.nonzero((table[:, 0] == 8) & (table[:, 1] == -2))[0][0]
    table[timed, 4] += 3.0 if table[timed, 5] else -3.0
    with pytest.raises(OverdriveError, match="comparator 8"):
        overdrive_probes(table, thresholds_mv())
    table[timed, 4] -= 3.7 if table[timed, 5] else -3.7
    with pytest.raises(OverdriveError, match="0.49 mV"):
        overdrive_probes(table, thresholds_mv())


def test_overdrive_on_the_wrong_side_fails():
    table = _record(thresholds_mv())
    timed = np.nonzero((table[:, 0] == 15) & (table[:, 1] == -1))[0][0]
    table[timed, 5] = 1 - table[timed, 5]
    with pytest.raises(ValueError):
        overdrive_probes(table, thresholds_mv())


def test_missing_overdrive_probe_fails():
    table = _record(thresholds_mv(), timed=(1, 15))
    with pytest.raises(ValueError) as caught:
        overdrive_probes(table, thresholds_mv())
    assert not isinstance(caught.value, OverdriveError)


# ----------------------------------------------------------------------------
# Kick
# ----------------------------------------------------------------------------

def _kicked(dips):
    """A 300 mV level with a triangular dip of the given depth (mV) 1 ns
    after each of a few edges."""
    time = np.arange(0, 6 * PERIOD, 10e-12)
    diff = np.full_like(time, 0.3)
    for n, depth in enumerate(dips):
        centre = (n + 1) * PERIOD + 1e-9
        diff -= 1e-3 * depth * np.clip(1 - np.abs(time - centre) / 0.5e-9, 0, None)
    windows = [((n + 1) * PERIOD, (n + 1.5) * PERIOD, 300.0) for n in range(len(dips))]
    return time, diff, windows


@pytest.mark.parametrize("dips", [(4.0, 7.0), (7.0, 4.0)])
def test_kick_is_the_largest_dip_in_either_order(dips):
    time, diff, windows = _kicked(dips)
    assert kick_mv(time, diff, windows) == pytest.approx(7.0, abs=0.05)


def test_kick_outside_its_window_is_not_counted():
    time, diff, windows = _kicked((4.0, 7.0))
    assert kick_mv(time, diff, windows[:1]) == pytest.approx(4.0, abs=0.05)


def test_kick_of_a_rise_counts_as_much_as_a_dip():
    time, diff, windows = _kicked((-9.0, 4.0))
    assert kick_mv(time, diff, windows) == pytest.approx(9.0, abs=0.05)


def test_kick_windows_leave_out_moves_and_settling():
    table = _record(thresholds_mv())
    windows = kick_windows(table, (1, 15), 5.0)
    rows = table[np.isin(table[:, 0], (1, 15)) & (table[:, 1] != 0)]
    moves = {round(row[2] * 1e15): row for row in rows}
    assert windows and all(round(edge * 1e15) in moves for edge, _, _ in windows)
    # the probes 12 and 6 mV from the one before are left out, the later ones kept
    assert len(windows) == 2 * (7 - 3 + 2) + 2
    for edge, stop, base in windows:
        assert stop - edge == pytest.approx(PERIOD / 2 - EARLY + 20e-12)
    assert kick_windows(table, (1, 15), 1000.0) != windows
    with pytest.raises(ValueError):
        kick_windows(table[:, :9], (1, 15), 5.0)


def test_kick_without_windows_or_outside_the_record_fails():
    time, diff, windows = _kicked((4.0,))
    with pytest.raises(ValueError):
        kick_mv(time, diff, [])
    with pytest.raises(ValueError):
        kick_mv(time, diff, [(10 * PERIOD, 10.5 * PERIOD, 300.0)])


# ----------------------------------------------------------------------------
# Decision times
# ----------------------------------------------------------------------------

def _clocked(delays, decisions, vdd=1.8, vddd=1.8, edge=150e-12):
    """A clock at the pin and an output that reaches each decision `delay`
    after the 50% point of each rising edge (linear 100 ps ramps)."""
    time = np.arange(0, (len(delays) + 2) * PERIOD, 5e-12)
    phase = time % PERIOD
    clock = vddd * np.clip(np.minimum(phase / edge, (PERIOD / 2 + edge - phase) / edge), 0, 1)
    output = np.full_like(time, 0.0 if decisions[0] else vdd)
    for n, (delay, decision) in enumerate(zip(delays, decisions)):
        at = (n + 1) * PERIOD + edge / 2 + delay
        ramp = np.clip((time - at) / 100e-12 + 0.5, 0, 1)
        before = output.copy()
        target = vdd if decision else 0.0
        output = np.where(time >= at - 50e-12, before + (target - before) * ramp, before)
    probes = [(1, (n + 1) * PERIOD, d) for n, d in enumerate(decisions)]
    return time, clock, output, probes


def test_decision_time_known_answer():
    time, clock, output, probes = _clocked([2.5e-9, 3.0e-9], [1, 0])
    delay, capture = decision_time(time, clock, output, probes[0][1], PERIOD, 0.9, 0.9, 1)
    assert delay == pytest.approx(2.5e-9, abs=10e-12)
    assert capture == pytest.approx(PERIOD / 2, abs=10e-12)
    delay, _ = decision_time(time, clock, output, probes[1][1], PERIOD, 0.9, 0.9, 0)
    assert delay == pytest.approx(3.0e-9, abs=10e-12)


def test_decision_of_the_wrong_sign_fails():
    time, clock, output, probes = _clocked([2.5e-9, 3.0e-9], [1, 0])
    with pytest.raises(ValueError):
        decision_time(time, clock, output, probes[0][1], PERIOD, 0.9, 0.9, 0)


def test_decision_counts_from_its_last_return():
    time, clock, output, probes = _clocked([2.5e-9, 3.0e-9], [1, 0])
    glitch = (time > probes[0][1] + 5e-9) & (time < probes[0][1] + 5.2e-9)
    output = np.where(glitch, 0.0, output)
    delay, _ = decision_time(time, clock, output, probes[0][1], PERIOD, 0.9, 0.9, 1)
    assert delay == pytest.approx(5.2e-9 - 75e-12, abs=10e-12)


def test_decision_that_leaves_again_fails():
    time, clock, output, probes = _clocked([2.5e-9], [1])
    output = np.where(time > probes[0][1] + 5e-9, 0.0, output)
    with pytest.raises(ValueError):
        decision_time(time, clock, output, probes[0][1], PERIOD, 0.9, 0.9, 1)


def test_no_decision_fails():
    time, clock, output, probes = _clocked([2.5e-9, 3.0e-9], [1, 0])
    with pytest.raises(ValueError):
        decision_time(time, clock, np.zeros_like(time), probes[0][1], PERIOD, 0.9, 0.9, 1)


@pytest.mark.parametrize("delays", [(2.0e-9, 6.9e-9), (6.9e-9, 2.0e-9)])
def test_worst_decision_and_least_margin_in_either_order(delays):
    time, clock, output, probes = _clocked(list(delays), [1, 0])
    found = decision_figures(time, clock, {1: output}, probes, PERIOD, 0.9, 0.9)
    assert found["decision_ns"] == pytest.approx(6.9, abs=0.01)
    assert found["decision_margin_ns"] == pytest.approx(1e9 * PERIOD / 2 - 6.9, abs=0.01)


def test_late_decision_gives_a_negative_margin():
    time, clock, output, probes = _clocked([9.0e-9, 2.0e-9], [1, 0])
    found = decision_figures(time, clock, {1: output}, probes, PERIOD, 0.9, 0.9)
    assert found["decision_margin_ns"] == pytest.approx(1e9 * PERIOD / 2 - 9.0, abs=0.01)


def test_decision_without_probes_or_clock_fails():
    time, clock, output, probes = _clocked([2.5e-9, 3.0e-9], [1, 0])
    with pytest.raises(ValueError):
        decision_figures(time, clock, {1: output}, [], PERIOD, 0.9, 0.9)
    with pytest.raises(ValueError):
        decision_time(time, np.zeros_like(time), output, probes[0][1], PERIOD, 0.9, 0.9, 1)

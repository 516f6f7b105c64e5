import importlib.util
from pathlib import Path

import numpy as np
import pytest

from arcif.channel import compare
from arcif.quantizer import quantize
from arcif.wakeup import wake_figures, wakes

PERIOD = 1 / 62e6
STEP = 0.05e-9
VDDD = 1.8


def _write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in row) for row in rows) + "\n")


def _held(time, changes, values, start=0):
    """A logic level that takes values[n] at changes[n]."""
    at = np.searchsorted(changes, time, side="right") - 1
    return np.where(at >= 0, np.asarray(values)[np.clip(at, 0, None)], start)


def _tone(path, cycles, delay, amplitude, gain, wave=None, dead_ends=False):
    """A 6.098 MHz tone (or another wave) whose amplitude (V) and quantizer
    gain are functions of time, and the codes of an ideal channel that
    decides `delay` late, with or without its outer comparators."""
    time = np.arange(0, (cycles + 2) * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    clk = np.where(phase < 0.5, VDDD, 0.0)
    rising = np.arange(cycles + 1) * PERIOD
    shape = np.sin(2 * np.pi * 6.098e6 * time + 0.7) if wave is None else wave(time)
    vsrc = amplitude(time) * shape
    codes = quantize(gain(rising) * 1e3 * np.interp(rising - delay, time, vsrc, left=0.0))
    if dead_ends:
        codes = np.clip(codes, 1, 14)
    changes = rising + PERIOD / 2 + 0.45e-9
    columns = {"time": time, "clk": clk, "vsrc": vsrc}
    for bit in range(4):
        columns[f"code{bit}"] = VDDD * _held(time, changes, (codes >> bit) & 1)
    _write(path, columns)


def _channel(path, delay, gain, cycles=150):
    _tone(path, cycles, delay, lambda t: 0.1 + 0 * t, lambda t: gain + 0 * t)


def test_channel_matches_its_own_quantizer(tmp_path):
    _channel(tmp_path / "c.dat", 4.0e-9, 10 ** 0.6)
    found = compare(tmp_path / "c.dat", 6, 128, VDDD / 2)
    assert found["exact_pct"] == 100 and found["max_code_error"] == 0
    assert found["delay_ns"] == pytest.approx(4.0, abs=0.15)


@pytest.mark.parametrize("offset_db", [-0.6, 0.4])
def test_channel_fitted_gain_beside_nominal(tmp_path, offset_db):
    _channel(tmp_path / "c.dat", 3.0e-9, 10 ** ((12 + offset_db) / 20))
    found = compare(tmp_path / "c.dat", 6, 128, VDDD / 2)
    assert found["exact_pct"] < 95
    assert found["exact_fitted_pct"] == 100
    assert found["gain_fitted_db"] == pytest.approx(12 + offset_db, abs=0.1)


def test_channel_one_cycle_late_is_not_fitted_away(tmp_path):
    _channel(tmp_path / "c.dat", PERIOD + 3.0e-9, 10 ** 0.6)
    found = compare(tmp_path / "c.dat", 6, 128, VDDD / 2)
    assert found["exact_pct"] < 60 and found["exact_fitted_pct"] < 60


def _sweep(path, dead_ends=False):
    """44 samples of a 0.3 MHz, 60 mV tone at code 12, centred on its zero
    crossing, as channel_ends.sp drives its last window."""
    _tone(path, 50, 3.0e-9, lambda t: 0.06 + 0 * t, lambda t: 10 ** 1.2 + 0 * t,
          wave=lambda t: np.sin(2 * np.pi * 0.3e6 * (t - 27.5 * PERIOD)), dead_ends=dead_ends)


def test_sweep_shows_every_code(tmp_path):
    _sweep(tmp_path / "s.dat")
    found = compare(tmp_path / "s.dat", 12, 44, VDDD / 2)
    assert found["codes_seen"] == 16 and found["max_code_error"] == 0


def test_sweep_with_dead_outer_comparators(tmp_path):
    _sweep(tmp_path / "s.dat", dead_ends=True)
    found = compare(tmp_path / "s.dat", 12, 44, VDDD / 2)
    assert found["codes_seen"] == 14 and found["max_code_error"] == 1


def test_channel_at_the_wrong_gain_code_misses(tmp_path):
    _channel(tmp_path / "c.dat", 4.0e-9, 10 ** 0.6)
    found = compare(tmp_path / "c.dat", 9, 128, VDDD / 2)
    assert found["exact_pct"] < 50


def test_channel_too_short_fails(tmp_path):
    _channel(tmp_path / "c.dat", 4.0e-9, 10 ** 0.6, cycles=60)
    with pytest.raises(ValueError):
        compare(tmp_path / "c.dat", 6, 128, VDDD / 2)


def _wake_record(path, intervals, cycles=260, gain_after=6, pd=True):
    """Two or more power-down intervals (from, to, settled, stopped) in
    periods; the codes repeat every 61 samples and are wrong from each
    power-down until its settled sample."""
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    grid = np.arange(cycles)
    codes = (grid % 61) * 7 % 16
    down = np.zeros_like(time, bool)
    running = np.ones_like(time, bool)
    valid = np.ones_like(time, bool)
    for start, end, settled, stopped in intervals:
        inside = (time > start * PERIOD) & (time < end * PERIOD)
        down |= inside
        if stopped:
            running &= ~inside
        valid &= ~((time > start * PERIOD) & (time < (end + 33) * PERIOD))
        codes = np.where((grid > start) & (grid < settled), (codes + 8) % 16, codes)
    clk = np.where((phase < 0.5) & running, VDDD, 0.0)
    changes = grid * PERIOD + PERIOD / 2 + 0.45e-9
    last_to = intervals[-1][1] * PERIOD
    columns = {"time": time, "clk": clk, "pd": VDDD * (down & pd), "valid": VDDD * valid}
    for bit in range(4):
        columns[f"code{bit}"] = VDDD * _held(time, changes, (codes >> bit) & 1)
        columns[f"gain{bit}"] = VDDD * ((np.where(time < last_to, 6, gain_after) >> bit) & 1)
    _write(path, columns)


@pytest.mark.parametrize("first, second", [(20, 35), (35, 20)])
def test_wake_times_of_both_intervals_and_the_worst(tmp_path, first, second):
    # the clock stops and starts while it is low, as the bench gates it
    _wake_record(tmp_path / "w.dat", [(80.7, 95.7, 95 + first, False), (160.7, 175.7, 175 + second, True)])
    found = wakes(tmp_path / "w.dat", VDDD / 2, PERIOD)
    assert [f["wake_ns"] for f in found] == pytest.approx(
        [(first - 0.7) * PERIOD * 1e9, (second - 0.7) * PERIOD * 1e9], abs=0.1)
    assert [f["valid_ns"] for f in found] == pytest.approx([33 * PERIOD * 1e9] * 2, abs=0.1)
    figures = wake_figures(found)
    assert figures["wake_ns"] == pytest.approx((max(first, second) - 0.7) * PERIOD * 1e9, abs=0.1)
    assert figures["gain_change"] == 0


def test_wake_reports_a_changed_gain(tmp_path):
    _wake_record(tmp_path / "w.dat", [(80.7, 95.7, 100, False), (160.7, 175.7, 180, True)], gain_after=12)
    found = wakes(tmp_path / "w.dat", VDDD / 2, PERIOD)
    assert found[0]["gain_after"] == 6 and found[1]["gain_after"] == 12
    assert wake_figures(found)["gain_change"] == 6


def test_wake_that_never_settles_fails(tmp_path):
    _wake_record(tmp_path / "w.dat", [(80.7, 95.7, 100, False), (160.7, 175.7, 250, True)])
    with pytest.raises(ValueError):
        wakes(tmp_path / "w.dat", VDDD / 2, PERIOD)


def test_wake_without_power_down_fails(tmp_path):
    _wake_record(tmp_path / "w.dat", [(80.7, 95.7, 100, False)], pd=False)
    with pytest.raises(ValueError):
        wakes(tmp_path / "w.dat", VDDD / 2, PERIOD)


def test_wake_with_a_short_steady_stretch_fails(tmp_path):
    _wake_record(tmp_path / "w.dat", [(40.7, 55.7, 60, False), (160.7, 175.7, 180, True)])
    with pytest.raises(ValueError):
        wakes(tmp_path / "w.dat", VDDD / 2, PERIOD)


def test_wake_on_a_garbled_record_fails(tmp_path):
    (tmp_path / "w.dat").write_text("time clk pd\n0 0 0\n1e-9 x 0\n")
    with pytest.raises(ValueError):
        wakes(tmp_path / "w.dat", VDDD / 2, PERIOD)


def _two_windows(path, switch_cycle=80, cycles=170, delay=3.0e-9):
    """Code 0 with a 400 mV tone, then code 12 with a 25.2 mV tone."""
    switch = switch_cycle * PERIOD + PERIOD / 4
    _tone(path, cycles, delay, lambda t: np.where(t < switch, 0.4, 0.4 / 10 ** 1.2),
          lambda t: np.where(t < switch, 1.0, 10 ** 1.2))
    return switch


def test_channel_windows_before_and_after_a_gain_change(tmp_path):
    switch = _two_windows(tmp_path / "e.dat")
    first = compare(tmp_path / "e.dat", 0, 64, VDDD / 2, until=switch)
    last = compare(tmp_path / "e.dat", 12, 64, VDDD / 2)
    assert first["exact_pct"] == 100 and last["exact_pct"] == 100
    assert first["delay_ns"] == pytest.approx(3.0, abs=0.5)
    # each window at the other's gain code misses
    assert compare(tmp_path / "e.dat", 12, 64, VDDD / 2, until=switch)["exact_pct"] < 50
    assert compare(tmp_path / "e.dat", 0, 64, VDDD / 2)["exact_pct"] < 50


def test_channel_window_too_short_before_until_fails(tmp_path):
    switch = _two_windows(tmp_path / "e.dat", switch_cycle=40)
    with pytest.raises(ValueError):
        compare(tmp_path / "e.dat", 0, 64, VDDD / 2, until=switch)


def _post():
    path = Path(__file__).resolve().parents[1] / "benches" / "channel_post.py"
    spec = importlib.util.spec_from_file_location("channel_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_post_prints_each_window_with_its_suffix(tmp_path, monkeypatch, capsys):
    switch = _two_windows(tmp_path / "e.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    _post().main(["64", f"e.dat:0:_c0:{switch * 1e9:.3f}", "e.dat:12:_c12::40"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["exact_pct_c0"]) == 100 and float(printed["exact_pct_c12"]) == 100
    assert float(printed["gain_fitted_db_c0"]) == pytest.approx(0, abs=0.1)
    assert float(printed["gain_fitted_db_c12"]) == pytest.approx(24, abs=0.1)
    assert {"codes_seen_c0", "exact_fitted_pct_c12", "delay_ns_c12"} <= set(printed)


@pytest.mark.parametrize("argument", ["e.dat:12:_c12:1000:40:9", "missing.dat:12:_c12", "e.dat:x:_c12"])
def test_post_fails_on_a_bad_window(tmp_path, monkeypatch, argument):
    _two_windows(tmp_path / "e.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    with pytest.raises((SystemExit, ValueError)):
        _post().main(["64", argument])

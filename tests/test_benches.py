import numpy as np
import pytest

from arcif.channel import compare
from arcif.quantizer import quantize
from arcif.wakeup import wake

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


def _channel(path, delay, gain, cycles=150, stop=None):
    time = np.arange(0, (cycles + 2) * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    clk = np.where(phase < 0.5, VDDD, 0.0)
    rising = np.arange(cycles + 1) * PERIOD
    vsrc = 0.1 * np.sin(2 * np.pi * 6.098e6 * time + 0.7)
    codes = quantize(gain * 1e3 * np.interp(rising - delay, time, vsrc, left=0.0))
    changes = rising + PERIOD / 2 + 0.45e-9
    columns = {"time": time, "clk": clk, "vsrc": vsrc}
    for bit in range(4):
        columns[f"code{bit}"] = VDDD * _held(time, changes, (codes >> bit) & 1)
    _write(path, columns)


def test_channel_matches_its_own_quantizer(tmp_path):
    _channel(tmp_path / "c.dat", 4.0e-9, 10 ** 0.6)
    found = compare(tmp_path / "c.dat", 6, 128, VDDD / 2)
    assert found["exact_pct"] == 100 and found["max_code_error"] == 0
    assert found["delay_ns"] == pytest.approx(4.0, abs=0.15)


def test_channel_at_the_wrong_gain_code_misses(tmp_path):
    _channel(tmp_path / "c.dat", 4.0e-9, 10 ** 0.6)
    found = compare(tmp_path / "c.dat", 9, 128, VDDD / 2)
    assert found["exact_pct"] < 50


def test_channel_too_short_fails(tmp_path):
    _channel(tmp_path / "c.dat", 4.0e-9, 10 ** 0.6, cycles=60)
    with pytest.raises(ValueError):
        compare(tmp_path / "c.dat", 6, 128, VDDD / 2)


def _wake_record(path, pd_from, pd_to, settle, stopped, gain_after=6):
    cycles = 140
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    pd = np.where((time > pd_from) & (time < pd_to), VDDD, 0.0)
    running = ~((time > pd_from) & (time < pd_to)) if stopped else np.ones_like(time, bool)
    clk = np.where((phase < 0.5) & running, VDDD, 0.0)
    rising = np.arange(cycles) * PERIOD
    codes = (np.arange(cycles) * 3) % 16
    codes = np.where((rising > pd_from) & (rising < settle), 0, codes)
    changes = rising + PERIOD / 2 + 0.45e-9
    columns = {"time": time, "clk": clk, "pd": pd,
               "valid": VDDD * ((time < pd_from) | (time > pd_to + 33 * PERIOD))}
    for bit in range(4):
        columns[f"code{bit}"] = VDDD * _held(time, changes, (codes >> bit) & 1)
        columns[f"gain{bit}"] = VDDD * ((np.where(time < pd_to, 6, gain_after) >> bit) & 1)
    _write(path, columns)


@pytest.mark.parametrize("stopped", [False, True])
def test_wake_time_at_the_first_sample_of_the_run(tmp_path, stopped):
    _wake_record(tmp_path / "ref.dat", 1.0, 2.0, 0.0, False)
    # the clock stops and starts while it is low, as the bench gates it
    pd_to = 20.7 * PERIOD
    _wake_record(tmp_path / "pd.dat", 10.7 * PERIOD, pd_to, 40.5 * PERIOD, stopped)
    found = wake(tmp_path / "ref.dat", tmp_path / "pd.dat", VDDD / 2)
    assert found["wake_ns"] == pytest.approx((41 * PERIOD - pd_to) * 1e9, abs=0.1)
    assert found["gain_before"] == 6 and found["gain_after"] == 6


def test_wake_reports_a_changed_gain(tmp_path):
    _wake_record(tmp_path / "ref.dat", 1.0, 2.0, 0.0, False)
    _wake_record(tmp_path / "pd.dat", 10.2 * PERIOD, 20.2 * PERIOD, 30.5 * PERIOD, False, gain_after=12)
    assert wake(tmp_path / "ref.dat", tmp_path / "pd.dat", VDDD / 2)["gain_after"] == 12


def test_wake_without_power_down_fails(tmp_path):
    _wake_record(tmp_path / "ref.dat", 1.0, 2.0, 0.0, False)
    with pytest.raises(ValueError):
        wake(tmp_path / "ref.dat", tmp_path / "ref.dat", VDDD / 2)

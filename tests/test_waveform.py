import math

import pytest

from kalora.settle import figures
from kalora.waveform import WaveformError, read_columns, settling_time, slew_rate


def exponential(start, initial, final, tau, t_end, step=1e-9):
    times = [i * step for i in range(int(t_end / step) + 1)]
    values = [initial if t < start else final + (initial - final) * math.exp(-(t - start) / tau) for t in times]
    return times, values


@pytest.mark.parametrize("initial, final", [(0.25, 1.273), (1.273, 0.25)])
def test_exponential_settling_matches_its_formula(initial, final):
    tau = 100e-9
    times, values = exponential(0.5e-6, initial, final, tau, 3e-6)
    expected = tau * math.log(abs(final - initial) / 0.5e-3)
    seconds, settled = settling_time(times, values, 0.5e-6, 3e-6, 0.5e-3)
    assert seconds == pytest.approx(expected, rel=0.01)
    assert settled == pytest.approx(final, abs=1e-6)


def test_slower_step_takes_longer():
    fast = settling_time(*exponential(0, 0.25, 1.0, 50e-9, 3e-6), 0, 3e-6, 0.5e-3)[0]
    slow = settling_time(*exponential(0, 0.25, 1.0, 100e-9, 3e-6), 0, 3e-6, 0.5e-3)[0]
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_ramp_slew_rate():
    times = [i * 1e-9 for i in range(2001)]
    values = [min(0.25 + 2.5e6 * t, 1.273) for t in times]
    assert slew_rate(times, values, 0, 2e-6, 0.25, 1.273) == pytest.approx(2.5e6, rel=0.01)
    falling = [1.523 - v for v in values]
    assert slew_rate(times, falling, 0, 2e-6, 1.273, 0.25) == pytest.approx(-2.5e6, rel=0.01)


def test_unsettled_window_fails():
    times, values = exponential(0, 0.25, 1.273, 1e-6, 1e-6)
    with pytest.raises(WaveformError, match="still moves"):
        settling_time(times, values, 0, 1e-6, 0.5e-3)


def test_short_waveform_fails():
    times, values = exponential(0, 0.25, 1.273, 50e-9, 1e-6)
    with pytest.raises(WaveformError, match="does not cover"):
        settling_time(times, values, 0, 3e-6, 0.5e-3)


def test_worst_rise_and_fall_are_picked_in_either_order():
    # rise from 0 is slow, rise from 512 fast; falls the other way round
    segments = [(0, 0.25, 0.25, 10e-9), (1, 0.25, 0.762, 150e-9), (2, 0.762, 1.273, 50e-9),
                (3, 1.273, 0.762, 200e-9), (4, 0.762, 0.25, 60e-9)]
    period, times, values = 3e-6, [], []
    for index, initial, final, tau in segments:
        t, v = exponential(0, initial, final, tau, period - 1e-9)
        times += [index * period + x for x in t]
        values += v
    found = figures(times, values, [0, 512, 1023, 512, 0], 0.0, period)
    assert found["rise_us"] == pytest.approx(150e-9 * math.log(0.512 / 0.5e-3) * 1e6, rel=0.02)
    assert found["fall_us"] == pytest.approx(200e-9 * math.log(0.511 / 0.5e-3) * 1e6, rel=0.02)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "vout.txt"
    path.write_text("0 0.25\n1e-9 0.25\n2e-9 abc\n")
    with pytest.raises(WaveformError, match=":3: cannot read"):
        read_columns(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_columns(tmp_path / "none.txt")

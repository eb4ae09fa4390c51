import math

import numpy as np
import pytest

from kalora.model_fit import tap_response
from kalora.settle import tap_figures
from kalora.waveform import WaveformError, read_columns


def tap_step(initial=0.25, final=0.762, tau=190e-9, fast=60e-9, push=60e-3, start=0.5e-6, end=2.5e-6, dt=2e-9):
    """A node charged with the fast time constant and pushed past its final level by a
    term that decays with tau, as the tap is while the buffer slews."""
    times = np.arange(0, end + dt / 2, dt)
    after = np.clip(times - start, 0, None)
    direction = math.copysign(1, final - initial)
    error = direction * (push * np.exp(-after / tau) - (push + abs(final - initial)) * np.exp(-after / fast))
    return times, final + error


def known_overshoot(tau, fast, push, step):
    peak = math.log((push + step) * tau / (push * fast)) / (1 / fast - 1 / tau)
    return peak, push * math.exp(-peak / tau) - (push + step) * math.exp(-peak / fast)


@pytest.mark.parametrize("initial, final", [(0.25, 0.762), (0.762, 0.25), (0.25, 0.506)])
def test_overshoot_and_time_constant_of_a_synthetic_tap(initial, final):
    times, values = tap_step(initial, final)
    peak, overshoot = known_overshoot(190e-9, 60e-9, 60e-3, abs(final - initial))
    found = tap_response(times, values, 0.5e-6, 2.5e-6)

    assert overshoot > 5e-3
    assert found.overshoot_v == pytest.approx(overshoot, rel=0.01)
    assert found.peak_s == pytest.approx(peak, abs=4e-9)
    assert found.time_constant_s == pytest.approx(190e-9, rel=0.03)
    assert found.final_v == pytest.approx(final, abs=10e-6)


def test_tap_without_overshoot_gives_its_charging_time_constant():
    times, values = tap_step(push=0.0, fast=120e-9)
    found = tap_response(times, values, 0.5e-6, 2.5e-6)
    assert found.overshoot_v == 0.0
    assert found.time_constant_s == pytest.approx(120e-9, rel=0.03)


def test_tap_that_drops_below_its_final_level_has_no_overshoot():
    # an undershoot is not an overshoot
    times, values = tap_step(push=-10e-3, fast=100e-9, tau=60e-9)
    found = tap_response(times, values, 0.5e-6, 2.5e-6)
    assert found.overshoot_v == 0.0


def test_overshoot_inside_the_band_is_kept_and_the_approach_gives_the_time_constant():
    # 0.24 mV past the final level: too little to fit its decay, so the approach is fitted
    times, values = tap_step(push=5e-3)
    peak, overshoot = known_overshoot(190e-9, 60e-9, 5e-3, 0.512)
    found = tap_response(times, values, 0.5e-6, 2.5e-6)
    assert 0.1e-3 < overshoot < 0.5e-3
    assert found.overshoot_v == pytest.approx(overshoot, rel=0.02)
    assert found.peak_s == pytest.approx(peak, abs=4e-9)
    # the push, still in the node as it crosses, makes the approach look faster than its pole
    assert 0.6 * 60e-9 < found.time_constant_s < 60e-9


def test_unsettled_tap_fails():
    times, values = tap_step(tau=1e-6)
    with pytest.raises(WaveformError, match="still moves"):
        tap_response(times, values, 0.5e-6, 2.5e-6)


def test_tap_without_a_step_fails():
    times = np.arange(0, 2.5e-6, 2e-9)
    with pytest.raises(WaveformError, match="no step"):
        tap_response(times, np.full(times.size, 0.762), 0.5e-6, 2.5e-6)


def sequence(codes, taus, period=2e-6, dt=2e-9):
    """TAP_OUT over a code sequence, each step with its own decay and 50 mV of push."""
    levels = {0: 0.25, 256: 0.506, 512: 0.762, 1023: 1.273}
    times, values = [], []
    for index, code in enumerate(codes):
        initial = levels[codes[index - 1]] if index else levels[code]
        if initial == levels[code]:
            t = np.arange(0, period - dt / 2, dt)
            v = np.full(t.size, levels[code])
        else:
            t, v = tap_step(initial, levels[code], tau=taus[index], push=50e-3, start=0.0, end=period - dt, dt=dt)
        times.append(t + index * period)
        values.append(v)
    return np.concatenate(times), np.concatenate(values)


@pytest.mark.parametrize("codes, taus", [([0, 256, 0, 512], [0, 150e-9, 100e-9, 220e-9]),
                                         ([0, 512, 0, 256], [0, 220e-9, 100e-9, 150e-9])])
def test_each_step_gets_its_own_figures_in_either_order(codes, taus):
    times, values = sequence(codes, taus)
    found = tap_figures(times, values, codes, 0.0, 2e-6)
    assert found["tap_tau_0_to_256_ns"] == pytest.approx(150, rel=0.03)
    assert found["tap_tau_0_to_512_ns"] == pytest.approx(220, rel=0.03)
    for name in ("256", "512"):
        step = 0.256 if name == "256" else 0.512
        tau = 150e-9 if name == "256" else 220e-9
        _, overshoot = known_overshoot(tau, 60e-9, 50e-3, step)
        assert found[f"tap_overshoot_0_to_{name}_mv"] == pytest.approx(overshoot * 1e3, rel=0.01)


def test_missing_step_fails():
    codes = [0, 512, 1023, 0]
    times, values = sequence(codes, [0, 200e-9, 100e-9, 100e-9])
    with pytest.raises(WaveformError, match="no step from 0 to 256"):
        tap_figures(times, values, codes, 0.0, 2e-6)


def test_garbled_tap_file_fails(tmp_path):
    path = tmp_path / "settle_tap.txt"
    path.write_text("0 0.25\n1e-9 0.25\n2e-9 0.2.5\n")
    with pytest.raises(WaveformError, match=":3: cannot read"):
        read_columns(path)


def test_amplitude_gives_the_share_left_after_a_jump():
    # a node that jumps 80 % of the way and then charges the rest with 115 ns
    times = np.arange(0, 1.2e-6, 2e-9)
    after = np.clip(times - 20e-9, 0, None)
    values = np.where(times < 20e-9, 0.25, 0.762 - 0.512 * 0.2 * np.exp(-after / 115e-9))
    found = tap_response(times, values, 20e-9, 1.2e-6, upper_share=1 / 5)
    assert found.time_constant_s == pytest.approx(115e-9, rel=0.02)
    assert found.amplitude_v / 0.512 == pytest.approx(0.2, rel=0.02)

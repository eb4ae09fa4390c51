"""Fits of simulated steps: the buffer's slew rate and time constant, and the tap node's decay."""

from dataclasses import dataclass

import numpy as np

from .model import BAND
from .waveform import WaveformError, final_value, slew_rate

# fit window of the tail, as error left to settle
UPPER_SHARE = 1 / 20
LOWER_BANDS = 1 / 5
LOWER_NOISE = 20
TAIL = 0.05

MIN_FIT_POINTS = 10


@dataclass
class StepResponse:
    slew_v_per_s: float
    time_constant_s: float
    initial_v: float
    final_v: float
    fit_upper_v: float
    fit_lower_v: float
    fit_points: int

    @property
    def step_v(self):
        return self.final_v - self.initial_v


def checked_waveform(times_s, volts):
    """Times and values as arrays, once they are one finite, forward-running waveform."""
    times = np.asarray(times_s, dtype=float)
    values = np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise WaveformError("times and volts must be lists of the same length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise WaveformError("the waveform holds a value that is not finite")
    if times.size < MIN_FIT_POINTS:
        raise WaveformError(f"the waveform has {times.size} samples, fewer than {MIN_FIT_POINTS}")
    if np.any(np.diff(times) < 0):
        raise WaveformError("time runs backwards")
    return times, values


def step_levels(times, values, start_s, end_s, band_v, what):
    """Initial level, final level and step (V), once the step leaves the band."""
    final = final_value(times, values, start_s, end_s)
    initial = float(np.interp(start_s, times, values))
    step = final - initial
    if abs(step) <= band_v:
        raise WaveformError(f"no step: the {what} moves {step * 1e3:.3f} mV, within the {band_v * 1e3:g} mV band")
    return initial, final, step


def longest_stretch(error, lower, upper):
    """First and one past the last index of the longest unbroken run of error within the bounds."""
    window = (error <= upper) & (error >= lower)
    edges = np.flatnonzero(np.diff(np.concatenate(([0], window.astype(int), [0]))))
    if edges.size == 0:
        raise WaveformError(f"the error never lies between {lower * 1e3:.4f} and {upper * 1e3:.4f} mV")
    starts, stops = edges[0::2], edges[1::2]
    longest = int(np.argmax(stops - starts))
    return int(starts[longest]), int(stops[longest])


def step_response(times_s, volts, start_s, end_s, band_v=BAND):
    """Slew rate (V/s, positive either way) and time constant (s) of an output step.

    The slew rate is the 20 to 80 % slope of waveform.slew_rate. The time constant comes
    from a straight-line fit of ln|error| against time, over the longest unbroken stretch
    of the tail whose error lies between 1/20 of the step and the larger of band/5 and 20
    times the peak deviation of the settled tail (the last 5 % of the window) from its
    mean. Twenty times that deviation keeps the noise and the error of the final value
    under 5 % of the smallest error fitted.
    """
    times, values = checked_waveform(times_s, volts)
    if start_s < times[0]:
        raise WaveformError(f"the waveform starts at {times[0]:.4g} s, after the step at {start_s:.4g} s")

    initial, final, step = step_levels(times, values, start_s, end_s, band_v, "output")

    rate = abs(slew_rate(times, values, start_s, end_s, initial, final))

    # noise of the settled tail
    inside = (times >= start_s) & (times <= end_s)
    tail = inside & (times >= end_s - TAIL * (end_s - start_s))
    noise = float(np.max(np.abs(values[tail] - final)))

    # fit window
    upper = UPPER_SHARE * abs(step)
    lower = max(LOWER_BANDS * band_v, LOWER_NOISE * noise)
    if lower >= upper:
        raise WaveformError(f"a step of {step * 1e3:.3f} mV leaves no tail to fit between "
                            f"{upper * 1e3:.4f} and {lower * 1e3:.4f} mV")
    # The class-AB stage can carry the output past its final level as slewing ends and
    # back, so the fit takes the longest unbroken stretch of samples whose error lies
    # between the two bounds, which is the final decay.
    error = np.where(inside, (final - values) * np.sign(step), np.inf)
    first, last = longest_stretch(error, lower, upper)
    count = last - first
    if count < MIN_FIT_POINTS:
        raise WaveformError(f"only {count} samples lie in the fitted tail, fewer than {MIN_FIT_POINTS}")

    slope, _ = np.polyfit(times[first:last], np.log(error[first:last]), 1)
    if slope >= 0:
        raise WaveformError("the error in the tail does not decay")
    return StepResponse(float(rate), float(-1 / slope), initial, float(final),
                        float(upper), float(lower), int(count))


# fit window of the tap's final decay: below this share of its overshoot, or of the step
# where it has none
TAP_UPPER_SHARE = 1 / 2
# A tap overshoot of only a band or two leaves about one time constant between half
# the overshoot and the lower bound, which the 20 ns step of the settle bench samples
# four or five times.
MIN_DECAY_POINTS = 4


@dataclass
class TapResponse:
    initial_v: float
    final_v: float
    overshoot_v: float
    peak_s: float
    time_constant_s: float
    amplitude_v: float
    fit_points: int


def tap_response(times_s, volts, start_s, end_s, band_v=BAND, upper_share=UPPER_SHARE):
    """Overshoot (V, in the direction of the step) and final time constant (s) of a node's step.

    The overshoot is the largest excursion past the final level, zero where the node never
    passes it by more than the fit's lower bound, and peak_s its time after start_s. Where the
    overshoot exceeds the band, the time constant is fitted to ln|error| over the longest
    unbroken stretch after the peak whose error keeps one sign and lies between half the
    overshoot and the lower bound of step_response. Where it does not, the same fit runs on
    the approach, from upper_share of the step down to the lower bound. amplitude_v is that
    decay carried back to start_s.
    """
    times, values = checked_waveform(times_s, volts)

    initial, final, step = step_levels(times, values, start_s, end_s, band_v, "node")

    inside = (times >= start_s) & (times <= end_s)
    tail = inside & (times >= end_s - TAIL * (end_s - start_s))
    noise = float(np.max(np.abs(values[tail] - final)))
    lower = max(LOWER_BANDS * band_v, LOWER_NOISE * noise)

    # overshoot
    error = (values - final) * np.sign(step)
    candidates = np.flatnonzero(inside)
    peak = int(candidates[np.argmax(error[candidates])])
    overshoot = float(error[peak])
    if overshoot <= lower:
        overshoot, peak = 0.0, int(candidates[0])
    if overshoot > band_v:
        sign, upper, first_index = 1.0, TAP_UPPER_SHARE * overshoot, peak
    else:
        # an overshoot inside the band holds too few samples to fit, so the approach is fitted
        sign, upper, first_index = -1.0, upper_share * abs(step), int(candidates[0])
    if lower >= upper:
        raise WaveformError(f"the node leaves no decay to fit between {upper * 1e3:.4f} and {lower * 1e3:.4f} mV")

    # final decay
    signed = np.where(inside & (np.arange(times.size) >= first_index), sign * error, -np.inf)
    first, last = longest_stretch(signed, lower, upper)
    if last - first < MIN_DECAY_POINTS:
        raise WaveformError(f"only {last - first} samples lie in the node's decay, fewer than {MIN_DECAY_POINTS}")
    slope, intercept = np.polyfit(times[first:last], np.log(signed[first:last]), 1)
    if slope >= 0:
        raise WaveformError("the node's error does not decay")
    amplitude = float(np.exp(intercept + slope * start_s))
    return TapResponse(initial, float(final), overshoot, float(times[peak] - start_s), float(-1 / slope),
                       amplitude, last - first)

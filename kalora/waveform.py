"""Settling and slew figures from a sampled output waveform."""

import math
from pathlib import Path


class WaveformError(Exception):
    """A waveform file that can't give the figure asked of it."""


def read_columns(path):
    """Read time and value columns written by ngspice's wrdata (one scale)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read: {error}") from None
    times, values = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            time, value = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise WaveformError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise WaveformError(f"{path}:{number}: value is not finite")
        if times and time < times[-1]:
            raise WaveformError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 3:
        raise WaveformError(f"{path}: fewer than three samples")
    return times, values


def _window(times, values, start, end):
    points = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    if len(points) < 3 or points[0][0] - start > 0.05 * (end - start) or end - points[-1][0] > 0.05 * (end - start):
        raise WaveformError(f"the waveform does not cover {start:.4g} s to {end:.4g} s")
    return points


def final_value(times, values, start, end, tail=0.05, drift=0.1e-3):
    """Mean of the last share of the window, after checking that it has stopped moving."""
    points = _window(times, values, start, end)
    cut = end - tail * (end - start)
    last = [v for t, v in points if t >= cut]
    if len(last) < 2:
        last = [points[-2][1], points[-1][1]]
    if max(last) - min(last) > drift:
        raise WaveformError(f"the output still moves by {(max(last) - min(last)) * 1e3:.3f} mV at {end:.4g} s")
    return sum(last) / len(last)


def settling_time(times, values, start, end, band):
    """Time from start until the output last leaves final +- band within the window."""
    final = final_value(times, values, start, end)
    points = _window(times, values, start, end)
    last_outside = None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if abs(v0 - final) > band:
            last_outside = (t0, v0, t1, v1)
    if last_outside is None:
        return 0.0, final
    t0, v0, t1, v1 = last_outside
    if abs(v1 - final) > band:
        return t1 - start, final
    # interpolate the crossing into the band
    edge = final + math.copysign(band, v0 - final)
    crossing = t0 + (t1 - t0) * (edge - v0) / (v1 - v0)
    return crossing - start, final


def slew_rate(times, values, start, end, initial, final):
    """Slope between 20 % and 80 % of a step from initial to final, in V/s."""
    points = _window(times, values, start, end)
    low = initial + 0.2 * (final - initial)
    high = initial + 0.8 * (final - initial)

    def first_crossing(level):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if (v0 - level) * (v1 - level) <= 0 and v1 != v0:
                return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
        raise WaveformError(f"the output never crosses {level:.4f} V")

    return (high - low) / (first_crossing(high) - first_crossing(low))

"""Post-processing of the settle bench: settling time and slew rate of each step, and the tap's decay."""

import os
import sys
from pathlib import Path

from .model_fit import tap_response
from .waveform import WaveformError, read_columns, settling_time, slew_rate

BAND = 0.5e-3
TAP_STEPS = ((0, 256), (0, 512))


def figures(times, values, codes, first_edge, period):
    """Settling time of each step, with the worst rise and fall, and the full-scale slew."""
    found = {}
    rise, fall = [], []
    previous = None
    for index, code in enumerate(codes):
        start = first_edge + index * period
        end = start + period - 2e-9
        seconds, final = settling_time(times, values, start, end, BAND)
        if previous is not None and code != previous[0]:
            name = f"{previous[0]}_to_{code}"
            found[f"settle_{name}_us"] = seconds * 1e6
            (rise if code > previous[0] else fall).append(seconds * 1e6)
            if {previous[0], code} == {0, 1023}:
                rate = slew_rate(times, values, start, end, previous[1], final)
                found[f"slew_{name}_v_per_us"] = abs(rate) * 1e-6
        previous = (code, final)
    if not rise or not fall:
        raise WaveformError("the sequence needs at least one rising and one falling step")
    found["rise_us"] = max(rise)
    found["fall_us"] = max(fall)
    return found


def tap_figures(times, values, codes, first_edge, period, steps=TAP_STEPS):
    """Overshoot and time constant of TAP_OUT after each of the given steps."""
    found = {}
    for low, high in steps:
        index = next((index for index in range(1, len(codes))
                      if (codes[index - 1], codes[index]) == (low, high)), None)
        if index is None:
            raise WaveformError(f"the sequence has no step from {low} to {high}")
        start = first_edge + index * period
        tap = tap_response(times, values, start, start + period - 2e-9, BAND)
        found[f"tap_tau_{low}_to_{high}_ns"] = tap.time_constant_s * 1e9
        found[f"tap_overshoot_{low}_to_{high}_mv"] = tap.overshoot_v * 1e3
        found[f"tap_peak_{low}_to_{high}_ns"] = tap.peak_s * 1e9
    return found


def main():
    from .stimulus import FIRST_EDGE, SCHEDULES

    codes, period = SCHEDULES["settle"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        times, values = read_columns(folder / "settle_vout.txt")
        found = figures(times, values, codes, FIRST_EDGE, period)
        tap_times, tap_values = read_columns(folder / "settle_tap.txt")
        found.update(tap_figures(tap_times, tap_values, codes, FIRST_EDGE, period))
    except WaveformError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

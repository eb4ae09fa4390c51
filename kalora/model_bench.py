"""Model bench: INL, DNL and monotonicity of the behavioural model fed by block simulations."""

import sys

import numpy as np

from .blocks import build_model, conditions_from_environment, line_ohms, settling_figures
from .linearity import LinearityError, measure_linearity, write_transfer
from .model import LSB, MIDCODE, VREFL, ModelError, loop_gain
from .search import DeckError
from .session import SpiceError
from .trim import TrimError
from .waveform import WaveformError

TERM_CODES = (0, MIDCODE, 1023)
TERMS = (("string", "tap_v"), ("leakage", "leakage_v"), ("trim", "trim_residual_v"), ("drift", "drift_v"),
         ("gain", "gain_v"), ("input_level", "input_level_v"))
FAILURES = (SpiceError, TrimError, DeckError, ModelError, LinearityError, WaveformError,
            OSError, ValueError)


def term_errors_uv(result, code):
    """Each term's share of the output error at a code against the reference line (uV)."""
    values = result.at(code)
    shares = {}
    for name, field in TERMS:
        value = values[field]
        if name == "string":
            value -= VREFL + code * LSB
        shares[name] = value * 1e6
    return shares


def main():
    run = conditions_from_environment()
    try:
        high_ohms, low_ohms = line_ohms(run)
        # the tap's transients run at the corners; a mismatch sample moves the pair's offset,
        # which the trim takes out, and the settle bench runs no samples to hold them to
        # the trim string's loading and the tree's leakage are rows of the nominal corners only
        model = build_model(run, high_ohms, low_ohms, tap=not run["sample"], trim_figures=not run["sample"])
        write_transfer(run["folder"] / "transfer.csv", model.result.vout_v,
                       comment=f"Kalora model transfer at {run['corner']}, {run['temp']:g} C, {run['vdd']:g} V")
        linearity = measure_linearity(model.result.vout_v)
        settling = settling_figures(model) if model.tap is not None else {}
        gain = loop_gain(model.buffer)
    except FAILURES as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print(f"trim_code = {model.trim_code}")
    print(f"drift_mv = {(model.buffer.corner_offset_v - model.buffer.trim_offset_v) * 1e3:.4f}")
    print(f"trimmed_offset_mv = {model.buffer.trim_offset_v * 1e3:.4f}")
    if model.trim_string is not None:
        print(f"trim_string_lsb = {model.trim_string.lsb:.5f}")
        print(f"trim_string_tap = {model.trim_string.tap}")
        print(f"trim_leak_uv = {model.trim_leak_v * 1e6:.6f}")
    print(f"loop_gain_db = {20 * np.log10(gain):.2f}")
    print(f"string_current_ua = {(model.string.vrefh - model.string.vrefl) / (model.string.units_ohm.sum() + 2 * model.string.source_ohm) * 1e6:.4f}")
    for code, shift in model.leak_shift_v.items():
        print(f"leak_shift_uv_{code} = {shift * 1e6:.6f}")
    for code in TERM_CODES:
        for name, value in term_errors_uv(model.result, code).items():
            print(f"{name}_uv_{code} = {value:.3f}")
    print(f"inl_peak_lsb = {linearity.largest_inl.lsb:.5f}")
    print(f"inl_peak_code = {linearity.largest_inl.code}")
    print(f"dnl_peak_lsb = {linearity.largest_dnl.lsb:.5f}")
    print(f"dnl_peak_code = {linearity.largest_dnl.code}")
    print(f"nonrising_steps = {linearity.nonrising_steps}")
    print(f"slew_v_per_us = {model.buffer.slew_v_per_s * 1e-6:.4f}")
    print(f"time_constant_ns = {model.buffer.time_constant_s * 1e9:.2f}")
    if model.tap is not None:
        print(f"tap_switch_kohm = {model.tap.switch_ohm * 1e-3:.4f}")
        print(f"tap_array_pf = {model.tap.array_f * 1e12:.4f}")
        print(f"tap_input_pf = {model.tap.input_f * 1e12:.4f}")
        print(f"input_gate_area_um2 = {model.tap.gate_area_m2 * 1e12:.2f}")
        print(f"array_switching_tau_ns = {model.switching.time_constant_s * 1e9:.2f}")
        print(f"array_grounded_share = {model.grounded_share:.4f}")
        for code, (rise, fall) in model.tap_fits.items():
            print(f"tap_overshoot_uv_per_um2_0_to_{code} = {rise.overshoot_v / model.tap.gate_area_m2 * 1e-6:.5f}")
            print(f"tap_fall_overshoot_mv_{code} = {fall.overshoot_v * 1e3:.4f}")
            print(f"tap_fall_peak_ns_{code} = {fall.peak_s * 1e9:.1f}")
    for name, value in settling.items():
        print(f"{name} = {value:.4f}")
    print(f"inl_max_lsb = {abs(linearity.largest_inl.lsb):.5f}")
    print(f"dnl_max_lsb = {abs(linearity.largest_dnl.lsb):.5f}")
    print(f"monotonic = {1 if linearity.monotonic else 0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

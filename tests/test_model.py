import math
from types import SimpleNamespace

import numpy as np
import pytest

from kalora import model_bench
from kalora.blocks import (TrimStringLoading, input_capacitance, input_gate_area, mismatch_sample,
                           trim_string_loading)
from kalora.model import (CODES, BufferParameters, LeakageParameters, ModelError, StringParameters, TapParameters,
                          gain, gain_volts, input_level_volts, leakage_amps, leakage_volts, loop_gain,
                          settling_seconds, string_current_amps, string_tap_volts, tap_overshoot_volts,
                          tap_peak_seconds, tap_time_constant_seconds, thevenin_ohms, transfer)
from kalora.model_fit import step_response
from kalora.search import DeckError
from kalora.waveform import WaveformError

UNIT = 156.25
TOTAL = CODES * UNIT
CODE = np.arange(CODES)
MIDPOINT = 0.762


def equal_string(source_ohm=0.0):
    return StringParameters(np.full(CODES, UNIT), source_ohm)


def no_leakage():
    return LeakageParameters([0], [0.0])


def linear_buffer(closed=0.9999, trim=0.2e-3, corner=-0.3e-3, curve=0.0, half_span=0.513):
    vin = np.linspace(MIDPOINT - half_span, MIDPOINT + half_span, 1027)
    vout = vin + corner + (closed - 1) * (vin - MIDPOINT) + curve * (vin - MIDPOINT) ** 2
    return BufferParameters(MIDPOINT, trim, corner, vin, vout, 2.5e6, 80e-9)


# string

def test_equal_units_give_ideal_taps():
    assert string_current_amps(equal_string()) == pytest.approx(6.4e-6, rel=1e-12)
    assert string_tap_volts(equal_string()) == pytest.approx(0.25 + CODE * 1e-3, abs=1e-12)


def test_sources_shift_both_ends():
    source = 1000.0
    current = 1.024 / (TOTAL + 2 * source)
    taps = string_tap_volts(equal_string(source))

    assert current == pytest.approx(6.3210e-6, rel=1e-4)
    assert taps[0] == pytest.approx(0.25 + current * source, abs=1e-12)
    assert taps[0] - 0.25 == pytest.approx(6.3210e-3, rel=1e-4)
    # top tap sits one unit and one source below VREFH
    assert taps[-1] == pytest.approx(1.274 - current * (source + UNIT), abs=1e-12)
    assert taps[512] == pytest.approx(0.762, abs=1e-12)


def test_one_long_unit_gives_its_step_and_bow():
    units = np.full(CODES, UNIT)
    units[300] *= 1.01
    taps = string_tap_volts(StringParameters(units))

    steps = np.diff(taps)
    assert steps[300] == pytest.approx(1.01e-3 * 1024 / 1024.01, rel=1e-9)
    assert steps[299] == pytest.approx(1e-3 * 1024 / 1024.01, rel=1e-9)

    # below the long unit the taps fall, above it they rise, both towards the ends
    bow = np.where(CODE <= 300, -CODE, 1024 - CODE) * 1e-5 / 1024.01
    assert taps - (0.25 + CODE * 1e-3) == pytest.approx(bow, abs=1e-12)
    assert bow[300] == pytest.approx(-2.93e-6, rel=1e-3)
    assert bow[301] == pytest.approx(7.06e-6, rel=1e-3)


@pytest.mark.parametrize("source", [0.0, 1000.0])
def test_thevenin_at_mid_string(source):
    ohms = thevenin_ohms(equal_string(source))
    assert ohms[512] == pytest.approx(TOTAL / 4 + source / 2, rel=1e-12)
    assert ohms[0] == pytest.approx(source * (source + TOTAL) / (2 * source + TOTAL), abs=1e-9)
    lower, upper = source + TOTAL / 4, source + TOTAL * 3 / 4
    assert ohms[256] == pytest.approx(lower * upper / (lower + upper), rel=1e-12)


def test_string_from_taps():
    units = UNIT * (1 + 0.002 * np.sin(np.arange(CODES)))
    current = 6.4e-6
    taps = 0.25 + current * np.concatenate(([0.0], np.cumsum(units)))

    string = StringParameters.from_taps(taps, taps[-1], 0.25, current)

    assert string.units_ohm == pytest.approx(units, rel=1e-7)
    assert string.source_ohm == pytest.approx(0.0, abs=1e-3)


def test_pin_wiring_goes_into_the_sources():
    current = 6.4e-6
    taps = 0.25 + current * (50 + UNIT * np.arange(CODES + 1))
    string = StringParameters.from_taps(taps, taps[-1] + current * 50, 0.25, current, source_ohm=200)
    assert string.source_ohm == pytest.approx(250, rel=1e-6)


def test_taps_below_their_pin_fail():
    taps = 0.25 + 1e-3 * np.arange(CODES + 1)
    with pytest.raises(ModelError, match="outside their pins"):
        StringParameters.from_taps(taps, 1.274, 0.2501, 6.4e-6)


@pytest.mark.parametrize("change, message", [
    (lambda taps: taps[:-1], "not 1025"),
    (lambda taps: np.where(np.arange(taps.size) == 40, np.nan, taps), "not finite"),
    (lambda taps: np.where(np.arange(taps.size) == 40, taps[39], taps), "tap 40 is not above tap 39"),
])
def test_garbled_taps_fail(change, message):
    taps = 0.25 + 1e-3 * np.arange(CODES + 1)
    with pytest.raises(ModelError, match=message):
        StringParameters.from_taps(change(taps), 1.274, 0.25, 6.4e-6)


def test_short_or_negative_units_fail():
    with pytest.raises(ModelError, match="not 1024"):
        StringParameters(np.full(CODES - 1, UNIT))
    units = np.full(CODES, UNIT)
    units[7] = -1.0
    with pytest.raises(ModelError, match="unit 7"):
        StringParameters(units)


# leakage

@pytest.mark.parametrize("amps", [1e-9, -1e-9])
def test_leakage_at_mid_code(amps):
    volts = leakage_volts(equal_string(), LeakageParameters([512], [amps]))
    assert volts[512] == pytest.approx(amps * 40e3, rel=1e-12)
    assert math.copysign(1, volts[512]) == math.copysign(1, amps)


@pytest.mark.parametrize("ends", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_leakage_is_interpolated_in_code(ends):
    low, high = ends
    leakage = LeakageParameters([100, 900], [low, high])
    amps = leakage_amps(leakage)

    assert amps[100] == pytest.approx(low, rel=1e-12)
    assert amps[500] == pytest.approx((low + high) / 2, rel=1e-12)
    assert amps[300] == pytest.approx(low + (high - low) / 4, rel=1e-12)
    # held beyond the simulated codes
    assert amps[0] == pytest.approx(low, rel=1e-12)
    assert amps[1023] == pytest.approx(high, rel=1e-12)
    # code 500 sees 500 units below and 524 above
    volts = leakage_volts(equal_string(), leakage)
    assert volts[500] == pytest.approx((low + high) / 2 * 40e3 * (1 - (12 / 512) ** 2), rel=1e-9)


def test_unordered_leakage_codes_fail():
    with pytest.raises(ModelError, match="does not ascend"):
        LeakageParameters([512, 0], [1e-9, 2e-9])
    with pytest.raises(ModelError, match="outside 0 to 1023"):
        LeakageParameters([0, 1024], [1e-9, 2e-9])


# buffer

def test_known_buffer_outputs():
    buffer = linear_buffer()
    result = transfer(equal_string(), no_leakage(), buffer)

    assert gain(buffer) == pytest.approx(0.9999, abs=1e-12)
    assert loop_gain(buffer) == pytest.approx(9999, rel=1e-6)
    # trim 0.2 mV, drift -0.5 mV, gain error -1e-4 of the distance from 0.762 V
    assert result.vout_v[0] == pytest.approx(0.25 - 0.3e-3 + 51.2e-6, abs=1e-12)
    assert result.vout_v[512] == pytest.approx(0.762 - 0.3e-3, abs=1e-12)
    assert result.vout_v[1023] == pytest.approx(1.273 - 0.3e-3 - 51.1e-6, abs=1e-12)
    assert result.at(512)["drift_v"] == pytest.approx(-0.5e-3, abs=1e-15)
    assert result.at(0)["gain_v"] == pytest.approx(51.2e-6, abs=1e-12)
    assert result.input_level_v == pytest.approx(np.zeros(CODES), abs=1e-12)


def test_terms_add_up():
    result = transfer(equal_string(500.0), LeakageParameters([0, 1023], [2e-9, -1e-9]), linear_buffer(curve=3e-3))
    for code in (0, 512, 1023):
        terms = result.at(code)
        assert terms["vin_v"] == pytest.approx(terms["tap_v"] + terms["leakage_v"], abs=1e-15)
        assert terms["vout_v"] == pytest.approx(terms["vin_v"] + terms["trim_residual_v"] + terms["drift_v"]
                                                + terms["gain_v"] + terms["input_level_v"], abs=1e-15)


@pytest.mark.parametrize("curve", [4e-3, -4e-3])
def test_input_level_is_the_planted_quadratic(curve):
    buffer = linear_buffer(curve=curve)
    vin = np.array([0.25, 0.5, MIDPOINT, 1.0, 1.273])

    # a symmetric sweep adds nothing to the fitted slope
    assert gain(buffer) == pytest.approx(0.9999, abs=1e-10)
    level = input_level_volts(buffer, vin)
    assert level[2] == 0.0
    assert level == pytest.approx(curve * (vin - MIDPOINT) ** 2, abs=2e-8)
    assert level[-1] == pytest.approx(curve * 0.511 ** 2, rel=1e-3)

    result = transfer(equal_string(), no_leakage(), buffer)
    assert result.vout_v[1023] == pytest.approx(1.273 - 0.3e-3 - 51.1e-6 + curve * 0.511 ** 2, abs=2e-8)


def test_gain_from_a_lopsided_sweep():
    vin = np.linspace(0.25, 1.273, 201)
    u = vin - MIDPOINT
    buffer = BufferParameters(MIDPOINT, 0.0, 0.0, vin, vin + (0.9999 - 1) * u + 4e-3 * u * u, 2.5e6, 80e-9)
    tilt = 4e-3 * np.cov(u, u * u)[0, 1] / np.var(u, ddof=1)
    assert gain(buffer) == pytest.approx(0.9999 + tilt, abs=1e-12)
    assert input_level_volts(buffer, MIDPOINT) == pytest.approx(0.0, abs=1e-15)
    assert gain_volts(buffer, 1.273) == pytest.approx((-1e-4 + tilt) * 0.511, rel=1e-9)


def test_gain_of_one_has_no_loop_gain():
    with pytest.raises(ModelError, match="not below 1"):
        loop_gain(linear_buffer(closed=1.0))


def test_input_beyond_the_sweep_fails():
    buffer = linear_buffer(half_span=0.4)
    with pytest.raises(ModelError, match="runs past the transfer sweep"):
        transfer(equal_string(), no_leakage(), buffer)


def test_midpoint_at_the_wrong_code_fails():
    vin = np.linspace(0.25, 1.273, 201)
    buffer = BufferParameters(0.5, 0.0, 0.0, vin, vin, 2.5e6, 80e-9)
    with pytest.raises(ModelError, match="not the input"):
        transfer(equal_string(), no_leakage(), buffer)


def test_garbled_transfer_fails():
    vin = np.linspace(0.25, 1.273, 201)
    with pytest.raises(ModelError, match="does not ascend"):
        BufferParameters(MIDPOINT, 0.0, 0.0, vin[::-1], vin, 2.5e6, 80e-9)
    with pytest.raises(ModelError, match="has 200 values, not 201"):
        BufferParameters(MIDPOINT, 0.0, 0.0, vin, vin[1:], 2.5e6, 80e-9)
    with pytest.raises(ModelError, match="not positive"):
        BufferParameters(MIDPOINT, 0.0, 0.0, vin, vin, -2.5e6, 80e-9)


# settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_full_step(sign):
    # 0.8 V of slewing at 2.5 V/us, then 80 ns ln(0.2 V / 0.5 mV)
    seconds = settling_seconds(sign * 1.0, 2.5e6, 80e-9)
    assert seconds == pytest.approx(320e-9 + 80e-9 * math.log(400), rel=1e-12)
    assert seconds == pytest.approx(799.32e-9, rel=1e-4)


def test_settling_of_a_small_step_is_linear():
    assert settling_seconds(10e-3, 2.5e6, 80e-9) == pytest.approx(239.66e-9, rel=1e-4)


def test_step_inside_the_band_takes_no_time():
    assert settling_seconds(0.4e-3, 2.5e6, 80e-9) == 0.0
    assert settling_seconds(-0.5e-3, 2.5e6, 80e-9) == 0.0


def test_fast_loop_settles_by_slewing():
    assert settling_seconds(1.0, 2.5e6, 0.1e-9) == pytest.approx((1.0 - 0.5e-3) / 2.5e6, rel=1e-12)


# tap pole

def test_tap_overshoot_sets_the_mid_scale_settling():
    # 0.512 V at 2.5 V/us with an 80 ns buffer, then a 15 mV tap overshoot 350 ns after the
    # edge that decays with 190 ns
    step, rate, tau, tap_tau, overshoot, peak = 0.512, 2.5e6, 80e-9, 190e-9, 15e-3, 350e-9
    expected = 350e-9 + 190e-9 * math.log(30)
    assert expected == pytest.approx(996.2e-9, rel=1e-4)

    seconds = settling_seconds(step, rate, tau, tap_time_constant_s=tap_tau, tap_overshoot_v=overshoot, tap_peak_s=peak)
    assert seconds == pytest.approx(expected, rel=1e-9)
    assert settling_seconds(step, rate, tau) == pytest.approx(604.1e-9, rel=1e-3)

    # half or twice the time constant or the overshoot is far outside the tolerance
    for changed in ({"tap_time_constant_s": tap_tau * 2}, {"tap_time_constant_s": tap_tau / 2},
                    {"tap_overshoot_v": overshoot * 2}, {"tap_overshoot_v": overshoot / 2}):
        terms = {"tap_time_constant_s": tap_tau, "tap_overshoot_v": overshoot, "tap_peak_s": peak, **changed}
        assert abs(settling_seconds(step, rate, tau, **terms) / expected - 1) > 0.1


@pytest.mark.parametrize("sign", [1, -1])
def test_tap_without_overshoot_leaves_the_buffer_alone(sign):
    assert settling_seconds(sign * 1.0, 2.5e6, 80e-9, tap_time_constant_s=190e-9) == settling_seconds(1.0, 2.5e6, 80e-9)


@pytest.mark.parametrize("overshoot, peak", [(0.4e-3, 350e-9), (2e-3, 50e-9)])
def test_small_or_early_tap_overshoot_settles_with_the_buffer(overshoot, peak):
    plain = settling_seconds(1.0, 2.5e6, 80e-9)
    assert settling_seconds(1.0, 2.5e6, 80e-9, tap_time_constant_s=190e-9, tap_overshoot_v=overshoot,
                            tap_peak_s=peak) == plain


def test_negative_tap_terms_fail():
    with pytest.raises(ModelError, match="tap_overshoot_v is .*negative"):
        settling_seconds(0.512, 2.5e6, 80e-9, tap_time_constant_s=190e-9, tap_overshoot_v=-1e-3)


def tap(**changes):
    values = dict(switch_ohm=2e3, array_f=3e-12, input_f=1.6e-12, gate_area_m2=480e-12,
                  fit_ohm=[32e3, 42e3], rise_overshoot_v_per_m2=[10e-3 / 480e-12, 15e-3 / 480e-12],
                  fall_overshoot_v_per_m2=[8e-3 / 480e-12, 12e-3 / 480e-12],
                  rise_peak_s=[300e-9, 350e-9], fall_peak_s=[320e-9, 370e-9])
    values.update(changes)
    return TapParameters(**values)


def test_tap_time_constant_and_overshoot_by_code():
    string = equal_string()
    taus = tap_time_constant_seconds(string, tap())
    assert taus[512] == pytest.approx(42e3 * 4.6e-12, rel=1e-9)
    assert taus[512] == pytest.approx(193.2e-9, rel=1e-4)
    assert taus[0] == pytest.approx(2e3 * 4.6e-12, rel=1e-9)

    rising = tap_overshoot_volts(string, tap())
    assert rising[512] == pytest.approx(15e-3, rel=1e-9)
    assert tap_overshoot_volts(string, tap(), rising=False)[512] == pytest.approx(12e-3, rel=1e-9)
    # toward the ends the overshoot falls with the tap's resistance
    assert rising[0] == pytest.approx(10e-3 * 2e3 / 32e3, rel=1e-9)
    # half the gate area, half the overshoot
    assert tap_overshoot_volts(string, tap(gate_area_m2=240e-12))[512] == pytest.approx(7.5e-3, rel=1e-9)
    assert tap_peak_seconds(string, tap())[512] == pytest.approx(350e-9, rel=1e-9)


def test_bad_tap_parameters_fail():
    with pytest.raises(ModelError, match="gate_area_m2 is .*not positive"):
        tap(gate_area_m2=0.0)
    with pytest.raises(ModelError, match="fit_ohm does not ascend"):
        tap(fit_ohm=[42e3, 32e3])
    with pytest.raises(ModelError, match="rise_peak_s has 1 values, not 2"):
        tap(rise_peak_s=[300e-9])


BUFFER_LINES = """.subckt kalora_buffer VDDA VSS INP INN OUT
xp_tail ptail VBP VDDA VDDA sg13_hv_pmos w=120u l=8u ng=120
xp_inp fold_b INP tail tail sg13_hv_pmos w={w} l={l} ng=120  ; input
xp_inn fold_a INN tail tail sg13_hv_pmos w={w} l={l} ng=120
.ends kalora_buffer
"""


@pytest.mark.parametrize("w, l, area", [("120u", "4u", 480e-12), ("84u", "2.8u", 235.2e-12)])
def test_gate_area_from_the_netlist(w, l, area):
    assert input_gate_area(BUFFER_LINES.format(w=w, l=l)) == pytest.approx(area, rel=1e-12)


def test_buffer_without_an_input_device_fails():
    with pytest.raises(DeckError, match="no hv pMOS"):
        input_gate_area(BUFFER_LINES.replace("INP tail", "INX tail").format(w="1u", l="1u"))
    with pytest.raises(DeckError, match="not a SPICE number"):
        input_gate_area(BUFFER_LINES.format(w="wide", l="4u"))


# step response

def slewed_step(initial=0.25, final=1.273, rate=2.5e6, tau=80e-9, left=50e-3,
                start=0.5e-6, end=3e-6, dt=1e-9):
    times = np.arange(0, end + dt / 2, dt)
    direction = math.copysign(1, final - initial)
    ramp_end = start + (abs(final - initial) - left) / rate
    ramp = initial + direction * rate * (times - start)
    tail = final - direction * left * np.exp(-(times - ramp_end) / tau)
    values = np.where(times < start, initial, np.where(times < ramp_end, ramp, tail))
    return times, values


@pytest.mark.parametrize("initial, final", [(0.25, 1.273), (1.273, 0.25)])
def test_step_response_of_a_synthetic_step(initial, final):
    times, values = slewed_step(initial, final)
    found = step_response(times, values, 0.5e-6, 3e-6)
    assert found.slew_v_per_s == pytest.approx(2.5e6, rel=0.02)
    assert found.time_constant_s == pytest.approx(80e-9, rel=0.02)
    assert found.step_v == pytest.approx(final - initial, abs=1e-6)


@pytest.mark.parametrize("initial, final", [(0.25, 1.273), (1.273, 0.25)])
def test_step_response_after_a_swing_past_the_final_level(initial, final):
    # The class-AB stage can carry the output a little past its final level as slewing
    # ends and then drop it back below, as the buffer block does at 27 C.
    times, values = slewed_step(initial, final, left=40e-3)
    direction = math.copysign(1, final - initial)
    ramp_end = 0.5e-6 + (abs(final - initial) - 40e-3) / 2.5e6
    swing = (times > ramp_end - 30e-9) & (times < ramp_end)
    values = np.where(swing, final + direction * 2e-3, values)
    found = step_response(times, values, 0.5e-6, 3e-6)
    assert found.time_constant_s == pytest.approx(80e-9, rel=0.02)


def test_step_response_with_noise():
    times, values = slewed_step()
    values = values + np.random.default_rng(7).normal(0, 5e-6, values.size)
    found = step_response(times, values, 0.5e-6, 3e-6)
    assert found.slew_v_per_s == pytest.approx(2.5e6, rel=0.02)
    assert found.time_constant_s == pytest.approx(80e-9, rel=0.02)


def test_step_response_feeds_the_settling_time():
    times, values = slewed_step(tau=60e-9, left=150e-3)
    found = step_response(times, values, 0.5e-6, 3e-6)
    expected = (1.023 - 0.15) / 2.5e6 + 60e-9 * math.log(0.15 / 0.5e-3)
    assert settling_seconds(found.step_v, found.slew_v_per_s, found.time_constant_s) == pytest.approx(expected, rel=0.02)


def test_unsettled_step_fails():
    times, values = slewed_step(tau=1e-6)
    with pytest.raises(WaveformError, match="still moves"):
        step_response(times, values, 0.5e-6, 3e-6)


def test_flat_waveform_fails():
    times = np.arange(0, 3e-6, 1e-9)
    with pytest.raises(WaveformError, match="no step"):
        step_response(times, np.full(times.size, 0.762), 0.5e-6, 3e-6)


def test_sparse_waveform_fails():
    times, values = slewed_step(dt=100e-9)
    with pytest.raises(WaveformError, match="fewer than 10"):
        step_response(times, values, 0.5e-6, 3e-6)


def test_step_before_the_waveform_fails():
    times, values = slewed_step()
    with pytest.raises(WaveformError, match="after the step"):
        step_response(times[600:], values[600:], 0.5e-6, 3e-6)


def test_input_capacitance_of_a_charged_node():
    # 0.8 pF charged through 10 kOhm from a node that jumps by 0.5 V
    times = np.arange(0, 200e-9, 0.1e-9)
    node = np.where(times < 20e-9, 0.25, 0.75)
    volts = np.where(times < 20e-9, 0.25, 0.75 - 0.5 * np.exp(-np.clip(times - 20e-9, 0, None) / 8e-9))
    assert input_capacitance(times, volts, node, 10e3, 20e-9, 0.5) == pytest.approx(0.8e-12, rel=0.02)
    with pytest.raises(WaveformError, match="never moves a tenth"):
        input_capacitance(times, np.full(times.size, 0.25), node, 10e3, 20e-9, 0.5)


def test_mismatch_sample_is_read_from_the_header_libraries():
    corner = ".lib /models/cornerMOSlv.lib mos_tt\n.lib /models/cornerRES.lib res_typ\n.temp 27\n"
    sample = ".lib /models/cornerMOSlv.lib mos_tt_mismatch\n.lib /models/cornerRES.lib res_typ_mismatch\n"
    assert not mismatch_sample(corner)
    assert mismatch_sample(sample)
    assert not mismatch_sample("* mos_tt_mismatch named in a comment\n" + corner)


# trim figures

def test_trim_string_loading_is_the_largest_move_of_any_tap():
    released = 0.25 + np.arange(1025) * 1e-3
    attached = released.copy()
    attached[1:33] -= np.arange(1, 33) / 32 * 42e-6
    attached[33:] -= np.linspace(1.5e-6, 0, 992)
    attached[20] += 100e-6

    loading = trim_string_loading(attached, released)
    assert loading.tap == 20
    assert loading.move_v == pytest.approx(100e-6 - 20 / 32 * 42e-6, abs=1e-15)
    assert loading.lsb == pytest.approx(abs(loading.move_v) / 1e-3, rel=1e-12)
    assert TrimStringLoading(-42e-6, 32).lsb == pytest.approx(0.042)


def bench_output(monkeypatch, capsys, folder):
    """The model bench's printed lines, run on a made-up model with no tap."""
    buffer = linear_buffer()
    result = transfer(equal_string(), no_leakage(), buffer)
    model = SimpleNamespace(
        trim_code=37, buffer=buffer, string=equal_string(), result=result, tap=None, leak_shift_v={512: 1e-7},
        trim_string=TrimStringLoading(-42.8e-6, 32), trim_leak_v=25e-9)
    run = {"folder": folder, "corner": "fast_hot", "temp": 85.0, "vdd": 3.6, "sample": False}
    monkeypatch.setattr(model_bench, "conditions_from_environment", lambda: run)
    monkeypatch.setattr(model_bench, "line_ohms", lambda run: (2100.0, 1500.0))
    monkeypatch.setattr(model_bench, "build_model", lambda *arguments, **options: model)
    assert model_bench.main() == 0
    return capsys.readouterr().out.splitlines()


def test_bench_prints_the_trim_code_beside_the_drift(monkeypatch, capsys, tmp_path):
    lines = bench_output(monkeypatch, capsys, tmp_path)
    at = lines.index("trim_code = 37")
    assert lines[at + 1] == "drift_mv = -0.5000"


def test_bench_prints_the_trim_figures(monkeypatch, capsys, tmp_path):
    lines = bench_output(monkeypatch, capsys, tmp_path)
    assert "trim_string_lsb = 0.04280" in lines
    assert "trim_string_tap = 32" in lines
    assert "trim_leak_uv = 0.025000" in lines

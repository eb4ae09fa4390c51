"""Behavioural model of the Kalora DAC, one term a function, added up code by code."""

import math
from dataclasses import dataclass, fields

import numpy as np

CODES = 1024
TAPS = CODES + 1
MIDCODE = 512
VREFH = 1.274
VREFL = 0.250
LSB = (VREFH - VREFL) / CODES
BAND = 0.5e-3

# The offset is held at its end value for inputs up to this far outside the transfer
# sweep, because source drops and leakage can carry codes 0 and 1023 just past a sweep
# that stops at the nominal end levels. Further out the model refuses to guess.
TRANSFER_MARGIN = 5e-3

# midpoint_v must lie this close to the model's own input at code 512, to catch a level
# taken at the wrong code or in the wrong unit
MIDPOINT_TOLERANCE = 5e-3

# taps may sit this far outside their reference pins before from_taps refuses them
PIN_TOLERANCE = 1e-6


class ModelError(ValueError):
    """Model parameters that can't give the figure asked of them."""


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite")
    return number


def _vector(name, values, length=None):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a list of numbers") from None
    if array.ndim != 1:
        raise ModelError(f"{name} is not a flat list of numbers")
    if length is not None and array.size != length:
        raise ModelError(f"{name} has {array.size} values, not {length}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ModelError(f"{name}[{bad[0]}] is not finite")
    return array


def _ascending(name, array):
    bad = np.flatnonzero(np.diff(array) <= 0)
    if bad.size:
        raise ModelError(f"{name} does not ascend at index {bad[0] + 1}")


# parameters

@dataclass
class StringParameters:
    """The resistor string and its two reference sources."""

    units_ohm: np.ndarray
    source_ohm: float = 0.0
    vrefh: float = VREFH
    vrefl: float = VREFL

    def __post_init__(self):
        self.units_ohm = _vector("units_ohm", self.units_ohm, CODES)
        bad = np.flatnonzero(self.units_ohm <= 0)
        if bad.size:
            raise ModelError(f"unit {bad[0]} is {self.units_ohm[bad[0]]:.6g} ohm, not positive")
        self.source_ohm = _number("source_ohm", self.source_ohm)
        if self.source_ohm < 0:
            raise ModelError(f"source_ohm is {self.source_ohm:.6g}, negative")
        self.vrefh = _number("vrefh", self.vrefh)
        self.vrefl = _number("vrefl", self.vrefl)
        if self.vrefh <= self.vrefl:
            raise ModelError(f"vrefh {self.vrefh:.6g} V is not above vrefl {self.vrefl:.6g} V")

    @classmethod
    def from_taps(cls, tap_volts, vrefh_pin, vrefl_pin, current_a, source_ohm=0.0, vrefh=VREFH, vrefl=VREFL):
        """String from simulated tap voltages (V, taps 0 to 1024) and the string current (A).

        Unit k is (V(k+1) - V(k)) / I. A drop between a reference pin and its end tap is
        wiring in series with the reference source, so it is added to source_ohm. The
        model has one source resistance for both ends, so the two drops are averaged.
        """
        taps = _vector("tap_volts", tap_volts, TAPS)
        current = _number("current_a", current_a)
        if current <= 0:
            raise ModelError(f"string current {current:.6g} A is not positive")
        high_pin = _number("vrefh_pin", vrefh_pin)
        low_pin = _number("vrefl_pin", vrefl_pin)

        units = np.diff(taps) / current
        bad = np.flatnonzero(units <= 0)
        if bad.size:
            raise ModelError(f"tap {bad[0] + 1} is not above tap {bad[0]}")

        # pin wiring
        low_drop = taps[0] - low_pin
        high_drop = high_pin - taps[-1]
        for name, drop in (("tap 0 above VREFL", low_drop), ("VREFH above tap 1024", high_drop)):
            if drop < -PIN_TOLERANCE:
                raise ModelError(f"{name} by {drop * 1e6:.3f} uV, so the taps lie outside their pins")
        wiring = (max(low_drop, 0.0) + max(high_drop, 0.0)) / (2 * current)

        return cls(units, _number("source_ohm", source_ohm) + wiring, vrefh, vrefl)


@dataclass
class LeakageParameters:
    """Current reaching the selected tap (A, positive into the tap) at the simulated codes."""

    codes: np.ndarray
    amps: np.ndarray

    def __post_init__(self):
        self.codes = _vector("codes", self.codes)
        self.amps = _vector("amps", self.amps, self.codes.size)
        if self.codes.size == 0:
            raise ModelError("leakage needs at least one code")
        _ascending("codes", self.codes)
        if self.codes[0] < 0 or self.codes[-1] > CODES - 1:
            raise ModelError(f"leakage codes run from {self.codes[0]:g} to {self.codes[-1]:g}, "
                             f"outside 0 to {CODES - 1}")


@dataclass
class BufferParameters:
    """The buffer at one corner, all with the production trim code."""

    midpoint_v: float
    trim_offset_v: float
    corner_offset_v: float
    transfer_in_v: np.ndarray
    transfer_out_v: np.ndarray
    slew_v_per_s: float
    time_constant_s: float

    def __post_init__(self):
        for name in ("midpoint_v", "trim_offset_v", "corner_offset_v", "slew_v_per_s", "time_constant_s"):
            setattr(self, name, _number(name, getattr(self, name)))
        for name in ("slew_v_per_s", "time_constant_s"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} is {getattr(self, name):.6g}, not positive")
        self.transfer_in_v = _vector("transfer_in_v", self.transfer_in_v)
        self.transfer_out_v = _vector("transfer_out_v", self.transfer_out_v, self.transfer_in_v.size)
        if self.transfer_in_v.size < 3:
            raise ModelError("the transfer needs at least three points")
        _ascending("transfer_in_v", self.transfer_in_v)
        if not self.transfer_in_v[0] <= self.midpoint_v <= self.transfer_in_v[-1]:
            raise ModelError(f"midpoint {self.midpoint_v:.6g} V lies outside the transfer sweep")


@dataclass
class TapParameters:
    """TAP_OUT as a pole of its own: the resistance and capacitance around it, and the
    overshoot that the slewing input pair couples into it, per unit of that pair's gate area.

    The overshoot and its time after the clock edge are fitted at a few tap resistances
    (R_th(k) plus the switches) for rising and falling steps.
    """

    switch_ohm: float
    array_f: float
    input_f: float
    gate_area_m2: float
    fit_ohm: np.ndarray
    rise_overshoot_v_per_m2: np.ndarray
    fall_overshoot_v_per_m2: np.ndarray
    rise_peak_s: np.ndarray
    fall_peak_s: np.ndarray

    def __post_init__(self):
        for name in ("switch_ohm", "array_f", "input_f", "gate_area_m2"):
            setattr(self, name, _number(name, getattr(self, name)))
        if self.switch_ohm < 0:
            raise ModelError(f"switch_ohm is {self.switch_ohm:.6g}, negative")
        for name in ("array_f", "gate_area_m2"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} is {getattr(self, name):.6g}, not positive")
        if self.input_f < 0:
            raise ModelError(f"input_f is {self.input_f:.6g}, negative")
        self.fit_ohm = _vector("fit_ohm", self.fit_ohm)
        if self.fit_ohm.size == 0 or self.fit_ohm[0] <= 0:
            raise ModelError("the tap's overshoot needs at least one fit at a positive resistance")
        _ascending("fit_ohm", self.fit_ohm)
        for name in ("rise_overshoot_v_per_m2", "fall_overshoot_v_per_m2", "rise_peak_s", "fall_peak_s"):
            array = _vector(name, getattr(self, name), self.fit_ohm.size)
            if np.any(array < 0):
                raise ModelError(f"{name} holds a negative value")
            setattr(self, name, array)


# string terms

def string_current_amps(string):
    """Current down the string and both sources (A)."""
    return (string.vrefh - string.vrefl) / (string.units_ohm.sum() + 2 * string.source_ohm)


def below_ohms(string):
    """String resistance from tap 0 up to tap k (ohm, codes 0 to 1023)."""
    return np.concatenate(([0.0], np.cumsum(string.units_ohm)[:-1]))


def string_tap_volts(string):
    """Tap k with the drop across the lower source (V)."""
    return string.vrefl + string_current_amps(string) * (string.source_ohm + below_ohms(string))


def thevenin_ohms(string):
    """Resistance seen into tap k, the two string parts each in series with its source (ohm)."""
    lower = string.source_ohm + below_ohms(string)
    upper = string.source_ohm + string.units_ohm.sum() - below_ohms(string)
    return lower * upper / (lower + upper)


# leakage term

def leakage_amps(leakage):
    """Current into tap k, linear in code between the simulated codes and held beyond them (A)."""
    return np.interp(np.arange(CODES), leakage.codes, leakage.amps)


def leakage_volts(string, leakage):
    """Shift of tap k by the leakage through its Thevenin resistance (V)."""
    return leakage_amps(leakage) * thevenin_ohms(string)


# buffer terms

def trim_residual_volts(buffer):
    """Offset left by the production trim at 27 C and 3.3 V (V)."""
    return buffer.trim_offset_v


def drift_volts(buffer):
    """Offset change from 27 C and 3.3 V to the corner, at the midpoint (V)."""
    return buffer.corner_offset_v - buffer.trim_offset_v


def gain(buffer):
    """Closed-loop gain, the least-squares slope of the transfer (V/V)."""
    slope, _ = np.polyfit(buffer.transfer_in_v, buffer.transfer_out_v, 1)
    return float(slope)


def loop_gain(buffer):
    """Finite loop gain A with A / (1 + A) equal to the closed-loop gain (V/V)."""
    closed = gain(buffer)
    if closed >= 1:
        raise ModelError(f"closed-loop gain {closed:.8f} is not below 1, so no finite loop gain gives it")
    return closed / (1 - closed)


def gain_volts(buffer, vin):
    """Error of the gain, measured from the midpoint (V)."""
    return (gain(buffer) - 1) * (np.asarray(vin, dtype=float) - buffer.midpoint_v)


def offset_volts(buffer, vin):
    """VOUT - VIN of the transfer, interpolated at vin (V)."""
    vin = np.asarray(vin, dtype=float)
    low = buffer.transfer_in_v[0] - TRANSFER_MARGIN
    high = buffer.transfer_in_v[-1] + TRANSFER_MARGIN
    if np.any(vin < low) or np.any(vin > high):
        raise ModelError(f"input from {vin.min():.6g} to {vin.max():.6g} V runs past the transfer sweep "
                         f"{buffer.transfer_in_v[0]:.6g} to {buffer.transfer_in_v[-1]:.6g} V")
    return np.interp(vin, buffer.transfer_in_v, buffer.transfer_out_v - buffer.transfer_in_v)


def input_level_volts(buffer, vin):
    """Offset change with the input level that the gain leaves over, zero at the midpoint (V)."""
    return offset_volts(buffer, vin) - offset_volts(buffer, buffer.midpoint_v) - gain_volts(buffer, vin)


# the whole transfer

@dataclass
class Transfer:
    """Every term of the output at each code (V, arrays of 1024)."""

    tap_v: np.ndarray
    leakage_v: np.ndarray
    vin_v: np.ndarray
    trim_residual_v: np.ndarray
    drift_v: np.ndarray
    gain_v: np.ndarray
    input_level_v: np.ndarray
    vout_v: np.ndarray

    def at(self, code):
        """Every term at one code, by name (V)."""
        return {item.name: float(getattr(self, item.name)[code]) for item in fields(self)}


def transfer(string, leakage, buffer):
    """Output of the DAC at every code, with its terms."""
    tap = string_tap_volts(string)
    leak = leakage_volts(string, leakage)
    vin = tap + leak
    if abs(vin[MIDCODE] - buffer.midpoint_v) > MIDPOINT_TOLERANCE:
        raise ModelError(f"buffer midpoint {buffer.midpoint_v:.6g} V is not the input "
                         f"{vin[MIDCODE]:.6g} V at code {MIDCODE}")

    trim = np.full(CODES, trim_residual_volts(buffer))
    drift = np.full(CODES, drift_volts(buffer))
    gain_term = gain_volts(buffer, vin)
    level = input_level_volts(buffer, vin)
    vout = vin + trim + drift + gain_term + level
    return Transfer(tap, leak, vin, trim, drift, gain_term, level, vout)


# tap node

def tap_ohms(string, tap):
    """Resistance that charges TAP_OUT at each code: the string and the switches (ohm)."""
    return thevenin_ohms(string) + tap.switch_ohm


def tap_time_constant_seconds(string, tap):
    """Time constant of TAP_OUT at each code, with the array and the buffer's input on it (s)."""
    return tap_ohms(string, tap) * (tap.array_f + tap.input_f)


def tap_overshoot_volts(string, tap, rising=True):
    """Overshoot of TAP_OUT past its final level after a step to each code (V).

    It is the pair's gate area times the fitted overshoot per unit area, interpolated in
    the tap's resistance and falling to zero with it, and held above the largest fit.
    """
    per_area = tap.rise_overshoot_v_per_m2 if rising else tap.fall_overshoot_v_per_m2
    return tap.gate_area_m2 * np.interp(tap_ohms(string, tap), np.concatenate(([0.0], tap.fit_ohm)),
                                        np.concatenate(([0.0], per_area)))


def tap_peak_seconds(string, tap, rising=True):
    """Time of the tap's overshoot after the clock edge, at each code (s)."""
    return np.interp(tap_ohms(string, tap), tap.fit_ohm, tap.rise_peak_s if rising else tap.fall_peak_s)


# settling

def settling_seconds(step_v, slew_v_per_s, time_constant_s, band_v=BAND,
                     tap_time_constant_s=0.0, tap_overshoot_v=0.0, tap_peak_s=0.0):
    """Time for a step to settle into the band: slewing, then linear settling (s).

    The output slews until the error left is SR tau and then decays with tau. When SR tau
    is already inside the band, the slewing alone reaches it. The tap overshoots by V at
    tap_peak_s after the edge and then decays with its own time constant T, and the output
    rides on it, so the output can't settle before tap_peak_s + T ln(V / band).
    """
    step = abs(_number("step_v", step_v))
    rate = _number("slew_v_per_s", slew_v_per_s)
    tau = _number("time_constant_s", time_constant_s)
    band = _number("band_v", band_v)
    for name, value in (("slew_v_per_s", rate), ("time_constant_s", tau), ("band_v", band)):
        if value <= 0:
            raise ModelError(f"{name} is {value:.6g}, not positive")
    tap_tau = _number("tap_time_constant_s", tap_time_constant_s)
    overshoot = _number("tap_overshoot_v", tap_overshoot_v)
    peak = _number("tap_peak_s", tap_peak_s)
    for name, value in (("tap_time_constant_s", tap_tau), ("tap_overshoot_v", overshoot), ("tap_peak_s", peak)):
        if value < 0:
            raise ModelError(f"{name} is {value:.6g}, negative")

    # buffer
    linear = rate * tau
    if step <= band:
        return 0.0
    if linear <= band:
        buffer_only = (step - band) / rate
    elif step > linear:
        buffer_only = (step - linear) / rate + tau * math.log(linear / band)
    else:
        buffer_only = tau * math.log(step / band)

    # tap
    if overshoot <= band or tap_tau <= 0:
        return buffer_only
    return max(buffer_only, peak + tap_tau * math.log(overshoot / band))

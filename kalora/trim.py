"""Production offset trim of the Kalora output buffer.

The buffer's 6-bit trim moves the mid-code output monotonically by about 0.53 mV a code.
We find the code by binary search on the measured output, then compare the code found
with its neighbour across the target and keep the nearer one, so the residual is at most
half a step. A last measurement of the chosen code verifies it.
"""

from dataclasses import dataclass, field

BITS = 6
CODES = 1 << BITS
STEP_MAX = 0.55e-3


class TrimError(Exception):
    """The trim could not be found or did not verify."""


class TrimRangeError(TrimError):
    """The offset lies outside what the trim can correct."""


@dataclass
class TrimResult:
    code: int
    vout: float
    target: float
    probes: dict = field(default_factory=dict)

    @property
    def residual(self):
        return self.vout - self.target

    @property
    def nearest_code(self):
        """The probed code whose output lies nearest the target."""
        return min(self.probes, key=lambda code: abs(self.probes[code] - self.target))


def find_trim(measure, target, rising=True, step_max=STEP_MAX, tolerance=50e-6):
    """Return the trim code whose output lies nearest the target.

    measure(code) gives the output in volts with the trim pins at code. rising says
    whether the output grows with the code. tolerance bounds the repeatability of one
    measurement, used in the range and verification checks.
    """
    probes = {}

    def probe(code):
        if code not in probes:
            value = float(measure(code))
            if value != value:
                raise TrimError(f"measurement at trim code {code} is not a number")
            probes[code] = value
        return probes[code]

    def below(code):
        # True when the output at this code still lies on the low side of the target
        value = probe(code)
        return value <= target if rising else value >= target

    # binary search, most significant bit first
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if below(trial):
            code = trial

    # range ends
    if code == 0 and not below(0):
        if abs(probe(0) - target) > step_max / 2 + tolerance:
            raise TrimRangeError(
                f"output {probe(0) * 1e3:.3f} mV at trim code 0 is already past the target "
                f"{target * 1e3:.3f} mV; the offset is beyond the trim range")
        chosen = 0
    elif code == CODES - 1:
        if abs(probe(code) - target) > step_max / 2 + tolerance:
            raise TrimRangeError(
                f"output {probe(code) * 1e3:.3f} mV at trim code {code} does not reach the target "
                f"{target * 1e3:.3f} mV; the offset is beyond the trim range")
        chosen = code
    else:
        # neighbour across the target
        low, high = probe(code), probe(code + 1)
        chosen = code if abs(low - target) <= abs(high - target) else code + 1

    # verification
    found = probes[chosen]
    vout = float(measure(chosen))
    if abs(vout - found) > tolerance:
        raise TrimError(
            f"trim code {chosen} measured {found * 1e3:.4f} mV, then {vout * 1e3:.4f} mV on verification")
    if abs(vout - target) > step_max / 2 + tolerance:
        raise TrimError(
            f"trim code {chosen} leaves {(vout - target) * 1e3:.4f} mV, more than half a step")
    return TrimResult(chosen, vout, target, probes)


def trim_at(measure, target, code, rising=True):
    """The output at a trim code found on another deck, and at its neighbour across the target.

    Where the two decks lie within a step of each other, nearest_code is then the code
    that a search on this deck would keep.
    """
    if not 0 <= code < CODES:
        raise TrimError(f"trim code {code} is outside 0 to {CODES - 1}")
    vout = float(measure(code))
    if vout != vout:
        raise TrimError(f"measurement at trim code {code} is not a number")
    probes = {code: vout}
    neighbour = code + 1 if (vout <= target) == rising else code - 1
    if 0 <= neighbour < CODES:
        probes[neighbour] = float(measure(neighbour))
        if probes[neighbour] != probes[neighbour]:
            raise TrimError(f"measurement at trim code {neighbour} is not a number")
    return TrimResult(code, vout, target, probes)

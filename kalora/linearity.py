"""INL and DNL of a DAC transfer against the reference line VREFL + k * LSB."""

import math
from dataclasses import dataclass
from pathlib import Path

CODES = 1024
VREFL_V = 0.250
VREFH_V = 1.274
HEADER = "code,vout_v"


class LinearityError(ValueError):
    """A transfer or reference that gives no linearity figure."""


class TransferFileError(LinearityError):
    """A transfer file that is missing, empty, truncated, garbled or out of order."""


@dataclass(frozen=True)
class Peak:
    """A signed figure in LSB at the first code where its magnitude is largest."""

    code: int
    lsb: float


@dataclass(frozen=True)
class Linearity:
    """Linearity of one transfer, every figure in LSB of the reference line.

    inl_lsb holds one value a code (0 to 1023). dnl_lsb holds one value a step, so
    dnl_lsb[k - 1] belongs to the step from code k - 1 to k, and dnl_at(k) reads it.
    The code of largest_dnl is the upper code of its step. A step rises when the
    output at k is strictly above the output at k - 1 in volts.
    """

    inl_lsb: tuple
    dnl_lsb: tuple
    largest_inl: Peak
    largest_dnl: Peak
    monotonic: bool
    nonrising_steps: int
    lsb_v: float

    def dnl_at(self, code):
        if not 1 <= code < CODES:
            raise IndexError(f"DNL is defined for codes 1 to {CODES - 1}, not {code}")
        return self.dnl_lsb[code - 1]


def lsb_volts(vrefl_v=VREFL_V, vrefh_v=VREFH_V):
    """One LSB in volts, (VREFH - VREFL) / 1024."""
    if not (math.isfinite(vrefl_v) and math.isfinite(vrefh_v)) or vrefh_v <= vrefl_v:
        raise LinearityError(f"VREFH {vrefh_v} V must lie above VREFL {vrefl_v} V")
    return (vrefh_v - vrefl_v) / CODES


def measure_linearity(volts, vrefl_v=VREFL_V, vrefh_v=VREFH_V):
    """Linearity of 1024 output voltages, index = code, against the reference line.

    The line is never fitted to the transfer, so an offset or gain error of the whole
    transfer shows as INL.
    """
    vout_v = _checked_volts(volts)
    lsb_v = lsb_volts(vrefl_v, vrefh_v)

    inl_lsb = tuple((v - vrefl_v) / lsb_v - code for code, v in enumerate(vout_v))
    steps_v = [high - low for low, high in zip(vout_v, vout_v[1:])]
    dnl_lsb = tuple(step / lsb_v - 1.0 for step in steps_v)
    nonrising = sum(1 for step in steps_v if step <= 0.0)

    return Linearity(
        inl_lsb=inl_lsb,
        dnl_lsb=dnl_lsb,
        largest_inl=_largest(inl_lsb, first_code=0),
        largest_dnl=_largest(dnl_lsb, first_code=1),
        monotonic=nonrising == 0,
        nonrising_steps=nonrising,
        lsb_v=lsb_v,
    )


def _checked_volts(volts):
    try:
        values = [float(value) for value in volts]
    except (TypeError, ValueError) as error:
        raise LinearityError(f"the transfer is not a sequence of voltages: {error}") from None
    if len(values) != CODES:
        raise LinearityError(f"the transfer has {len(values)} voltages, expected {CODES}")
    for code, value in enumerate(values):
        if not math.isfinite(value):
            raise LinearityError(f"the output at code {code} is {value}, not a finite voltage")
    return values


def _largest(values_lsb, first_code):
    best = 0
    for index, value in enumerate(values_lsb):
        if abs(value) > abs(values_lsb[best]):
            best = index
    return Peak(first_code + best, values_lsb[best])


def read_linearity(path, vrefl_v=VREFL_V, vrefh_v=VREFH_V):
    """Linearity of a transfer file written by write_transfer."""
    return measure_linearity(read_transfer(path), vrefl_v, vrefh_v)


def write_transfer(path, volts, comment=None):
    """Write 1024 output voltages as a transfer file, one `code,vout_v` line a code.

    comment, if given, goes on # lines above the header. The voltages are written in
    their shortest exact form, so reading the file gives the same floats back.
    """
    values = _checked_volts(volts)
    lines = [f"# {line}" for line in (comment.splitlines() if comment else [])]
    lines.append(HEADER)
    lines += [f"{code},{value!r}" for code, value in enumerate(values)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_transfer(path):
    """Read a transfer file into a list of 1024 output voltages, index = code.

    The file holds the header line `code,vout_v` and then one `code,volts` line for
    every code from 0 to 1023 in order. Lines that start with # are comments.
    """
    path = Path(path)
    rows = _data_rows(path)
    _check_codes(path, rows)
    return [volts for _, _, volts in rows]


def _data_rows(path):
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TransferFileError(f"{path}: cannot read: {error}") from None
    numbered = [(number, line.strip()) for number, line in enumerate(lines, 1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise TransferFileError(f"{path}: empty, no header line")
    if numbered[0][1] != HEADER:
        raise TransferFileError(f"{path}:{numbered[0][0]}: the first line must be '{HEADER}'")
    return [_parse_row(path, number, line) for number, line in numbered[1:]]


def _parse_row(path, number, line):
    fields = [part.strip() for part in line.split(",")]
    if len(fields) != 2:
        raise TransferFileError(f"{path}:{number}: expected two fields, got '{line}'")
    try:
        code = int(fields[0])
    except ValueError:
        raise TransferFileError(f"{path}:{number}: '{fields[0]}' is not a whole-number code") from None
    try:
        volts = float(fields[1])
    except ValueError:
        raise TransferFileError(f"{path}:{number}: '{fields[1]}' is not a voltage") from None
    if not math.isfinite(volts):
        raise TransferFileError(f"{path}:{number}: '{fields[1]}' is not a finite voltage")
    return number, code, volts


def _check_codes(path, rows):
    seen = {}
    for number, code, _ in rows:
        if not 0 <= code < CODES:
            raise TransferFileError(f"{path}:{number}: code {code} is outside 0 to {CODES - 1}")
        if code in seen:
            raise TransferFileError(f"{path}:{number}: code {code} appears twice (first on line {seen[code]})")
        seen[code] = number

    for (number, code, _), (_, previous, _) in zip(rows[1:], rows):
        if code < previous:
            raise TransferFileError(f"{path}:{number}: code {code} follows code {previous}, out of order")

    # codes now rise without repeats, so a short run from 0 is a file cut off
    count = len(rows)
    if count < CODES and (count == 0 or rows[-1][1] == count - 1):
        raise TransferFileError(f"{path}: truncated after {count} of {CODES} codes")
    missing = sorted(set(range(CODES)) - set(seen))
    if missing:
        shown = ", ".join(str(code) for code in missing[:5]) + (", ..." if len(missing) > 5 else "")
        raise TransferFileError(f"{path}: {len(missing)} code(s) missing: {shown}")

"""Mid-code measurement files, as a tester writes them for the trim procedure."""

import math
from pathlib import Path

from .trim import CODES, TrimError

HEADER = "trim_code,vout_v"


class MeasurementFileError(TrimError):
    """A measurement file that is truncated, garbled or incomplete."""


def read_table(path):
    """Read a measurement file into {trim code: volts}.

    The file holds a header line, one `code,volts` line a code, and a closing `end,N`
    line that counts the data lines, so that a file cut short is caught. Lines that
    start with # are comments.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementFileError(f"{path}: cannot read: {error}") from None
    rows = [(number, line.strip()) for number, line in enumerate(lines, 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows or rows[0][1] != HEADER:
        raise MeasurementFileError(f"{path}: the first line must be '{HEADER}'")

    table = {}
    end = None
    for number, line in rows[1:]:
        if end is not None:
            raise MeasurementFileError(f"{path}:{number}: data after the end line")
        fields = [part.strip() for part in line.split(",")]
        if len(fields) != 2:
            raise MeasurementFileError(f"{path}:{number}: expected two fields, got '{line}'")
        if fields[0] == "end":
            end = _integer(path, number, fields[1])
            continue
        code = _integer(path, number, fields[0])
        if not 0 <= code < CODES:
            raise MeasurementFileError(f"{path}:{number}: trim code {code} is outside 0 to {CODES - 1}")
        if code in table:
            raise MeasurementFileError(f"{path}:{number}: trim code {code} appears twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise MeasurementFileError(f"{path}:{number}: '{fields[1]}' is not a voltage") from None
        if not math.isfinite(value):
            raise MeasurementFileError(f"{path}:{number}: '{fields[1]}' is not a finite voltage")
        table[code] = value

    if end is None:
        raise MeasurementFileError(f"{path}: truncated, no closing 'end,N' line")
    if end != len(table):
        raise MeasurementFileError(f"{path}: the end line counts {end} codes but {len(table)} were read")
    return table


def _integer(path, number, text):
    try:
        return int(text)
    except ValueError:
        raise MeasurementFileError(f"{path}:{number}: '{text}' is not a whole number") from None


class TableMeasurement:
    """Measurements taken earlier and read from a file."""

    def __init__(self, path):
        self.path = Path(path)
        self.table = read_table(path)

    def __call__(self, code):
        if code not in self.table:
            raise MeasurementFileError(f"{self.path}: no measurement at trim code {code}")
        return self.table[code]

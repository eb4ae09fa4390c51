import csv
from pathlib import Path

import pytest

from kalora.table import MeasurementFileError, TableMeasurement, read_table
from kalora.trim import TrimError, TrimRangeError, find_trim, trim_at
from synthetic import IDEAL_MIDCODE, SyntheticDac

CASES = Path(__file__).parent / "cases"


def target_cases():
    lines = [line for line in (CASES / "trim_targets.csv").read_text().splitlines() if not line.startswith("#")]
    names = "name offset_mv step_mv rising code fraction expected".split()
    return [dict(zip(names, row)) for row in csv.reader(lines)]


@pytest.mark.parametrize("case", target_cases(), ids=lambda case: case["name"])
def test_nearer_code_is_chosen(case):
    rising = case["rising"] == "1"
    dac = SyntheticDac(float(case["offset_mv"]) * 1e-3, float(case["step_mv"]) * 1e-3, rising)
    code, fraction = int(case["code"]), float(case["fraction"])
    target = dac(code) + fraction * (dac(code + 1) - dac(code))
    dac.calls.clear()

    result = find_trim(dac, target, rising=rising)

    assert result.code == int(case["expected"])
    assert abs(result.residual) <= 0.5 * float(case["step_mv"]) * 1e-3
    assert len(dac.calls) <= 8


@pytest.mark.parametrize("offset", [7.3e-3, -11.2e-3])
def test_offsets_of_both_signs_are_cancelled(offset):
    dac = SyntheticDac(offset, 0.52e-3)

    result = find_trim(dac, IDEAL_MIDCODE)

    untrimmed = dac(32) - IDEAL_MIDCODE
    assert abs(untrimmed) > 5e-3
    assert abs(result.residual) <= 0.26e-3
    # positive offset needs the output pulled down, so a code below the middle
    assert (result.code < 32) == (offset > 0)


def test_wrong_polarity_is_not_trimmed():
    dac = SyntheticDac(4e-3, 0.52e-3, rising=False)
    with pytest.raises(TrimError):
        find_trim(dac, IDEAL_MIDCODE, rising=True)


@pytest.mark.parametrize("offset", [20e-3, -20e-3])
def test_offset_beyond_range_is_an_error(offset):
    dac = SyntheticDac(offset, 0.52e-3)
    with pytest.raises(TrimRangeError, match="beyond the trim range"):
        find_trim(dac, IDEAL_MIDCODE)


def test_bowed_trim_still_lands_within_half_a_step():
    dac = SyntheticDac(-5e-3, 0.52e-3, bow=0.4e-6)
    result = find_trim(dac, IDEAL_MIDCODE)
    assert abs(result.residual) <= 0.275e-3


def test_unrepeatable_measurement_fails_verification():
    dac = SyntheticDac(2e-3, 0.52e-3)
    seen = set()

    def drifting(code):
        # second reading of any code moves by 0.2 mV
        value = dac(code) + (0.2e-3 if code in seen else 0.0)
        seen.add(code)
        return value

    with pytest.raises(TrimError, match="verification"):
        find_trim(drifting, IDEAL_MIDCODE)


# trim code handed over from another deck

@pytest.mark.parametrize("handed, neighbour", [(32, 31), (31, 32)])
def test_handed_code_is_measured_with_its_neighbour(handed, neighbour):
    dac = SyntheticDac(0.1e-3, 0.52e-3)

    result = trim_at(dac, IDEAL_MIDCODE, handed)

    assert result.code == handed
    assert dac.calls == [handed, neighbour]
    assert result.residual == pytest.approx(dac(handed) - IDEAL_MIDCODE, abs=1e-12)
    # 31 leaves -0.16 mV and 32 leaves +0.36 mV, so this deck would keep 31
    assert result.nearest_code == 31
    assert result.nearest_code == find_trim(dac, IDEAL_MIDCODE).code


def test_handed_code_on_a_falling_trim():
    dac = SyntheticDac(0.1e-3, 0.52e-3, rising=False)
    result = trim_at(dac, IDEAL_MIDCODE, 31, rising=False)
    assert dac.calls == [31, 32]
    assert result.residual == pytest.approx(0.36e-3, rel=1e-9)
    assert result.nearest_code == 32


def test_handed_code_at_the_end_of_the_range_has_no_neighbour():
    dac = SyntheticDac(-20e-3, 0.52e-3)
    result = trim_at(dac, IDEAL_MIDCODE, 63)
    assert dac.calls == [63]
    assert result.nearest_code == 63


@pytest.mark.parametrize("code", [-1, 64])
def test_handed_code_outside_the_range_fails(code):
    with pytest.raises(TrimError, match="outside"):
        trim_at(SyntheticDac(0.0, 0.52e-3), IDEAL_MIDCODE, code)


def test_handed_code_measured_as_nan_fails():
    with pytest.raises(TrimError, match="not a number"):
        trim_at(lambda code: float("nan"), IDEAL_MIDCODE, 31)


def test_measurement_file_drives_the_search():
    table = TableMeasurement(CASES / "table_good.csv")
    result = find_trim(table, IDEAL_MIDCODE, tolerance=1.0)
    assert result.code == 32
    assert result.vout == pytest.approx(0.762170)


def test_truncated_file_fails():
    with pytest.raises(MeasurementFileError, match="truncated"):
        read_table(CASES / "table_truncated.csv")


def test_garbled_file_fails():
    with pytest.raises(MeasurementFileError, match="expected two fields"):
        read_table(CASES / "table_garbled.csv")


def test_missing_file_fails():
    with pytest.raises(MeasurementFileError, match="cannot read"):
        read_table(CASES / "no_such_file.csv")


def test_code_missing_from_file_fails():
    table = TableMeasurement(CASES / "table_good.csv")
    with pytest.raises(MeasurementFileError, match="no measurement at trim code 0"):
        table(0)

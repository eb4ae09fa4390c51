import pytest

from kalora.linearity import (CODES, HEADER, LinearityError, TransferFileError, lsb_volts,
                              measure_linearity, read_linearity, read_transfer, write_transfer)

LSB = 1.0e-3
VREFL = 0.250


def ideal(code, vrefl=VREFL, lsb=LSB):
    return vrefl + code * lsb


def ramp(error_lsb=lambda code: 0.0, lsb=LSB):
    """Ideal transfer plus an error in LSB at every code."""
    return [ideal(code) + error_lsb(code) * lsb for code in range(CODES)]


def bow(code):
    # parabola, zero at codes 0 and 1024, 0.6 LSB at 512
    return 0.6 * (1.0 - ((code - 512) / 512) ** 2)


def transfer_lines(tmp_path, volts=None):
    path = tmp_path / "good.csv"
    write_transfer(path, ramp() if volts is None else volts)
    return path.read_text().splitlines()


def write_lines(tmp_path, lines):
    path = tmp_path / "case.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def line_of(code):
    # header is line 0
    return code + 1


# reference line

def test_lsb_is_one_millivolt_by_default():
    assert lsb_volts() == pytest.approx(1.0e-3, abs=1e-15)


def test_ideal_ramp_is_flat():
    result = measure_linearity(ramp())
    assert max(abs(value) for value in result.inl_lsb) < 1e-9
    assert max(abs(value) for value in result.dnl_lsb) < 1e-9
    assert result.monotonic and result.nonrising_steps == 0
    assert len(result.inl_lsb) == 1024 and len(result.dnl_lsb) == 1023


def test_bow_peaks_at_mid_scale():
    result = measure_linearity(ramp(bow))

    assert result.inl_lsb[512] == pytest.approx(0.6, abs=1e-9)
    assert result.inl_lsb[0] == pytest.approx(0.0, abs=1e-9)
    assert result.largest_inl.code == 512
    assert result.largest_inl.lsb == pytest.approx(0.6, abs=1e-9)


def test_bow_dnl_is_its_derivative():
    result = measure_linearity(ramp(bow))

    # the difference of a parabola is its slope at the middle of the step
    for code in range(1, CODES):
        slope = -1.2 * (code - 0.5 - 512) / 512 ** 2
        assert result.dnl_at(code) == pytest.approx(slope, abs=1e-9)
    assert result.largest_dnl.code == 1
    assert result.largest_dnl.lsb == pytest.approx(1.2 * 511.5 / 512 ** 2, abs=1e-9)
    assert result.monotonic


@pytest.mark.parametrize("offset", [0.7, -0.7])
def test_offset_is_inl(offset):
    result = measure_linearity(ramp(lambda code: offset))

    # an endpoint or best-fit line would read zero here
    assert all(value == pytest.approx(offset, abs=1e-9) for value in result.inl_lsb)
    assert result.largest_inl.lsb == pytest.approx(offset, abs=1e-9)
    assert max(abs(value) for value in result.dnl_lsb) < 1e-9


def test_double_lsb_gives_dnl_of_one_and_growing_inl():
    result = measure_linearity([VREFL + code * 2 * LSB for code in range(CODES)])

    assert all(value == pytest.approx(1.0, abs=1e-9) for value in result.dnl_lsb)
    assert result.inl_lsb[512] == pytest.approx(512.0, abs=1e-9)
    assert result.largest_inl.code == 1023
    assert result.largest_inl.lsb == pytest.approx(1023.0, abs=1e-9)


def test_half_lsb_gives_dnl_of_minus_half():
    result = measure_linearity([VREFL + code * 0.5 * LSB for code in range(CODES)])

    assert all(value == pytest.approx(-0.5, abs=1e-9) for value in result.dnl_lsb)
    assert result.largest_inl.lsb == pytest.approx(-511.5, abs=1e-9)
    assert result.monotonic


def test_other_references_set_the_line():
    vrefl, vrefh = 0.5, 1.012
    lsb = (vrefh - vrefl) / 1024
    volts = [ideal(code, vrefl, lsb) for code in range(CODES)]

    result = measure_linearity(volts, vrefl_v=vrefl, vrefh_v=vrefh)
    assert result.lsb_v == pytest.approx(0.5e-3, abs=1e-15)
    assert max(abs(value) for value in result.inl_lsb) < 1e-9
    assert max(abs(value) for value in result.dnl_lsb) < 1e-9

    # against the defaults the same transfer is 250 LSB high with half-size steps
    default = measure_linearity(volts)
    assert default.inl_lsb[0] == pytest.approx(250.0, abs=1e-9)
    assert default.dnl_at(100) == pytest.approx(-0.5, abs=1e-9)


def test_raised_vrefl_reads_the_transfer_low():
    result = measure_linearity(ramp(), vrefl_v=0.251, vrefh_v=1.275)
    assert all(value == pytest.approx(-1.0, abs=1e-9) for value in result.inl_lsb)


# largest of each, in both orders

@pytest.mark.parametrize("bumps, code, lsb", [
    ({100: 0.6, 700: -0.8}, 700, -0.8),
    ({100: -0.8, 700: 0.6}, 100, -0.8),
    ({100: -0.6, 700: 0.8}, 700, 0.8),
    ({100: 0.8, 700: -0.6}, 100, 0.8),
])
def test_largest_inl_keeps_code_and_sign(bumps, code, lsb):
    result = measure_linearity(ramp(lambda k: bumps.get(k, 0.0)))
    assert result.largest_inl.code == code
    assert result.largest_inl.lsb == pytest.approx(lsb, abs=1e-9)


@pytest.mark.parametrize("jumps, code, lsb", [
    ({100: 0.6, 700: -0.8}, 700, -0.8),
    ({100: -0.8, 700: 0.6}, 100, -0.8),
    ({100: -0.6, 700: 0.8}, 700, 0.8),
    ({100: 0.8, 700: -0.6}, 100, 0.8),
])
def test_largest_dnl_keeps_code_and_sign(jumps, code, lsb):
    # each jump moves every code from there on
    result = measure_linearity(ramp(lambda k: sum(size for start, size in jumps.items() if k >= start)))
    assert result.largest_dnl.code == code
    assert result.largest_dnl.lsb == pytest.approx(lsb, abs=1e-9)
    assert result.dnl_at(code) == pytest.approx(lsb, abs=1e-9)


# missing codes and falling steps

def test_skipped_level_is_dnl_of_plus_one():
    result = measure_linearity(ramp(lambda code: 1.0 if code >= 300 else 0.0))

    assert result.dnl_at(300) == pytest.approx(1.0, abs=1e-9)
    assert result.dnl_at(299) == pytest.approx(0.0, abs=1e-9)
    assert result.dnl_at(301) == pytest.approx(0.0, abs=1e-9)
    assert result.largest_dnl.code == 300
    assert result.inl_lsb[299] == pytest.approx(0.0, abs=1e-9)
    assert result.inl_lsb[300] == pytest.approx(1.0, abs=1e-9)
    assert result.monotonic


def test_falling_step_is_not_monotonic():
    result = measure_linearity(ramp(lambda code: -1.5 if code >= 600 else 0.0))

    assert result.dnl_at(600) == pytest.approx(-1.5, abs=1e-9)
    assert result.largest_dnl.code == 600
    assert result.largest_dnl.lsb == pytest.approx(-1.5, abs=1e-9)
    assert not result.monotonic
    assert result.nonrising_steps == 1


def test_flat_and_falling_steps_are_counted():
    volts = ramp(lambda code: (-1.5 if code >= 600 else 0.0) + (-1.2 if code >= 900 else 0.0))
    volts[200] = volts[199]

    result = measure_linearity(volts)
    assert result.dnl_at(200) == pytest.approx(-1.0, abs=1e-9)
    assert result.nonrising_steps == 3
    assert not result.monotonic


def test_nearly_flat_step_still_rises():
    result = measure_linearity(ramp(lambda code: -0.99 if code >= 400 else 0.0))
    assert result.dnl_at(400) == pytest.approx(-0.99, abs=1e-9)
    assert result.monotonic and result.nonrising_steps == 0


# bad transfers given directly

@pytest.mark.parametrize("count", [0, 1023, 1025])
def test_wrong_length_fails(count):
    with pytest.raises(LinearityError, match=f"has {count} voltages"):
        measure_linearity([VREFL] * count)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "high", None])
def test_bad_voltage_fails(value):
    volts = ramp()
    volts[17] = value
    with pytest.raises(LinearityError):
        measure_linearity(volts)


@pytest.mark.parametrize("vrefl, vrefh", [(1.274, 0.250), (0.5, 0.5), (float("nan"), 1.274)])
def test_bad_references_fail(vrefl, vrefh):
    with pytest.raises(LinearityError, match="must lie above"):
        measure_linearity(ramp(), vrefl_v=vrefl, vrefh_v=vrefh)


def test_linearity_error_is_a_value_error():
    assert issubclass(TransferFileError, LinearityError)
    assert issubclass(LinearityError, ValueError)


# transfer files

def test_round_trip_keeps_every_voltage(tmp_path):
    volts = ramp(lambda code: bow(code) + 1e-7 * (code % 7))
    path = tmp_path / "transfer.csv"

    write_transfer(path, volts, comment="bowed ramp\ntt, 3.3 V, 27 C")
    back = read_transfer(path)

    assert len(back) == 1024
    assert max(abs(a - b) for a, b in zip(volts, back)) <= 1e-12
    assert path.read_text().splitlines()[:3] == ["# bowed ramp", "# tt, 3.3 V, 27 C", HEADER]


def test_round_trip_of_a_numpy_array(tmp_path):
    import numpy
    volts = numpy.array(ramp(bow))
    path = tmp_path / "transfer.csv"

    write_transfer(path, volts)
    result = read_linearity(path)

    assert result.inl_lsb[512] == pytest.approx(0.6, abs=1e-9)
    assert max(abs(a - b) for a, b in zip(volts, read_transfer(path))) <= 1e-12


def test_file_gives_the_same_figures(tmp_path):
    volts = ramp(lambda code: -0.8 if code == 700 else 0.0)
    path = tmp_path / "transfer.csv"
    write_transfer(path, volts)

    result = read_linearity(path, vrefl_v=VREFL, vrefh_v=1.274)
    assert result == measure_linearity(volts)
    assert result.largest_inl.code == 700


def test_comments_and_blank_lines_are_skipped(tmp_path):
    lines = transfer_lines(tmp_path)
    lines.insert(line_of(512), "# mid-scale")
    lines.insert(line_of(40), "")
    assert len(read_transfer(write_lines(tmp_path, ["# from the bench"] + lines))) == 1024


def test_writer_refuses_a_short_transfer(tmp_path):
    with pytest.raises(LinearityError, match="has 700 voltages"):
        write_transfer(tmp_path / "short.csv", ramp()[:700])
    assert not (tmp_path / "short.csv").exists()


def test_truncated_file_fails(tmp_path):
    lines = transfer_lines(tmp_path)[:line_of(700)]
    with pytest.raises(TransferFileError, match="truncated after 700 of 1024 codes"):
        read_transfer(write_lines(tmp_path, lines))


def test_file_cut_inside_a_line_fails(tmp_path):
    lines = transfer_lines(tmp_path)[:line_of(700) + 1]
    lines[-1] = lines[-1][:3]
    with pytest.raises(TransferFileError, match="expected two fields, got '700'"):
        read_transfer(write_lines(tmp_path, lines))


def test_file_cut_after_a_whole_line_fails(tmp_path):
    # "700,0.9" still parses, so only the count catches it
    lines = transfer_lines(tmp_path)[:line_of(700) + 1]
    lines[-1] = "700,0.9"
    with pytest.raises(TransferFileError, match="truncated after 701 of 1024 codes"):
        read_transfer(write_lines(tmp_path, lines))


@pytest.mark.parametrize("line, message", [
    ("412,0.66x", "not a voltage"),
    ("412;0.662", "expected two fields"),
    ("412,0.662,0.1", "expected two fields"),
    ("412,", "not a voltage"),
    ("4l2,0.662", "not a whole-number code"),
    ("412.0,0.662", "not a whole-number code"),
    ("412,nan", "not a finite voltage"),
    ("412,inf", "not a finite voltage"),
    ("412,-inf", "not a finite voltage"),
])
def test_garbled_line_fails(tmp_path, line, message):
    lines = transfer_lines(tmp_path)
    lines[line_of(412)] = line
    with pytest.raises(TransferFileError, match=f":{line_of(412) + 1}: .*{message}"):
        read_transfer(write_lines(tmp_path, lines))


def test_codes_out_of_order_fail(tmp_path):
    lines = transfer_lines(tmp_path)
    lines[line_of(10)], lines[line_of(11)] = lines[line_of(11)], lines[line_of(10)]
    with pytest.raises(TransferFileError, match="code 10 follows code 11"):
        read_transfer(write_lines(tmp_path, lines))


def test_code_moved_to_the_end_fails(tmp_path):
    lines = transfer_lines(tmp_path)
    lines.append(lines.pop(line_of(5)))
    with pytest.raises(TransferFileError, match="out of order"):
        read_transfer(write_lines(tmp_path, lines))


def test_duplicated_code_fails(tmp_path):
    lines = transfer_lines(tmp_path)
    lines.insert(line_of(21), lines[line_of(20)])
    with pytest.raises(TransferFileError, match="code 20 appears twice"):
        read_transfer(write_lines(tmp_path, lines))


def test_duplicate_in_place_of_a_code_fails(tmp_path):
    lines = transfer_lines(tmp_path)
    lines[line_of(21)] = lines[line_of(20)]
    with pytest.raises(TransferFileError, match="code 20 appears twice"):
        read_transfer(write_lines(tmp_path, lines))


def test_missing_code_fails(tmp_path):
    lines = transfer_lines(tmp_path)
    del lines[line_of(500)]
    with pytest.raises(TransferFileError, match="1 code\\(s\\) missing: 500$"):
        read_transfer(write_lines(tmp_path, lines))


def test_missing_last_code_fails(tmp_path):
    lines = transfer_lines(tmp_path)[:-1]
    with pytest.raises(TransferFileError, match="truncated after 1023 of 1024 codes"):
        read_transfer(write_lines(tmp_path, lines))


def test_extra_code_fails(tmp_path):
    lines = transfer_lines(tmp_path) + ["1024,1.274"]
    with pytest.raises(TransferFileError, match="code 1024 is outside 0 to 1023"):
        read_transfer(write_lines(tmp_path, lines))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("# nothing measured\n\n", "empty"),
    (HEADER + "\n", "truncated after 0 of 1024 codes"),
    ("code,vout\n0,0.25\n", "first line must be"),
])
def test_empty_or_headless_file_fails(tmp_path, text, message):
    path = tmp_path / "case.csv"
    path.write_text(text)
    with pytest.raises(TransferFileError, match=message):
        read_transfer(path)


def test_header_missing_from_data_fails(tmp_path):
    lines = transfer_lines(tmp_path)[1:]
    with pytest.raises(TransferFileError, match="first line must be"):
        read_transfer(write_lines(tmp_path, lines))


def test_missing_file_fails(tmp_path):
    with pytest.raises(TransferFileError, match="cannot read"):
        read_linearity(tmp_path / "no_such_file.csv")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "case.csv"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(TransferFileError, match="cannot read"):
        read_transfer(path)

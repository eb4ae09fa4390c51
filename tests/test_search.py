import math
import re
from pathlib import Path

import pytest

from kalora.blocks import (array_deck_text, buffer_deck_text, check_block_order, check_leading,
                           joined_deck_text)
from kalora.midcode import whole_deck_text
from kalora.search import (LEADING_BLOCKS, AgreementError, DeckError, LineDrive, check_agreement,
                           check_draw_order, code_lines, driver_probe_text, elements, leading_cells,
                           line_ties, logical_lines, output_stage)

ROOT = Path(__file__).resolve().parent.parent
SHIFTER = (ROOT / "spice/kalora_level_shifter.spice").read_text()
DAC = (ROOT / "spice/kalora_dac.spice").read_text()


def search_text(high=2100.0, low=1500.0):
    return array_deck_text("header.spice", "cells.spice", high, low)


def buffer_text():
    return buffer_deck_text("header.spice", "cells.spice")


def ties(text):
    """Each line as name -> (source level, line node, ohms)."""
    levels, found = {}, {}
    for line in text.splitlines():
        source = re.match(r"^v((?:row|col)\d+) (\S+)_drive 0 (\S+)$", line)
        if source:
            levels[source[1]] = source[3]
        match = re.match(r"^r_((?:row|col)\d+) (\S+)_drive (\S+) (\S+)$", line)
        if match:
            found[match[1]] = (levels[match[2]], match[3], float(match[4]))
    return found


# row and column lines

def test_selected_lines_go_high_through_the_pull_up():
    lines = ties(line_ties(16, 0, 2100.0, 1500.0))
    assert len(lines) == 64
    assert lines["row16"] == ("{vdd}", "row16", 2100.0)
    assert lines["col0"] == ("{vdd}", "col0", 2100.0)
    assert lines["row15"] == ("0", "row15", 1500.0)
    assert lines["col1"] == ("0", "col1", 1500.0)
    assert sum(level == "{vdd}" for level, _, _ in lines.values()) == 2


def test_codes_select_their_row_and_folded_column():
    assert code_lines(0) == (0, 0)
    assert code_lines(512) == (16, 0)
    assert code_lines(63) == (1, 0)
    assert code_lines(32) == (1, 31)
    assert code_lines(1023) == (31, 0)
    with pytest.raises(DeckError):
        code_lines(1024)


def test_line_drive_moves_the_selection_and_follows_vdda():
    drive = LineDrive(2100.0, 1500.0)
    assert drive.commands(3.0) == ["alter vrow16 dc=3.0", "alter r_row16 = 2100",
                                   "alter vcol0 dc=3.0", "alter r_col0 = 2100"]
    moved = drive.commands(3.3, code=33)
    assert "alter vrow16 dc=0" in moved and "alter r_row16 = 1500" in moved
    assert "alter vrow1 dc=3.3" in moved and "alter vcol30 dc=3.3" in moved
    assert "alter vcol0 dc=0" in moved


# shifter output stage

def test_output_stage_of_the_shifter():
    stage = output_stage(SHIFTER)
    assert stage["pull_up"] == ("sg13_hv_pmos", "w=2u l=0.4u ng=2")
    assert stage["pull_down"] == ("sg13_hv_nmos", "w=1u l=0.45u ng=1")


def test_shifter_without_pull_down_fails():
    garbled = "\n".join(line for line in SHIFTER.splitlines() if not line.startswith("xout_n"))
    with pytest.raises(DeckError):
        output_stage(garbled)


def test_probe_puts_each_device_fully_on():
    text = driver_probe_text("header.spice", output_stage(SHIFTER))
    assert "xpull_up line_high 0 vdda vdda sg13_hv_pmos w=2u l=0.4u ng=2" in text
    assert "xpull_down line_low vdda 0 0 sg13_hv_nmos w=1u l=0.45u ng=1" in text
    assert "iprobe_high line_high 0 1e-06" in text
    assert "iprobe_low 0 line_low 1e-06" in text


# deck text and draw order

def test_array_deck_expands_the_four_blocks_first():
    assert leading_cells(search_text()) == LEADING_BLOCKS


def test_buffer_deck_stops_after_the_trim_dac():
    assert leading_cells(buffer_text()) == LEADING_BLOCKS[:3]
    check_block_order(buffer_text(), search_text())


def test_buffer_deck_with_the_trim_dac_ahead_of_the_buffer_fails():
    lines = buffer_text().split("\n")
    buffer = next(index for index, line in enumerate(lines) if line.startswith("xbuffer"))
    reordered = lines[:buffer] + lines[buffer + 1:buffer + 3] + [lines[buffer]] + lines[buffer + 3:]
    with pytest.raises(DeckError, match="buffer deck expands kalora_bias kalora_trim_dac kalora_buffer"):
        check_block_order("\n".join(reordered), search_text())


def test_array_deck_runs_the_trim_dac_at_code_0_with_its_string_on_the_trim_taps():
    lines = logical_lines(search_text())
    trim = next(line for line in lines if line.startswith("xtrim")).split()
    bias = next(line for line in lines if line.startswith("xbias")).split()
    # pins low, string from TRIM_LO to the tie, bias and supply from the powered bias
    assert trim[1:7] == ["0"] * 6
    assert trim[7:15] == ["trim_lo", "trim_string_hi", "trim_sel", "trim_mid", "vbp", "vcp", "vdda", "0"]
    assert bias[1:8] == ["ibias", "vbp", "vcp", "vbn", "vcn", "vdda", "0"]
    assert "rtrim_string trim_string_hi trim_hi 1" in lines
    for line in ["vdda vdda 0 {vdd}", "vbias_supply bias_supply 0 {vdd}", "ibias bias_supply ibias 5u"]:
        assert line in lines
    buffer = next(line for line in lines if line.startswith("xbuffer")).split()
    assert set(buffer[1:-1]) == {"0"}


def test_buffer_deck_with_the_array_ahead_fails():
    text = buffer_text().replace("xbias ", "xarray " + " ".join(["0"] * 68) + " kalora_array\nxbias ", 1)
    with pytest.raises(DeckError, match="buffer deck"):
        check_block_order(text, search_text())


def test_block_decks_have_the_fixture_references_bias_and_load():
    for line in ["rrefh refh_source vrefh 10", "rrefl refl_source vrefl 10"]:
        assert line in search_text().splitlines()
    for line in ["ibias bias_supply ibias 5u", "vbias_supply bias_supply 0 {vdd}", "cload vout 0 50p",
                 "rload vout 0 20k", "rtrim5 trim5_src trim5 500"]:
        assert line in buffer_text().splitlines()


def joined_text():
    return joined_deck_text("header.spice", "cells.spice", 2100.0, 1500.0)


def test_joined_deck_expands_the_three_blocks_first():
    assert leading_cells(joined_text()) == LEADING_BLOCKS
    check_leading(joined_text(), "joined deck")


def test_joined_deck_with_the_array_ahead_of_the_buffer_fails():
    lines = joined_text().split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith("xbuffer"))
    array = next(index for index, line in enumerate(lines) if line.startswith("xarray"))
    reordered = lines[:start] + lines[array:array + 3] + lines[start:array] + lines[array + 3:]
    with pytest.raises(DeckError, match="joined deck expands kalora_bias kalora_array kalora_buffer"):
        check_leading("\n".join(reordered), "joined deck")


def test_joined_deck_puts_the_buffer_on_the_array():
    joined = logical_lines(joined_text())
    buffer = next(line for line in joined if line.startswith("xbuffer")).split()
    array = next(line for line in joined if line.startswith("xarray")).split()
    trim = next(line for line in joined if line.startswith("xtrim")).split()
    # INP on TAP_OUT, VOUT fed back to INN, the trim DAC on the buffer and the array's trim taps
    assert buffer[3:8] == ["tap_out", "vout", "vout", "trim_sel", "trim_mid"]
    assert trim[1:7] == [f"trim{bit}" for bit in range(6)]
    assert trim[7:11] == ["trim_lo", "trim_hi", "trim_sel", "trim_mid"]
    assert array[-5:-1] == ["tap_out", "trim_lo", "trim_hi", "0"]
    assert "vin input" not in joined_text() and "vtrim_lo" not in joined_text()
    for line in ["rrefh refh_source vrefh 10", "rrefl refl_source vrefl 10", "ibias bias_supply ibias 5u",
                 "rtrim0 trim0_src trim0 500", "cload vout 0 50p", "rload vout 0 20k"]:
        assert line in joined_text().splitlines()
    lines = ties(joined_text())
    assert len(lines) == 64
    assert lines["row16"] == ("{vdd}", "row16", 2100.0)


def test_continuations_are_joined_and_subcircuits_skipped():
    text = ".subckt inner a b\nxdeep a b rppd w=1u l=1u\n.ends inner\nxfirst a\n+ b inner\nr1 a b 10\n"
    assert elements(text) == [("xfirst", "inner"), ("r1", None)]
    assert elements(text, "inner") == [("xdeep", "rppd")]


def test_draw_order_of_the_real_decks_passes():
    whole = whole_deck_text("header.spice", "cells.spice")
    check_draw_order(search_text(), whole, DAC)


def test_kit_device_ahead_of_the_bias_fails():
    text = search_text().replace("xbias ", "xr_refh refh_source vrefh 0 rppd w=4u l=1u\nxbias ", 1)
    with pytest.raises(DeckError, match="rppd"):
        check_draw_order(text, whole_deck_text("header.spice", "cells.spice"), DAC)


def test_dac_with_the_logic_first_fails():
    lines = DAC.split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith("xlogic"))
    end = next(index for index in range(start + 1, len(lines)) if not lines[index].startswith("+"))
    rest = lines[:start] + lines[end:]
    first = next(index for index, line in enumerate(rest) if line.startswith("xbias"))
    reordered = "\n".join(rest[:first] + lines[start:end] + rest[first:])
    with pytest.raises(DeckError, match="kalora_logic"):
        check_draw_order(search_text(), whole_deck_text("header.spice", "cells.spice"), reordered)


def test_header_with_an_instance_fails():
    header = ".lib models.lib mos_tt\nxstray a 0 0 0 sg13_hv_nmos w=1u l=1u\n"
    with pytest.raises(DeckError, match="the header"):
        check_draw_order(search_text(), whole_deck_text("header.spice", "cells.spice"), DAC,
                         [("the header", header)])


def test_whole_deck_with_a_kit_device_beside_the_dac_fails():
    whole = whole_deck_text("header.spice", "cells.spice").replace(
        "xdac ", "xr_refh refh_source vrefh 0 rppd w=4u l=1u\nxdac ", 1)
    with pytest.raises(DeckError, match="rppd kalora_dac"):
        check_draw_order(search_text(), whole, DAC)

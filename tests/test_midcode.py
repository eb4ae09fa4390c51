import re

import pytest

from kalora.blocks import BufferBlock
from kalora.midcode import WholeDac
from kalora.session import SpiceError


class FakeSpice:
    """Records commands and answers v(vout) or vout_mean with a fixed level."""

    def __init__(self, printed=(), level=0.7615):
        self.commands = []
        self.printed = list(printed)
        self.level = level

    def command(self, text):
        self.commands.append(text)
        return self.printed

    def value(self, expression):
        return self.level


def trim_levels(text):
    return {int(bit): float(level) for bit, level in re.findall(r"alter vtrim(\d) dc=(\S+)", text)}


LEVELS = {"tap_out": 0.7619, "trim_lo": 0.25, "trim_hi": 0.282}


def test_search_sets_the_trim_pins_of_the_code():
    spice = FakeSpice()
    search = BufferBlock(spice, 1.2, ".")
    search.conditions(27.0, 3.3, LEVELS)

    assert search(37) == pytest.approx(0.7615)
    levels = trim_levels(spice.commands[-1])
    assert levels == {0: 1.2, 1: 0, 2: 1.2, 3: 0, 4: 0, 5: 1.2}
    assert spice.commands[-1].rstrip().endswith("op")
    assert search.count == 1


def test_conditions_move_every_supply_and_level_of_the_array():
    spice = FakeSpice()
    BufferBlock(spice, 1.32, ".").conditions(85.0, 3.6, LEVELS)
    text = spice.commands[-1]
    for line in ["option temp=85.0", "alter vdda dc=3.6", "alter vbias_supply dc=3.6", "alter vin dc=0.7619",
                 "alter vtrim_lo dc=0.25", "alter vtrim_hi dc=0.282"]:
        assert line in text.splitlines()


def test_transient_operating_point_fails_the_search():
    search = BufferBlock(FakeSpice(printed=["Note: Transient op started"]), 1.2, ".")
    search.conditions(27.0, 3.3, LEVELS)
    with pytest.raises(SpiceError, match="trim code 32"):
        search(32)


def pwl_levels(text):
    """Trim pin levels before and after the code change, by bit."""
    found = re.findall(r"alter @vtrim(\d)\[pwl\] = \[ 0 (\S+) \S+ \S+ \S+ (\S+) \]", text)
    return {int(bit): (float(before), float(after)) for bit, before, after in found}


def test_whole_circuit_runs_both_codes_in_one_transient():
    spice = FakeSpice()
    dac = WholeDac(spice, 1.08)

    assert dac(32, 37, 2e-3) == (pytest.approx(0.7615), pytest.approx(0.7615))
    text = "\n".join(spice.commands[1:])
    assert pwl_levels(text) == {0: (0, 1.08), 1: (0, 0), 2: (0, 1.08), 3: (0, 0), 4: (0, 0), 5: (1.08, 1.08)}
    assert len(re.findall(r"^tran ", text, re.M)) == 1
    assert "let vout_ideal = 0.762" in text
    assert "let vout_tolerance = 0.002" in text
    assert "ERROR: static code check failed" in text
    assert dac.count == 1


def test_transient_operating_point_fails_the_whole_circuit():
    dac = WholeDac(FakeSpice(printed=["Transient op started"]), 1.2)
    with pytest.raises(SpiceError):
        dac(32, 31, 2e-3)

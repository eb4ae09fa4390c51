import re

import pytest

from kalora.blocks import BufferBlock
from kalora.midcode import WholeDac
from kalora.session import SpiceError


class FakeSpice:
    """Records commands and answers v(vout) or vout_mean with a fixed level, and each trim
    bit at its rail for the pins last set, or stuck at stuck_volts."""

    def __init__(self, printed=(), level=0.7615, vdd=3.3, stuck=None, stuck_volts=1.6):
        self.commands = []
        self.printed = list(printed)
        self.level = level
        self.vdd = vdd
        self.stuck = stuck
        self.stuck_volts = stuck_volts
        self.pins = {}

    def bit_level(self, name):
        match = re.fullmatch(r"v\((?:xdac\.)?xtrim\.s(\d)(n?)\)|bit(\d)(n?)_(first|second)", name)
        if name == self.stuck:
            return self.stuck_volts
        bit = int(match[1] or match[3])
        complement = (match[2] or match[4]) == "n"
        window = 0 if match[5] == "first" else 1
        high = self.pins.get(bit, (0, 0))[window] > 0
        return self.vdd if high != complement else 0.0

    def command(self, text):
        self.commands.append(text)
        for bit, level in re.findall(r"alter vtrim(\d) dc=(\S+)", text):
            self.pins[int(bit)] = (float(level), float(level))
        for bit, before, after in re.findall(r"alter @vtrim(\d)\[pwl\] = \[ 0 (\S+) \S+ \S+ \S+ (\S+) \]", text):
            self.pins[int(bit)] = (float(before), float(after))
        if not text.startswith("print "):
            return self.printed
        names = text.split()[1:]
        return [f"{name} = {self.level if 'xtrim' not in name and 'bit' not in name else self.bit_level(name)!r}"
                for name in names]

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
    solved = next(text for text in spice.commands if text.rstrip().endswith("op"))
    assert trim_levels(solved) == {0: 1.2, 1: 0, 2: 1.2, 3: 0, 4: 0, 5: 1.2}
    assert search.count == 1


@pytest.mark.parametrize("stuck, volts", [("v(xtrim.s2)", 2.5), ("v(xtrim.s1)", 0.2), ("v(xtrim.s5n)", 0.15)])
def test_search_fails_on_a_trim_bit_off_its_rail(stuck, volts):
    search = BufferBlock(FakeSpice(stuck=stuck, stuck_volts=volts), 1.2, ".")
    search.conditions(27.0, 3.3, LEVELS)
    with pytest.raises(SpiceError, match=re.escape(stuck)):
        search(37)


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


def test_whole_circuit_runs_each_trim_code_in_a_transient_of_its_own():
    spice = FakeSpice(vdd=3.0)
    dac = WholeDac(spice, 1.08, 3.0)

    assert dac(32, 37, 2e-3) == (pytest.approx(0.7615), pytest.approx(0.7615))
    text = "\n".join(spice.commands[1:])
    assert len(re.findall(r"^tran ", text, re.M)) == 2
    transients = re.split(r"^tran ", text, flags=re.M)
    assert pwl_levels(transients[0]) == {0: (0, 0), 1: (0, 0), 2: (0, 0), 3: (0, 0), 4: (0, 0),
                                                  5: (1.08, 1.08)}
    assert pwl_levels(transients[1]) == {0: (1.08, 1.08), 1: (0, 0), 2: (1.08, 1.08), 3: (0, 0),
                                                  4: (0, 0), 5: (1.08, 1.08)}
    assert "let vout_ideal = 0.762" in text
    assert "let vout_tolerance = 0.017" in text and "let vout_tolerance = 0.002" in text
    assert "ERROR: static code check failed" in text
    assert "meas tran bit5n_first find v(xdac.xtrim.s5n) at=2.499e-06" in text
    assert "meas tran bit0_second find v(xdac.xtrim.s0) at=3.999e-06" in text
    assert dac.count == 2


@pytest.mark.parametrize("stuck, code", [("bit0_second", 32), ("bit5n_first", 32)])
def test_whole_circuit_fails_on_a_trim_bit_off_its_rail(stuck, code):
    dac = WholeDac(FakeSpice(vdd=3.0, stuck=stuck), 1.08, 3.0)
    with pytest.raises(SpiceError, match=f"trim code {code}"):
        dac(32, 37, 2e-3)


def test_transient_operating_point_fails_the_whole_circuit():
    dac = WholeDac(FakeSpice(printed=["Transient op started"]), 1.2, 3.3)
    with pytest.raises(SpiceError):
        dac(32, 31, 2e-3)

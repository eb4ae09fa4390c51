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
        match = re.fullmatch(r"v\((?:xdac\.)?xtrim\.s(\d)(n?)\)(?:\[1\])?|bit(\d)(n?)_read", name)
        if name == self.stuck:
            return self.stuck_volts
        bit = int(match[1] or match[3])
        complement = (match[2] or match[4]) == "n"
        high = self.pins.get(bit, 0) > 0
        return self.vdd if high != complement else 0.0

    def command(self, text):
        self.commands.append(text)
        for bit, level in re.findall(r"alter vtrim(\d) dc=(\S+)", text):
            self.pins[int(bit)] = float(level)
        if not text.startswith("print "):
            return self.printed
        names = text.split()[1:]
        return [f"{name} = {self.answer(name)!r}" for name in names]

    def answer(self, name):
        if name.startswith("length("):
            return 2.0
        return self.level if "xtrim" not in name and "bit" not in name else self.bit_level(name)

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


def test_search_reaches_another_temperature_from_27_c():
    spice = FakeSpice()
    search = BufferBlock(spice, 1.2, ".")
    search.conditions(-20.0, 3.3, LEVELS)

    assert search(29) == pytest.approx(0.7615)
    solved = next(text for text in spice.commands if "dc temp" in text)
    assert solved.splitlines()[-1] == "dc temp 27 -20 -47"
    assert trim_levels(solved) == {0: 1.2, 1: 0, 2: 1.2, 3: 1.2, 4: 1.2, 5: 0}
    assert any(text.startswith("print v(vout)[1] ") for text in spice.commands)
    assert not any(text.rstrip().endswith("\nop") or text == "op" for text in spice.commands)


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


def test_whole_circuit_runs_the_trim_code_from_its_own_operating_point():
    spice = FakeSpice(vdd=3.0)
    dac = WholeDac(spice, 1.08, 3.0)

    assert dac(37, 2e-3) == pytest.approx(0.7615)
    text = "\n".join(spice.commands[1:])
    assert len(re.findall(r"^tran ", text, re.M)) == 1
    assert "tran 1e-07 2.5e-06 0 2e-08" in text.splitlines()
    # the pins hold the code from the operating point on, with no waveform to change it
    assert trim_levels(text) == {0: 1.08, 1: 0, 2: 1.08, 3: 0, 4: 0, 5: 1.08}
    assert "[pwl]" not in text
    assert "let vout_ideal = 0.762" in text
    assert "let vout_tolerance = 0.002" in text
    assert "ERROR: static code check failed" in text
    assert "meas tran vout_mean avg v(vout) from=2.3e-06 to=2.5e-06" in text
    assert "meas tran bit5n_read find v(xdac.xtrim.s5n) at=2.499e-06" in text
    assert dac.count == 1


@pytest.mark.parametrize("stuck", ["bit0_read", "bit5n_read"])
def test_whole_circuit_fails_on_a_trim_bit_off_its_rail(stuck):
    dac = WholeDac(FakeSpice(vdd=3.0, stuck=stuck), 1.08, 3.0)
    with pytest.raises(SpiceError, match="trim code 37"):
        dac(37, 2e-3)


def test_transient_operating_point_fails_the_whole_circuit():
    dac = WholeDac(FakeSpice(printed=["Transient op started"]), 1.2, 3.3)
    with pytest.raises(SpiceError):
        dac(31, 2e-3)

"""Mid-code bench: the production trim on operating points of the blocks, confirmed on the whole DAC."""

import os
import sys
from pathlib import Path

from .blocks import (SEARCH_SCHEMATICS, ArrayBlock, BufferBlock, array_deck_text, buffer_deck_text,
                     check_block_order, line_resistance)
from .search import (FALLBACK, SOLVER, AgreementError, DeckError, check_agreement, check_draw_order, check_trim_bits,
                     trim_bit_nodes, trim_pins)
from .session import Session, SpiceError, print_values
from .trim import TrimError, find_trim

IDEAL = 0.762
UNTRIMMED_CODE = 32
MIDCODE = 512
TRIM_TEMP, TRIM_VDD = 27.0, 3.3
DRIFT_POINTS = ((-20.0, None), (85.0, None), (None, 3.0), (None, 3.6))
PROBE_WINDOW = 2e-3
SETTLE = 2.5e-6
AVERAGE = 0.2e-6
ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BENCHES = ROOT / "benches"
DAC = ROOT / "spice/kalora_dac.spice"
WHOLE_SCHEMATICS = SEARCH_SCHEMATICS + ["build/logic/kalora_logic.spice"]
TRIM_INSTANCE = "xdac.xtrim"

# Only settled levels are read from the transient, so its print step may be coarse
# (100 ns). The internal step is held to 20 ns: at 78 ns the 4 us transient of mismatch
# sample 3 at trim code 28 crawled after 3.5 us, and at 20 ns it ran to 4 us in 3
# minutes, though the 4 us transients of samples 4 and 9 still ran more than 10 minutes
# at 20 ns. Ending at SETTLE, the runs of samples 3, 4 and 9 took 87 to 99 CPU seconds.
# trtol stays at its default, because trtol 30 stopped one mismatch sample's code load on
# the extracted array with "timestep too small".
TRAN_STEP = 100e-9
TRAN_MAX_STEP = 20e-9
TRAN_SOLVER = "option trtol=7"



def whole_deck_text(header, netlist):
    fixture = (BENCHES / "dac_fixture.inc").read_text()
    return "\n".join([
        "* Kalora mid-code, whole circuit",
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / path}" for path in WHOLE_SCHEMATICS),
        f".include {KIT_CELLS}",
        f".param trim_code={UNTRIMMED_CODE}",
        fixture.replace(".include ../spice/", f".include {ROOT / 'spice'}/"),
        "vdda vdda 0 {vdd}",
        (BENCHES / "midscale_codes.inc").read_text(),
        ".end", ""])


class WholeDac:
    """VOUT at code 512 on the whole DAC at one trim code, clocked in from reset at the corner.

    The transient starts from the operating point at its trim code, as a trimmed part starts,
    so only the code load settles in it: the trim DAC's 10 pF across about 2 MOhm of string
    would take tens of microseconds to follow a code changed during the run. VOUT is read
    over the AVERAGE before SETTLE, where the lines and trim bits are checked too.
    """

    def __init__(self, spice, vddd, vdd):
        self.spice = spice
        self.spice.command(f"{SOLVER}\n{TRAN_SOLVER}")
        self.vddd, self.vdd = vddd, vdd
        self.bits = trim_bit_nodes(TRIM_INSTANCE)
        self.check = (BENCHES / "static_check.inc").read_text()
        self.save = (BENCHES / "static_save.inc").read_text()
        self.count = 0

    def bit_measures(self, time):
        """meas lines for every trim bit and complement at a time, and their names by node."""
        lines, names = [], {}
        for bit, pair in self.bits.items():
            for node, suffix in zip(pair, ("", "n")):
                names[node] = f"bit{bit}{suffix}_read"
                lines.append(f"meas tran {names[node]} find {node} at={time:g}")
        return lines, names

    def __call__(self, code, tolerance):
        """Mean VOUT at the trim code; the lines, VOUT and the trim bits are checked at SETTLE."""
        bits, names = self.bit_measures(SETTLE - 1e-9)
        # the pins' DC values, which the operating point and the transient both take
        lines = [*trim_pins(code, self.vddd), self.save, f"tran {TRAN_STEP:g} {SETTLE:g} 0 {TRAN_MAX_STEP:g}",
                 f"let check_time = {SETTLE - 1e-9:g}", "let selected_row = 16", "let selected_column = 0",
                 f"let vout_ideal = {IDEAL}", f"let vout_tolerance = {tolerance}", self.check,
                 f"meas tran vout_mean avg v(vout) from={SETTLE - AVERAGE:g} to={SETTLE:g}", *bits]
        self.count += 1
        printed = self.spice.command("\n".join(lines))
        fallback = FALLBACK.search("\n".join(printed))
        if fallback:
            raise SpiceError(f"initial operating point at trim code {code} did not converge ({fallback[0].strip()})")
        values = print_values(self.spice, list(names.values()))
        check_trim_bits({node: values[name] for node, name in names.items()}, TRIM_INSTANCE, code, self.vdd,
                        f"the whole circuit at trim code {code}")
        return self.spice.value("vout_mean")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    try:
        # decks
        high_ohms, low_ohms = line_resistance(header, folder)
        print(f"shifter output: {high_ohms:.1f} Ohm high, {low_ohms:.1f} Ohm low")
        array_text = array_deck_text(header, netlist, high_ohms, low_ohms)
        buffer_text = buffer_deck_text(header, netlist)
        whole_text = whole_deck_text(header, netlist)
        check_block_order(buffer_text, array_text)
        check_draw_order(array_text, whole_text, DAC.read_text(),
                         [("the header", Path(header).read_text()), ("the netlist", Path(netlist).read_text())])
        for name, text in (("midcode_array.sp", array_text), ("midcode_buffer.sp", buffer_text),
                           ("midcode_whole.sp", whole_text)):
            (folder / name).write_text(text)

        # TAP_OUT and the trim taps at code 512, at 27 C and 3.3 V, at the corner and at
        # the drift points
        points = [(TRIM_TEMP, TRIM_VDD), (temp, vdd)]
        if corner == "typical":
            points += [(temp if point_temp is None else point_temp, vdd if point_vdd is None else point_vdd)
                       for point_temp, point_vdd in DRIFT_POINTS]
        levels = {}
        with Session(folder / "midcode_array.sp", folder, log="array.log") as spice:
            array = ArrayBlock(spice, high_ohms, low_ohms, taps=False)
            for point in dict.fromkeys(points):
                array.conditions(*point)
                levels[point] = array.select(MIDCODE)

        with Session(folder / "midcode_buffer.sp", folder, log="search.log") as spice:
            search = BufferBlock(spice, vddd, folder)

            # production trim
            search.conditions(TRIM_TEMP, TRIM_VDD, levels[TRIM_TEMP, TRIM_VDD])
            result = find_trim(search, IDEAL, rising=True)
            for code, value in sorted(result.probes.items()):
                print(f"probe code {code}: {value:.6f} V")

            # untrimmed and trimmed at the corner; the trimmed output is held to the whole circuit's
            if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
                search_untrimmed, search_trimmed = result.probes[UNTRIMMED_CODE], result.vout
            else:
                search.conditions(temp, vdd, levels[temp, vdd])
                search_untrimmed, search_trimmed = search(UNTRIMMED_CODE), search(result.code)
            untrimmed = search_untrimmed - IDEAL
            print(f"search decks at {temp:g} C, {vdd:g} V: {untrimmed * 1e3:.4f} mV untrimmed, "
                  f"{(search_trimmed - IDEAL) * 1e3:.4f} mV at trim code {result.code}")

            # drift of the trimmed part over the ranges
            drift = []
            for point in points[2:]:
                search.conditions(*point, levels[point])
                value = search(result.code) - IDEAL
                print(f"error at {point[0]:g} C, {point[1]:g} V: {value * 1e3:.4f} mV")
                drift.append(value)

        # whole circuit at the corner
        with Session(folder / "midcode_whole.sp", folder, log="whole.log") as spice:
            dac = WholeDac(spice, vddd, vdd)
            trimmed = dac(result.code, PROBE_WINDOW)
            error = trimmed - IDEAL

        agreement = check_agreement(search_trimmed, trimmed)
    except (SpiceError, TrimError, DeckError, AgreementError, OSError) as failure:
        print(f"midcode: {failure}", file=sys.stderr)
        return 1

    print(f"trim_code = {result.code}")
    print(f"trim_residual_mv = {result.residual * 1e3:.4f}")
    print(f"error_mv = {error * 1e3:.4f}")
    print(f"untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"sample_agreement_mv = {agreement * 1e3:.4f}")
    if corner == "typical":
        worst = max([error, *drift], key=abs)
        print(f"drift_error_mv = {worst * 1e3:.4f}")
    print(f"operating_points = {array.count + search.count}")
    print(f"whole_transients = {dac.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

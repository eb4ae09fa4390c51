"""Mid-code bench: the production trim on operating points, confirmed on the whole DAC."""

import os
import sys
from pathlib import Path

from .search import (FALLBACK, PROBE_AMPS, SOLVER, AgreementError, DeckError, LineDrive, check_agreement,
                     check_draw_order, driver_probe_text, operating_point, output_stage, search_deck_text,
                     supplies, trim_pins)
from .session import Session, SpiceError
from .trim import TrimError, find_trim

IDEAL = 0.762
UNTRIMMED_CODE = 32
TRIM_TEMP, TRIM_VDD = 27.0, 3.3
DRIFT_POINTS = ((-20.0, None), (85.0, None), (None, 3.0), (None, 3.6))
PROBE_WINDOW = 2e-3
SETTLE = 2.5e-6
TRIM_SETTLE = 1.5e-6
TRIM_EDGE = 10e-9
AVERAGE = 0.2e-6
ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BENCHES = ROOT / "benches"
SHIFTER = ROOT / "spice/kalora_level_shifter.spice"
DAC = ROOT / "spice/kalora_dac.spice"
# signoff's netlist holds the bench's one cell, the array, so the other blocks come from here
SEARCH_SCHEMATICS = ["spice/kalora_buffer.spice", "spice/kalora_bias.spice", "spice/kalora_level_shifter.spice"]
WHOLE_SCHEMATICS = SEARCH_SCHEMATICS + ["build/logic/kalora_logic.spice"]

# Only settled levels are read from the transients, so their time steps may be coarse
# (100 ns). trtol stays at its default, because trtol 30 stopped one mismatch sample's
# code load on the extracted array with "timestep too small".
TRAN_STEP = 100e-9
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


def line_resistance(header, folder):
    """On-resistance of the shifter's output devices at the corner, pull-up and pull-down."""
    deck = folder / "line_drive.sp"
    deck.write_text(driver_probe_text(header, output_stage(SHIFTER.read_text())))
    with Session(deck, folder, log="line_drive.log") as spice:
        spice.command(f"op\nlet high_ohms = (v(vdda) - v(line_high)) / {PROBE_AMPS:g}\n"
                      f"let low_ohms = v(line_low) / {PROBE_AMPS:g}")
        high, low = spice.value("high_ohms"), spice.value("low_ohms")
    for ohms in (high, low):
        if not 10 < ohms < 1e6:
            raise DeckError(f"shifter output resistance {ohms:g} Ohm is not plausible")
    return high, low


class SearchDeck:
    """VOUT at code 512 against the trim code, on operating points of the array, bias and buffer."""

    def __init__(self, spice, lines):
        self.spice = spice
        self.lines = lines
        # VOUT is all that the search reads; each operating point's plot then holds one
        # vector instead of every node's
        self.spice.command(f"{SOLVER}\nsave v(vout)")
        self.count = 0

    def conditions(self, temp, vdd, vddd):
        self.spice.command("\n".join([*supplies(temp, vdd), f"alter vlogic dc={vddd}",
                                       *self.lines.commands(vdd)]))
        self.vddd = vddd

    def __call__(self, code):
        operating_point(self.spice, trim_pins(code, self.vddd), f"the search deck at trim code {code}")
        self.count += 1
        return self.spice.value("v(vout)")


class WholeDac:
    """VOUT at code 512 on the whole DAC, clocked in from reset at the corner.

    One transient holds both trim codes: the untrimmed code from reset to SETTLE, then the
    trim pins move to the searched code and VOUT settles again for TRIM_SETTLE. A second
    transient would repeat the initial operating point and the code load.
    """

    def __init__(self, spice, vddd):
        self.spice = spice
        self.spice.command(f"{SOLVER}\n{TRAN_SOLVER}")
        self.vddd = vddd
        self.check = (BENCHES / "static_check.inc").read_text()
        self.save = (BENCHES / "static_save.inc").read_text()
        self.count = 0

    def trim_pins(self, first, second):
        """Trim pins at the first code, then at the second from SETTLE on."""
        lines = []
        for bit in range(6):
            before = self.vddd if first >> bit & 1 else 0
            after = self.vddd if second >> bit & 1 else 0
            lines.append(f"alter @vtrim{bit}[pwl] = [ 0 {before} {SETTLE:g} {before} "
                         f"{SETTLE + TRIM_EDGE:g} {after} ]")
        return lines

    def __call__(self, first, second, tolerance):
        """Mean VOUT at the end of each code's window; lines and VOUT are checked at the end."""
        end = SETTLE + TRIM_SETTLE
        lines = self.trim_pins(first, second)
        lines += [self.save, f"tran {TRAN_STEP:g} {end:g}"]
        lines += [f"let check_time = {end - 1e-9:g}", "let selected_row = 16", "let selected_column = 0",
                  f"let vout_ideal = {IDEAL}", f"let vout_tolerance = {tolerance}", self.check,
                  f"meas tran first_mean avg v(vout) from={SETTLE - AVERAGE:g} to={SETTLE:g}",
                  f"meas tran second_mean avg v(vout) from={end - AVERAGE:g} to={end:g}"]
        self.count += 1
        printed = self.spice.command("\n".join(lines))
        fallback = FALLBACK.search("\n".join(printed))
        if fallback:
            raise SpiceError(f"initial operating point at trim code {first} did not converge ({fallback[0].strip()})")
        return self.spice.value("first_mean"), self.spice.value("second_mean")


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
        search_text = search_deck_text(header, [netlist, *(ROOT / path for path in SEARCH_SCHEMATICS)],
                                       high_ohms, low_ohms)
        whole_text = whole_deck_text(header, netlist)
        check_draw_order(search_text, whole_text, DAC.read_text(),
                         [("the header", Path(header).read_text()), ("the netlist", Path(netlist).read_text())])
        search_file, whole_file = folder / "midcode_search.sp", folder / "midcode_whole.sp"
        search_file.write_text(search_text)
        whole_file.write_text(whole_text)

        with Session(search_file, folder, log="search.log") as spice:
            search = SearchDeck(spice, LineDrive(high_ohms, low_ohms))

            # production trim
            search.conditions(TRIM_TEMP, TRIM_VDD, vddd)
            result = find_trim(search, IDEAL, rising=True)
            for code, value in sorted(result.probes.items()):
                print(f"probe code {code}: {value:.6f} V")

            # untrimmed at the corner, for the agreement with the whole circuit
            if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
                search_untrimmed = result.probes[UNTRIMMED_CODE]
            else:
                search.conditions(temp, vdd, vddd)
                search_untrimmed = search(UNTRIMMED_CODE)
            print(f"search deck at {temp:g} C, {vdd:g} V: {(search_untrimmed - IDEAL) * 1e3:.4f} mV untrimmed")

            # drift of the trimmed part over the ranges
            drift = []
            if corner == "typical":
                for drift_temp, drift_vdd in DRIFT_POINTS:
                    point_temp = temp if drift_temp is None else drift_temp
                    point_vdd = vdd if drift_vdd is None else drift_vdd
                    search.conditions(point_temp, point_vdd, vddd)
                    value = search(result.code) - IDEAL
                    print(f"error at {point_temp:g} C, {point_vdd:g} V: {value * 1e3:.4f} mV")
                    drift.append(value)

        # whole circuit at the corner
        with Session(whole_file, folder, log="whole.log") as spice:
            dac = WholeDac(spice, vddd)
            untrimmed, trimmed = dac(UNTRIMMED_CODE, result.code, PROBE_WINDOW)
            untrimmed, error = untrimmed - IDEAL, trimmed - IDEAL

        agreement = check_agreement(search_untrimmed, untrimmed + IDEAL)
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
    print(f"operating_points = {search.count}")
    print(f"whole_transients = {dac.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

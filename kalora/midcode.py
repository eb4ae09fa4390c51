"""Mid-code bench: the production trim at 27 C and 3.3 V, then the output at the corner.

signoff runs this once for each corner and mismatch sample. Every measurement is a short
transient of the whole DAC in one ngspice session, so the sample's mismatch is kept: the
code is clocked in from reset, and the ROW and COL lines are checked before VOUT is read.
At the typical corner the trimmed part is also measured at both temperature ends and
both supply limits, which shows the drift of the trimmed offset.
"""

import os
import sys
from pathlib import Path

from .session import Session, SpiceError
from .trim import TrimError, find_trim

IDEAL = 0.762
UNTRIMMED_CODE = 32
TRIM_TEMP, TRIM_VDD = 27.0, 3.3
SETTLE = 2.5e-6
AVERAGE = 0.2e-6
ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
BENCHES = ROOT / "benches"
# signoff's netlist holds the bench's one cell, the array, so the other blocks come from here
SCHEMATICS = ["spice/kalora_buffer.spice", "spice/kalora_bias.spice", "spice/kalora_level_shifter.spice",
              "build/logic/kalora_logic.spice"]


def deck_text(header, netlist):
    fixture = (BENCHES / "dac_fixture.inc").read_text()
    return "\n".join([
        "* Kalora mid-code trim",
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / path}" for path in SCHEMATICS),
        f".include {KIT_CELLS}",
        f".param trim_code={UNTRIMMED_CODE}",
        fixture.replace(".include ../spice/", f".include {ROOT / 'spice'}/"),
        "vdda vdda 0 {vdd}",
        (BENCHES / "midscale_codes.inc").read_text(),
        ".end", ""])


class MidcodeDac:
    """VOUT at code 512 against the trim code, in one ngspice session."""

    def __init__(self, spice):
        self.spice = spice
        self.check = (BENCHES / "static_check.inc").read_text()
        self.save = (BENCHES / "static_save.inc").read_text()
        self.count = 0

    def conditions(self, temp, vdd, vddd):
        self.spice.command(f"option temp={temp}\nalter vdda dc={vdd}\nalter vddd dc={vddd}")
        self.vdd = vdd
        self.vddd = vddd

    def __call__(self, code, tolerance=0.02):
        lines = [f"alter vtrim{bit} dc={self.vddd if code >> bit & 1 else 0}" for bit in range(6)]
        lines += [self.save, f"tran 10n {SETTLE:g}"]
        lines += [f"let check_time = {SETTLE - 1e-9:g}", "let selected_row = 16", "let selected_column = 0",
                  f"let vout_ideal = {IDEAL}", f"let vout_tolerance = {tolerance}", self.check,
                  f"meas tran vout_mean avg v(vout) from={SETTLE - AVERAGE:g} to={SETTLE:g}"]
        self.count += 1
        self.spice.command("\n".join(lines))
        return self.spice.value("vout_mean")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    deck = folder / "midcode.sp"
    deck.write_text(deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))

    try:
        with Session(deck, folder) as spice:
            dac = MidcodeDac(spice)

            # production trim
            dac.conditions(TRIM_TEMP, TRIM_VDD, vddd)
            result = find_trim(dac, IDEAL, rising=True)
            for code, value in sorted(result.probes.items()):
                print(f"probe code {code}: {value:.6f} V")

            # at the corner; at the trim conditions the search has measured both already
            if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
                error = result.vout - IDEAL
                untrimmed = result.probes[UNTRIMMED_CODE] - IDEAL
            else:
                dac.conditions(temp, vdd, vddd)
                error = dac(result.code, tolerance=0.002) - IDEAL
                untrimmed = dac(UNTRIMMED_CODE) - IDEAL
            print(f"trim_code = {result.code}")
            print(f"trim_residual_mv = {result.residual * 1e3:.4f}")
            print(f"error_mv = {error * 1e3:.4f}")
            print(f"untrimmed_mv = {untrimmed * 1e3:.4f}")

            # drift of the trimmed part over the ranges
            if corner == "typical":
                worst = error
                for drift_temp, drift_vdd in ((-20, vdd), (85, vdd), (temp, 3.0), (temp, 3.6)):
                    dac.conditions(drift_temp, drift_vdd, vddd)
                    value = dac(result.code, tolerance=0.002) - IDEAL
                    print(f"error at {drift_temp} C, {drift_vdd} V: {value * 1e3:.4f} mV")
                    worst = value if abs(value) > abs(worst) else worst
                print(f"drift_error_mv = {worst * 1e3:.4f}")
            print(f"transients = {dac.count}")
    except (SpiceError, TrimError) as error:
        print(f"midcode: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

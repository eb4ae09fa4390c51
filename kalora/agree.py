"""Agreement bench: the behavioural model against the joined array, bias and buffer at 33 codes."""

import sys
from pathlib import Path

from .blocks import (IDEAL_MIDCODE, TRIM_INSTANCE, TRIM_TEMP, TRIM_VDD, build_model, check_leading,
                     conditions_from_environment, joined_deck_text, line_ohms)
from .model import MIDCODE
from .model_bench import FAILURES
from .search import (SOLVER, LineDrive, check_preambles, check_trim_bits, operating_point, supplies, trim_bit_nodes,
                     trim_pins)
from .session import Session, print_values
from .trim import find_trim

CODES = (0, *range(32, 1024, 32), 1023)

# The decks agree to well under a microvolt, so VOUT is printed with 12 digits, whatever
# the run's init file sets (a plain print gives 7, only 1 uV above 1 V).
PRINT_DIGITS = 12


class JoinedDeck:
    """VOUT of the joined deck at a code and a trim code, one operating point each."""

    def __init__(self, spice, high_ohms, low_ohms, vddd):
        self.spice = spice
        self.lines = LineDrive(high_ohms, low_ohms)
        self.vddd = vddd
        self.bits = [node for pair in trim_bit_nodes(TRIM_INSTANCE).values() for node in pair]
        self.spice.command(f"{SOLVER}\nset numdgt={PRINT_DIGITS}\nsave v(vout) {' '.join(self.bits)}")
        self.count = 0

    def conditions(self, temp, vdd):
        self.spice.command("\n".join(supplies(temp, vdd)))
        self.vdd = vdd

    def output(self, code, trim_code):
        what = f"the joined deck at code {code}, trim code {trim_code}"
        lines = [*self.lines.commands(self.vdd, code), *trim_pins(trim_code, self.vddd)]
        operating_point(self.spice, lines, what)
        self.count += 1
        values = print_values(self.spice, ["v(vout)", *self.bits])
        check_trim_bits(values, TRIM_INSTANCE, trim_code, self.vdd, what)
        return values["v(vout)"]


def joined_outputs(run, high_ohms, low_ohms):
    """The production trim on the joined deck at 27 C and 3.3 V, then VOUT at every code at the run's conditions."""
    folder = run["folder"]
    text = joined_deck_text(run["header"], run["netlist"], high_ohms, low_ohms)
    check_preambles([("the header", Path(run["header"]).read_text()),
                     ("the netlist", Path(run["netlist"]).read_text())])
    check_leading(text, "joined deck")
    (folder / "agree_joined.sp").write_text(text)

    with Session(folder / "agree_joined.sp", folder, log="agree_joined.log") as spice:
        joined = JoinedDeck(spice, high_ohms, low_ohms, run["vddd"])
        joined.conditions(TRIM_TEMP, TRIM_VDD)
        trim = find_trim(lambda trim_code: joined.output(MIDCODE, trim_code), IDEAL_MIDCODE, rising=True)

        # the trim's verification is code 512 where the run is at the trim conditions
        outputs = {}
        if (run["temp"], run["vdd"]) == (TRIM_TEMP, TRIM_VDD):
            outputs[MIDCODE] = trim.vout
        else:
            joined.conditions(run["temp"], run["vdd"])
        for code in CODES:
            if code not in outputs:
                outputs[code] = joined.output(code, trim.code)
    return trim, outputs, joined.count


def main():
    run = conditions_from_environment()
    try:
        high_ohms, low_ohms = line_ohms(run)
        trim, transistors, operating_points = joined_outputs(run, high_ohms, low_ohms)
        model = build_model(run, high_ohms, low_ohms, tap=False, trim_code=trim.code, trim_figures=False)
    except FAILURES as failure:
        print(f"agree: {failure}", file=sys.stderr)
        return 1

    errors = {code: (model.result.vout_v[code] - transistors[code]) * 1e3 for code in CODES}
    print(f"trim_code = {trim.code}")
    if model.nearest_trim_code != trim.code:
        print(f"block_trim_code = {model.nearest_trim_code}")
    print(f"trim_residual_mv = {trim.residual * 1e3:.4f}")
    for code, error in errors.items():
        print(f"error_mv_{code} = {error:.6f}")
    print(f"max_error_mv = {max(abs(error) for error in errors.values()):.6f}")
    print(f"operating_points = {operating_points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

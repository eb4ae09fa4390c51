"""Deck parts of the block simulations: draw order, line drivers and the checked operating point."""

import re

from .session import SpiceError

LINES = 32
LEADING_BLOCKS = ("kalora_bias", "kalora_buffer", "kalora_trim_dac", "kalora_array")
KIT_MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
PROBE_AMPS = 1e-6
TRIM_BITS = 6


# Newton from the initial guess never converges on the array, so the decks go straight
# to gmin stepping. A fall-back to a transient operating point is not trusted. Gmin
# steps at most 4 apart: with steps of 20 and of 10 the buffer deck of mismatch sample 6
# at -20 C failed every gmin stepping at trim code 24, and with 4 it converged (that of
# sample 9 at -20 C and code 29 failed with 4; the buffer deck now reaches -20 C from
# 27 C, see BufferBlock.output).
SOLVER = "option noopiter gminfactor=4"
FALLBACK = re.compile(r"transient op", re.I)


class DeckError(Exception):
    """A deck cannot be built as the bench needs it."""


class AgreementError(Exception):
    """The search deck and the whole circuit do not hold the same sample."""


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise DeckError(f"continuation with nothing to continue: {stripped[:60]}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def element_lines(text, inside=None):
    """Element lines as lists of words, at the top level or inside one subcircuit."""
    found = []
    depth = 0
    current = None
    seen = inside is None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            current = words[1].lower() if depth == 1 else current
            seen = seen or current == inside
            continue
        if keyword == ".ends":
            depth -= 1
            if depth < 0:
                raise DeckError(".ends without .subckt")
            current = None if depth == 0 else current
            continue
        if keyword.startswith("."):
            continue
        wanted = depth == 0 if inside is None else (depth == 1 and current == inside)
        if wanted:
            found.append(words)
    if inside is not None and not seen:
        raise DeckError(f"no subcircuit {inside}")
    return found


def instance_cell(words):
    """The subcircuit or kit cell of an X line: its last word that is not a parameter."""
    return [word for word in words[1:] if "=" not in word][-1].lower()


def elements(text, inside=None):
    """Element lines, as (name, subcircuit or None), at the top level or inside one subcircuit."""
    found = []
    for words in element_lines(text, inside):
        keyword = words[0].lower()
        found.append((keyword, instance_cell(words) if keyword.startswith("x") else None))
    return found


def subcircuit_ports(text):
    """Ports of every subcircuit that a text defines, by lower-case name."""
    ports = {}
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise DeckError(f"subcircuit without a name: {line[:60]}")
        ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


def leading_cells(text, inside=None, count=len(LEADING_BLOCKS)):
    """The subcircuits of the first instances, where a kit device would draw its mismatch."""
    cells = [cell for _, cell in elements(text, inside) if cell is not None]
    return tuple(cells[:count])


def check_preambles(preambles):
    """Fail unless every (name, text) included ahead of a deck's own lines holds definitions only."""
    for name, text in preambles:
        found = elements(text)
        if found:
            raise DeckError(f"{name} instantiates {found[0][0]} ahead of the deck's own blocks")


def check_draw_order(search_text, whole_text, dac_text, preambles=()):
    """Fail unless both decks expand the bias, buffer and array ahead of any other kit device.

    preambles are (name, text) of files that both decks include ahead of their own lines,
    which must hold definitions only.
    """
    check_preambles(preambles)
    search = leading_cells(search_text)
    if search != LEADING_BLOCKS:
        raise DeckError(f"search deck expands {' '.join(search)} first, not {' '.join(LEADING_BLOCKS)}")
    whole = [cell for _, cell in elements(whole_text) if cell is not None]
    if whole != ["kalora_dac"]:
        raise DeckError(f"whole-circuit deck instantiates {' '.join(whole) or 'nothing'}, not kalora_dac alone")
    inner = leading_cells(dac_text, "kalora_dac")
    if inner != LEADING_BLOCKS:
        raise DeckError(f"kalora_dac expands {' '.join(inner)} first, not {' '.join(LEADING_BLOCKS)}")


def output_stage(shifter_text):
    """The pull-up and pull-down devices that drive the level shifter's OUT, as instance texts."""
    stage = {}
    for line in logical_lines(shifter_text):
        words = line.split()
        if not words[0].lower().startswith("x") or words[1].upper() != "OUT":
            continue
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        sizes = " ".join(word for word in words if "=" in word)
        role = {"sg13_hv_pmos": "pull_up", "sg13_hv_nmos": "pull_down"}.get(model)
        if role is None or role in stage:
            raise DeckError(f"unexpected device on the shifter output: {line[:80]}")
        stage[role] = (model, sizes)
    if set(stage) != {"pull_up", "pull_down"}:
        raise DeckError("the shifter output needs exactly one hv pMOS pull-up and one hv nMOS pull-down")
    return stage


def driver_probe_text(header, stage):
    """Both output devices fully on, each with a small test current, for their on-resistance."""
    up_model, up_sizes = stage["pull_up"]
    down_model, down_sizes = stage["pull_down"]
    return "\n".join([
        "* Kalora level shifter output resistance",
        f".include {header}",
        "vdda vdda 0 {vdd}",
        f"xpull_up line_high 0 vdda vdda {up_model} {up_sizes}",
        f"xpull_down line_low vdda 0 0 {down_model} {down_sizes}",
        f"iprobe_high line_high 0 {PROBE_AMPS:g}",
        f"iprobe_low 0 line_low {PROBE_AMPS:g}",
        ".end", ""])


def code_lines(code):
    """Row and physical column of a code; odd rows of the folded string run right to left."""
    if not 0 <= code < LINES * LINES:
        raise DeckError(f"code {code} is outside 0 to {LINES * LINES - 1}")
    row, position = divmod(code, LINES)
    return row, position if row % 2 == 0 else LINES - 1 - position


def line_ties(selected_row, selected_column, high_ohms, low_ohms):
    """Row and column lines as the shifters hold them, each a source behind its driver's resistance."""
    lines = []
    for kind, selected in (("row", selected_row), ("col", selected_column)):
        for index in range(LINES):
            level, ohms = ("{vdd}", high_ohms) if index == selected else ("0", low_ohms)
            lines.append(f"v{kind}{index} {kind}{index}_drive 0 {level}")
            lines.append(f"r_{kind}{index} {kind}{index}_drive {kind}{index} {ohms:.6g}")
    return "\n".join(lines)


class LineDrive:
    """Moves the selected row and column of a deck built with line_ties, by alter."""

    def __init__(self, high_ohms, low_ohms, selected_row=16, selected_column=0):
        self.high_ohms, self.low_ohms = high_ohms, low_ohms
        self.selected = {"row": selected_row, "col": selected_column}

    def commands(self, vdd, code=None):
        """alter lines that select the code (or keep the present one) with the lines at vdd."""
        wanted = dict(zip(("row", "col"), code_lines(code))) if code is not None else dict(self.selected)
        lines = []
        for kind in ("row", "col"):
            old, new = self.selected[kind], wanted[kind]
            if old != new:
                lines += [f"alter v{kind}{old} dc=0", f"alter r_{kind}{old} = {self.low_ohms:.6g}"]
            lines += [f"alter v{kind}{new} dc={vdd}", f"alter r_{kind}{new} = {self.high_ohms:.6g}"]
        self.selected = wanted
        return lines


def trim_pins(code, vddd):
    """alter lines that set the six trim pins of the search and block decks to a code."""
    return [f"alter vtrim{bit} dc={vddd if code >> bit & 1 else 0}" for bit in range(6)]


def trim_bit_nodes(instance):
    """Each trim shifter's bit and complement inside a trim DAC instance, by bit."""
    return {bit: (f"v({instance}.s{bit})", f"v({instance}.s{bit}n)") for bit in range(TRIM_BITS)}


def check_trim_bits(values, instance, code, vdd, what):
    """Fail unless every bit and its complement sit at their rails for the trim code.

    values holds the printed nodes of trim_bit_nodes by name. High is above 0.9 VDDA and
    low below 0.1 V, as the static code check holds the row and column lines.
    """
    wrong = []
    for bit, (node, complement) in trim_bit_nodes(instance).items():
        high, low = (node, complement) if code >> bit & 1 else (complement, node)
        if values[high] < 0.9 * vdd:
            wrong.append(f"{high} at {values[high]:.4g} V")
        if values[low] > 0.1:
            wrong.append(f"{low} at {values[low]:.4g} V")
    if wrong:
        raise SpiceError(f"trim bits of {what} are off their rails: {', '.join(wrong)}")


def supplies(temp, vdd):
    """alter lines for a temperature and an analog rail, on every source that follows VDDA."""
    return [f"option temp={temp}", f"alter vdda dc={vdd}", f"alter vbias_supply dc={vdd}"]


def operating_point(spice, lines, what, analysis="op"):
    """Run alter lines and an operating point, or the DC sweep that leads to one; a transient
    operating point is a failure."""
    printed = spice.command("\n".join([*lines, analysis]))
    fallback = FALLBACK.search("\n".join(printed))
    if fallback:
        raise SpiceError(f"operating point of {what} did not converge ({fallback[0].strip()})")
    return printed


def check_agreement(search_volts, whole_volts, limit=0.1e-3):
    """Difference of the two decks' untrimmed output, whole minus search, or AgreementError."""
    for value in (search_volts, whole_volts):
        if value != value:
            raise AgreementError("untrimmed output is not a number")
    difference = whole_volts - search_volts
    if abs(difference) > limit:
        raise AgreementError(
            f"untrimmed mid-code error differs by {difference * 1e3:.4f} mV between the whole circuit "
            f"and the search deck, more than {limit * 1e3:g} mV; the decks do not hold one sample")
    return difference

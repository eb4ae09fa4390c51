"""Block simulations that feed the behavioural model: the array alone and the buffer alone.

Both decks expand the bias, buffer, trim DAC and array in the order of kalora_dac, so
that a seed gives every block the sample that it has in the whole circuit. The buffer
deck stops after the trim DAC, and the array deck carries the buffer unpowered so that
the trim DAC and the array still draw after it. The array deck's trim DAC is powered
from the bias at trim code 0, because its string loads the main string as it does in
the DAC. The agreement bench's joined deck holds all four, powered and in this order.
"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model import (CODES, LSB, MIDCODE, BufferParameters, LeakageParameters, StringParameters, TapParameters,
                    settling_seconds, tap_overshoot_volts, tap_peak_seconds, tap_time_constant_seconds,
                    thevenin_ohms, transfer)
from .model_fit import step_response, tap_response
from .search import (FALLBACK, LEADING_BLOCKS, LINES, PROBE_AMPS, SOLVER, DeckError, LineDrive, check_trim_bits,
                     code_lines, driver_probe_text, leading_cells, line_ties, logical_lines, operating_point,
                     output_stage, supplies, trim_bit_nodes, trim_pins)
from .session import Session, SpiceError, print_values
from .trim import find_trim, trim_at
from .trim_tree import idle_off_devices
from .waveform import WaveformError, read_columns

ROOT = Path(__file__).resolve().parent.parent
SHIFTER = ROOT / "spice/kalora_level_shifter.spice"
BUFFER = ROOT / "spice/kalora_buffer.spice"
TRIM_DAC = "spice/kalora_trim_dac.spice"
# signoff's netlist holds the bench's one cell, the array, so the other blocks come from here
SEARCH_SCHEMATICS = ["spice/kalora_buffer.spice", "spice/kalora_bias.spice", TRIM_DAC,
                     "spice/kalora_trim_shifter.spice", "spice/kalora_level_shifter.spice"]
TRIM_TEMP, TRIM_VDD = 27.0, 3.3
IDEAL_MIDCODE = 0.762
REFERENCE_OHMS = 10.0
TAPS = LINES * LINES
TRIM_INSTANCE = "xtrim"

# The array deck's trim string reaches TRIM_HI through rtrim_string. Released, it leaves
# 4 ppm of the string's loading (3.9 MOhm against 1 TOhm).
TIE_OHMS, RELEASED_OHMS = 1.0, 1e12

# ngspice prints 7 digits unless told, 0.1 uV at the buffer's output
PRINT_DIGITS = 12

# leakage is read at these codes against the same taps unselected
LEAK_CODES = (256, 512, 768)
BASELINE_CODE = 0
ROW_ZERO_BASELINE = 512

# buffer transfer and step; the sweep's last point, 1.2825 V, lies past code 1023's input
SWEEP = (0.245, 1.290, 0.0125)
STEP_LOW, STEP_HIGH = 0.25, 1.273
STEP_RISE, STEP_FALL, STEP_END = 0.3e-6, 2.3e-6, 4.3e-6
STEP_EDGE = 10e-9
STEP_SOURCE_OHMS = 1e3
STEP_TIME = 10e-9

# tap node: the array's lines switched from code 0 to 512 and a probe current into
# TAP_OUT, then steps of the buffer's input through the array's equivalent
TAP_CODES = (256, MIDCODE)
TAP_PROBE_AMPS = 2e-6
TAP_SWITCH, TAP_SWITCH_END, TAP_SWITCH_STEP = 20e-9, 1.2e-6, 10e-9
LINE_OFF_EDGE, LINE_ON_EDGE = 0.7e-9, 2.8e-9
TAP_RISE, TAP_FALL, TAP_END = 0.1e-6, 1.6e-6, 3.1e-6
TAP_UPPER_SHARE = 1 / 5
INPUT_SHARE = 0.1

PRINT_CHUNK = 100
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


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


def spice_number(text):
    """A SPICE number with its scale suffix, such as 2.8u or 100meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise DeckError(f"{text} is not a SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def input_gate_area(buffer_text):
    """Gate area of the input device on the buffer's INP, which sits on TAP_OUT (m2)."""
    area, depth, inside = 0.0, 0, False
    for line in logical_lines(buffer_text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            inside = depth == 1 and words[1].lower() == "kalora_buffer"
            continue
        if keyword == ".ends":
            depth -= 1
            inside = inside and depth > 0
            continue
        if not inside or depth != 1 or not keyword.startswith("x") or len(words) < 6:
            continue
        if words[2].upper() != "INP" or words[5].lower() != "sg13_hv_pmos":
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise DeckError(f"the input device has no w or l: {line[:80]}")
        area += spice_number(sizes["w"]) * spice_number(sizes["l"])
    if area <= 0:
        raise DeckError("no hv pMOS of kalora_buffer has its gate on INP")
    return area


def tap_names():
    """ngspice names of taps 0 to 1024: the pins at the ends, tap 32 feeds TRIM_HI."""
    names = ["v(vrefl)"]
    names += ["v(xarray.trim_hi_tap)" if k == 32 else f"v(xarray.tap{k})" for k in range(1, TAPS)]
    return names + ["v(vrefh)"]


def schematic_includes(netlist, trim_dac=None):
    """The netlist and the blocks' schematics; trim_dac takes the place of the trim DAC's."""
    paths = [ROOT / path if path != TRIM_DAC or trim_dac is None else trim_dac for path in SEARCH_SCHEMATICS]
    return [netlist, *paths]


def deck_head(title, header, netlist, trim_dac=None):
    return [f"* {title}", f".include {header}",
            *(f".include {path}" for path in schematic_includes(netlist, trim_dac)), ""]


def bias_instance():
    return "xbias ibias vbp vcp vbn vcn vdda 0 kalora_bias"


def buffer_instance(input_node, output_node="vout"):
    return f"xbuffer vdda 0 {input_node} {output_node} {output_node} trim_sel trim_mid vbp vcp vbn vcn kalora_buffer"


def trim_dac_instance(pins="trim0 trim1 trim2 trim3 trim4 trim5", top="trim_hi"):
    return (f"{TRIM_INSTANCE} {pins} trim_lo {top} trim_sel trim_mid vbp vcp vdda 0"
            "\n+ kalora_trim_dac")


def array_instance():
    rows = " ".join(f"row{index}" for index in range(LINES))
    columns = " ".join(f"col{index}" for index in range(LINES))
    return f"xarray vrefh vrefl {rows}\n+ {columns}\n+ tap_out trim_lo trim_hi 0 kalora_array"


def supply_lines():
    return ["vdda vdda 0 {vdd}", "vbias_supply bias_supply 0 {vdd}", "ibias bias_supply ibias 5u",
            "rbias_shunt bias_supply ibias 100meg"]


def trim_sources():
    return [f"vtrim{bit} trim{bit}_src 0 0\nrtrim{bit} trim{bit}_src trim{bit} 500" for bit in range(6)]


def reference_lines():
    return ["vrefh refh_source 0 1.274", f"rrefh refh_source vrefh {REFERENCE_OHMS:g}",
            "vrefl refl_source 0 0.25", f"rrefl refl_source vrefl {REFERENCE_OHMS:g}"]


def load_lines():
    return ["cload vout 0 50p", "rload vout 0 20k"]


def buffer_deck_text(header, netlist, trim_dac=None):
    step = (f"pwl(0 {STEP_LOW} {STEP_RISE:g} {STEP_LOW} {STEP_RISE + STEP_EDGE:g} {STEP_HIGH} "
            f"{STEP_FALL:g} {STEP_HIGH} {STEP_FALL + STEP_EDGE:g} {STEP_LOW})")
    return "\n".join([
        *deck_head("Kalora buffer block for the model", header, netlist, trim_dac),
        bias_instance(),
        buffer_instance("buffer_in"),
        trim_dac_instance(),
        "",
        *supply_lines(),
        "",
        "* input and trim references at the levels of the array deck",
        f"vin input 0 dc {IDEAL_MIDCODE} {step}",
        f"rin input tap_node {STEP_SOURCE_OHMS:g}",
        "* the array's equivalent for the tap steps, negligible until then",
        "cstring input tap_node 1e-18",
        "ctap tap_node 0 1e-18",
        "rswitch tap_node buffer_in 1e-3",
        "vtrim_lo trim_lo 0 0.25",
        "vtrim_hi trim_hi 0 0.282",
        *trim_sources(),
        "",
        *load_lines(),
        ".end", ""])


def array_deck_text(header, netlist, high_ohms, low_ohms):
    dead_buffer = " ".join(["0"] * 11)
    return "\n".join([
        *deck_head("Kalora array block for the model", header, netlist),
        "* buffer unpowered, only for the draw order",
        bias_instance(),
        f"xbuffer {dead_buffer} kalora_buffer",
        "* Unpowered, the trim DAC leaves its tree's inner nodes between off devices, and the",
        "* operating point fell back to a transient one at typical. It runs from the bias at",
        "* trim code 0 instead.",
        trim_dac_instance(pins=" ".join(["0"] * 6), top="trim_string_hi"),
        array_instance(),
        "",
        *supply_lines(),
        *reference_lines(),
        f"rtrim_string trim_string_hi trim_hi {TIE_OHMS:g}",
        "* probe current into TAP_OUT for the tap's resistance, zero until then",
        "itap 0 tap_out dc 0",
        line_ties(16, 0, high_ohms, low_ohms),
        ".end", ""])


def joined_deck_text(header, netlist, high_ohms, low_ohms):
    return "\n".join([
        *deck_head("Kalora array, bias, buffer and trim DAC joined at TAP_OUT and the trim taps", header, netlist),
        bias_instance(),
        buffer_instance("tap_out"),
        trim_dac_instance(),
        array_instance(),
        "",
        *supply_lines(),
        *reference_lines(),
        *trim_sources(),
        line_ties(16, 0, high_ohms, low_ohms),
        "",
        *load_lines(),
        ".end", ""])


def check_leading(text, deck, count=len(LEADING_BLOCKS)):
    """Fail unless a deck expands the first count of the bias, buffer, trim DAC and array, in that order, first."""
    found = leading_cells(text, count=count)
    if found != LEADING_BLOCKS[:count]:
        raise DeckError(f"{deck} expands {' '.join(found)} first, not {' '.join(LEADING_BLOCKS[:count])}")


def check_block_order(buffer_text, array_text):
    """Fail unless the block decks draw the bias, buffer, trim DAC and array as kalora_dac does."""
    check_leading(buffer_text, "buffer deck", count=3)
    check_leading(array_text, "array deck")


def print_vector(spice, names):
    """Values of many vectors of a one-point plot, in the order named."""
    values = print_values(spice, names, chunk=PRINT_CHUNK)
    return np.array([values[name] for name in names])


class ArrayBlock:
    """The extracted array with its lines driven as the shifters drive them."""

    def __init__(self, spice, high_ohms, low_ohms, taps=True):
        self.spice = spice
        self.lines = LineDrive(high_ohms, low_ohms)
        self.names = tap_names() if taps else []
        self.bits = [node for pair in trim_bit_nodes(TRIM_INSTANCE).values() for node in pair]
        self.spice.command(f"{SOLVER}\nset numdgt={PRINT_DIGITS}")
        for start in range(0, len(self.names), PRINT_CHUNK):
            self.spice.command("save " + " ".join(self.names[start:start + PRINT_CHUNK]))
        self.spice.command("save v(tap_out) v(trim_lo) v(trim_hi) i(vrefh) " + " ".join(self.bits))
        self.count = 0

    def conditions(self, temp, vdd):
        self.spice.command("\n".join(supplies(temp, vdd)))
        self.vdd = vdd

    def select(self, code, trim_string=True):
        """Taps 0 to 1024, the trim references, TAP_OUT and the string current at a code.
        Without trim_string the trim string's top end is released for this operating point."""
        lines = self.lines.commands(self.vdd, code)
        if not trim_string:
            lines.append(f"alter rtrim_string = {RELEASED_OHMS:g}")
        what = f"the array at code {code}" + ("" if trim_string else " with the trim string released")
        operating_point(self.spice, lines, what)
        self.count += 1
        taps = print_vector(self.spice, self.names) if self.names else None
        tap_out, trim_lo, trim_hi, current = print_vector(
            self.spice, ["v(tap_out)", "v(trim_lo)", "v(trim_hi)", "i(vrefh)"])
        check_trim_bits(print_values(self.spice, self.bits), TRIM_INSTANCE, 0, self.vdd, what)
        if not trim_string:
            self.spice.command(f"alter rtrim_string = {TIE_OHMS:g}")
        return {"taps": taps, "tap_out": tap_out, "trim_lo": trim_lo, "trim_hi": trim_hi, "current": -current}

    def tap_ohms(self, code, unloaded):
        """Resistance into TAP_OUT at a code, from a probe current (ohm)."""
        operating_point(self.spice, [*self.lines.commands(self.vdd, code), f"alter itap dc={TAP_PROBE_AMPS:g}"],
                        f"the array at code {code} with the tap probe")
        loaded = print_vector(self.spice, ["v(tap_out)"])[0]
        self.spice.command("alter itap dc=0")
        return (loaded - unloaded) / TAP_PROBE_AMPS

    def tap_switching(self, code, folder):
        """TAP_OUT with nothing on it while the lines switch from code 0 to a code: the fit of its decay.

        This must be the session's last analysis, because it drops the saved taps and leaves
        the switched lines on their transient sources.
        """
        lines = self.lines.commands(self.vdd, 0)
        old, new = dict(zip(("row", "col"), code_lines(0))), dict(zip(("row", "col"), code_lines(code)))
        for kind in ("row", "col"):
            if old[kind] == new[kind]:
                continue
            # the old line turns off before the new one turns on, as the shifters drive them
            off = TAP_SWITCH + LINE_OFF_EDGE
            lines += [f"alter @v{kind}{old[kind]}[pwl] = [ 0 {self.vdd} {TAP_SWITCH:g} {self.vdd} {off:g} 0 ]",
                      f"alter @v{kind}{new[kind]}[pwl] = [ 0 0 {off:g} 0 {off + LINE_ON_EDGE:g} {self.vdd} ]"]
        printed = self.spice.command("\n".join([
            *lines, "delete all", "save v(tap_out)", f"tran {TAP_SWITCH_STEP:g} {TAP_SWITCH_END:g}",
            f"wrdata tap_switching_{code}.txt v(tap_out)"]))
        if FALLBACK.search("\n".join(printed)):
            raise SpiceError("the array's operating point at code 0 did not converge")
        times, volts = read_columns(folder / f"tap_switching_{code}.txt")
        return tap_response(times, volts, TAP_SWITCH, TAP_SWITCH_END, upper_share=TAP_UPPER_SHARE)


class BufferBlock:
    """The buffer and bias with the input and trim references from sources."""

    def __init__(self, spice, vddd, folder):
        self.spice = spice
        self.vddd = vddd
        self.folder = folder
        self.bits = [node for pair in trim_bit_nodes(TRIM_INSTANCE).values() for node in pair]
        self.spice.command(f"{SOLVER}\nset numdgt={PRINT_DIGITS}\n"
                           f"save v(vout) v(buffer_in) v(tap_node) {' '.join(self.bits)}")
        self.count = 0

    def conditions(self, temp, vdd, levels):
        self.spice.command("\n".join([
            *supplies(temp, vdd), f"alter vin dc={levels['tap_out']:.12g}",
            f"alter vtrim_lo dc={levels['trim_lo']:.12g}", f"alter vtrim_hi dc={levels['trim_hi']:.12g}"]))
        self.temp, self.vdd = temp, vdd

    def output(self, code):
        what = f"the buffer at trim code {code}"
        names = ["v(vout)", "v(buffer_in)", *self.bits]
        if self.temp == TRIM_TEMP:
            operating_point(self.spice, trim_pins(code, self.vddd), what)
            values = print_values(self.spice, names)
        else:
            # Another temperature is reached from 27 C by a DC sweep of the temperature, whose
            # first point is a fresh operating point and whose second follows by Newton from it.
            # Fresh at -20 C, every gmin stepping failed on the deck of mismatch sample 6 at trim
            # code 24 with steps of 20, 10 and 2, and on that of sample 9 at code 29 with 4 and 10.
            operating_point(self.spice, trim_pins(code, self.vddd), what,
                            f"dc temp {TRIM_TEMP:g} {self.temp:g} {self.temp - TRIM_TEMP:g}")
            last = print_values(self.spice, [f"{name}[1]" for name in names] + ["length(v(vout))"])
            if last["length(v(vout))"] != 2:
                raise SpiceError(f"the temperature sweep to {self.temp:g} C of {what} "
                                 f"gave {last['length(v(vout))']:g} points, not 2")
            values = {name: last[f"{name}[1]"] for name in names}
        self.count += 1
        check_trim_bits(values, TRIM_INSTANCE, code, self.vdd, what)
        return values["v(vout)"], values["v(buffer_in)"]

    def __call__(self, code):
        return self.output(code)[0]

    def transfer(self):
        low, high, step = SWEEP
        printed = self.spice.command(f"dc vin {low} {high} {step}\nwrdata transfer.txt v(buffer_in) v(vout)")
        if FALLBACK.search("\n".join(printed)):
            raise SpiceError("the buffer's DC transfer did not converge")
        data = np.loadtxt(self.folder / "transfer.txt", ndmin=2)
        if data.shape[1] != 4 or data.shape[0] < (high - low) / step:
            raise SpiceError(f"transfer.txt holds {data.shape} values, not the sweep")
        return data[:, 1], data[:, 3]

    def step(self):
        """Rising and falling step responses: (slew, time constant) of each."""
        printed = self.spice.command(f"alter vin dc={STEP_LOW}\ntran {STEP_TIME:g} {STEP_END:g}\n"
                                     "wrdata step.txt v(vout)")
        if FALLBACK.search("\n".join(printed)):
            raise SpiceError("the buffer step's initial operating point did not converge")
        times, volts = read_columns(self.folder / "step.txt")
        rise = step_response(times, volts, STEP_RISE, STEP_FALL)
        fall = step_response(times, volts, STEP_FALL, STEP_END)
        return rise, fall

    def tap_step(self, low_v, high_v, equivalent, name):
        """The input stepped from low to high and back through the array's equivalent: the tap fits
        of the rise and the fall, and the input capacitance charged in the first part of the rise (F)."""
        points = (f"0 {low_v:.9g} {TAP_RISE:g} {low_v:.9g} {TAP_RISE + STEP_EDGE:g} {high_v:.9g} "
                  f"{TAP_FALL:g} {high_v:.9g} {TAP_FALL + STEP_EDGE:g} {low_v:.9g}")
        printed = self.spice.command("\n".join([
            f"alter vin dc={low_v:.9g}", f"alter @vin[pwl] = [ {points} ]",
            f"alter rin = {equivalent.string_ohm:.9g}", f"alter rswitch = {equivalent.switch_ohm:.9g}",
            f"alter cstring = {equivalent.coupled_f:.9g}", f"alter ctap = {equivalent.grounded_f:.9g}",
            f"tran {STEP_TIME:g} {TAP_END:g}", f"wrdata {name}.txt v(buffer_in) v(tap_node)"]))
        if FALLBACK.search("\n".join(printed)):
            raise SpiceError("the buffer's tap step did not find its initial operating point")
        data = np.loadtxt(self.folder / f"{name}.txt", ndmin=2)
        if data.shape[1] != 4 or data.shape[0] < 100:
            raise SpiceError(f"{name}.txt holds {data.shape} values, not the tap step")
        times, volts, node = data[:, 0], data[:, 1], data[:, 3]
        rise = tap_response(times, volts, TAP_RISE, TAP_FALL)
        fall = tap_response(times, volts, TAP_FALL, TAP_END)
        return rise, fall, input_capacitance(times, volts, node, equivalent.switch_ohm, TAP_RISE, high_v - low_v)


@dataclass
class TapEquivalent:
    """The array seen from TAP_OUT: the string's resistance to a node holding the array's
    capacitance, part of it coupled to the source, and the switches from there to TAP_OUT."""

    string_ohm: float
    switch_ohm: float
    coupled_f: float
    grounded_f: float


def input_capacitance(times, volts, node, switch_ohm, start, step):
    """Charge into the input through the switches over its first share of the step, per volt (F).

    The pair's gates take this charge before the tail moves, so it is their full capacitance.
    """
    inside = times >= start
    moved = np.flatnonzero(inside & (np.abs(volts - volts[inside][0]) >= INPUT_SHARE * abs(step)))
    if moved.size == 0:
        raise WaveformError("the buffer's input never moves a tenth of its step")
    first, last = int(np.flatnonzero(inside)[0]), int(moved[0]) + 1
    if last - first < 3:
        raise WaveformError("the input's first tenth of the step has fewer than three samples")
    current = (node[first:last] - volts[first:last]) / switch_ohm
    charge = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(times[first:last])))
    return charge / (volts[last - 1] - volts[first])


@dataclass
class ModelRun:
    string: StringParameters
    leakage: LeakageParameters
    buffer: BufferParameters
    trim_code: int
    rise: object
    fall: object
    result: object
    leak_shift_v: dict
    tap: TapParameters
    tap_fits: dict
    grounded_share: float
    switching: object
    nearest_trim_code: int
    trim_string: object = None
    trim_leak_v: float = None


@dataclass
class TrimStringLoading:
    """Largest move of a main-string tap that the trim string's loading causes, and where."""

    move_v: float
    tap: int

    @property
    def lsb(self):
        return abs(self.move_v) / LSB


def trim_string_loading(attached, released):
    """The tap that moves most between the string with the trim string and without it."""
    moves = np.asarray(attached) - np.asarray(released)
    tap = int(np.argmax(np.abs(moves)))
    return TrimStringLoading(float(moves[tap]), tap)


def idle_tree_output(run, levels, code):
    """VOUT at the run's conditions and a trim code with the trim tree's off devices idle (V).

    The buffer deck is written again with a trim DAC in which the devices that the code
    turns off have every terminal on their bulk, so only their leakage is gone.
    """
    folder = run["folder"]
    variant = folder / "trim_dac_idle.spice"
    variant.write_text(idle_off_devices((ROOT / TRIM_DAC).read_text(), code))
    text = buffer_deck_text(run["header"], run["netlist"], trim_dac=variant)
    check_leading(text, "idle-tree buffer deck", count=3)
    (folder / "model_buffer_idle.sp").write_text(text)
    with Session(folder / "model_buffer_idle.sp", folder, log="model_buffer_idle.log") as spice:
        block = BufferBlock(spice, run["vddd"], folder)
        block.conditions(run["temp"], run["vdd"], levels)
        return block.output(code)[0]


def conditions_from_environment():
    header = os.environ["SIGNOFF_HEADER"]
    return {"folder": Path(os.environ["SIGNOFF_DIR"]), "corner": os.environ["SIGNOFF_CORNER"],
            "temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddd": float(os.environ["SIGNOFF_VDDD"]), "header": header,
            "netlist": os.environ["SIGNOFF_NETLIST"], "sample": mismatch_sample(Path(header).read_text())}


MISMATCH_LIBRARY = re.compile(r"^\.lib\s+\S+\s+\w+_mismatch\s*$", re.MULTILINE | re.IGNORECASE)


def mismatch_sample(header_text):
    """True where the run's header loads the kit's mismatch model sections."""
    return MISMATCH_LIBRARY.search(header_text) is not None


def leakage_from(string_taps, selected, thevenin):
    """Current reaching each leak code's tap: its shift when selected over the Thevenin resistance."""
    amps, shifts = [], {}
    for code, taps in selected.items():
        shift = taps[code] - string_taps[code]
        shifts[code] = shift
        amps.append(shift / thevenin[code])
    return LeakageParameters(list(selected), amps), shifts


def build_model(run, high_ohms, low_ohms, tap=True, trim_code=None, trim_figures=True):
    """Every block simulation of the model at the run's corner and sample, and the model.
    Without tap the tap node's transients are left out, and so is the tap in the model.
    A trim code given takes the place of the production trim's search on the buffer deck.
    With trim_figures the trim string's loading of the taps and the tree's leakage at VOUT
    are simulated at the corner too."""
    folder, temp, vdd, vddd = run["folder"], run["temp"], run["vdd"], run["vddd"]
    buffer_text = buffer_deck_text(run["header"], run["netlist"])
    array_text = array_deck_text(run["header"], run["netlist"], high_ohms, low_ohms)
    check_block_order(buffer_text, array_text)
    (folder / "model_buffer.sp").write_text(buffer_text)
    (folder / "model_array.sp").write_text(array_text)

    # array at the trim conditions and at the corner, once where they are the same
    trim_conditions = (temp, vdd) == (TRIM_TEMP, TRIM_VDD)
    with Session(folder / "model_array.sp", folder, log="model_array.log") as spice:
        array = ArrayBlock(spice, high_ohms, low_ohms)
        if not trim_conditions:
            array.conditions(TRIM_TEMP, TRIM_VDD)
            at_trim = array.select(MIDCODE)
        array.conditions(temp, vdd)
        baseline = array.select(BASELINE_CODE)
        selected = {code: array.select(code) for code in LEAK_CODES}
        if trim_figures:
            released = array.select(BASELINE_CODE, trim_string=False)
        if tap:
            probe_ohms = array.tap_ohms(MIDCODE, selected[MIDCODE]["tap_out"])
            switching = array.tap_switching(MIDCODE, folder)
    if trim_conditions:
        at_trim = selected[MIDCODE]

    # unselected taps: row 0 from code 512, every other row from code 0
    taps = baseline["taps"].copy()
    taps[:LINES] = selected[ROW_ZERO_BASELINE]["taps"][:LINES]
    string = StringParameters.from_taps(taps, taps[-1], taps[0], baseline["current"], REFERENCE_OHMS)
    leakage, shifts = leakage_from(taps, {code: value["taps"] for code, value in selected.items()},
                                   thevenin_ohms(string))
    at_corner = selected[MIDCODE]

    # buffer: production trim at 27 C and 3.3 V, then the corner
    with Session(folder / "model_buffer.sp", folder, log="model_buffer.log") as spice:
        buffer = BufferBlock(spice, vddd, folder)
        buffer.conditions(TRIM_TEMP, TRIM_VDD, at_trim)
        if trim_code is None:
            trim = find_trim(buffer, IDEAL_MIDCODE, rising=True)
        else:
            trim = trim_at(buffer, IDEAL_MIDCODE, trim_code, rising=True)
        trim_vout, trim_in = trim.vout, at_trim["tap_out"]
        if trim_conditions:
            corner_vout, corner_in = trim_vout, trim_in
            buffer.spice.command("\n".join(trim_pins(trim.code, vddd)))
        else:
            buffer.conditions(temp, vdd, at_corner)
            corner_vout, corner_in = buffer.output(trim.code)
        transfer_in, transfer_out = buffer.transfer()
        rise, fall = buffer.step()

        if tap:
            steps, grounded, equivalent = tap_steps(buffer, string, baseline, selected, probe_ohms, switching)

    # trim string's loading and the tree's leakage at the corner
    loading, leak = None, None
    if trim_figures:
        loading = trim_string_loading(baseline["taps"], released["taps"])
        leak = corner_vout - idle_tree_output(run, at_corner, trim.code)

    parameters = BufferParameters(
        midpoint_v=corner_in, trim_offset_v=trim_vout - trim_in, corner_offset_v=corner_vout - corner_in,
        transfer_in_v=transfer_in, transfer_out_v=transfer_out,
        slew_v_per_s=min(rise.slew_v_per_s, fall.slew_v_per_s),
        time_constant_s=max(rise.time_constant_s, fall.time_constant_s))
    result = transfer(string, leakage, parameters)
    if not tap:
        return ModelRun(string, leakage, parameters, trim.code, rise, fall, result, shifts, None, None, None, None,
                        trim.nearest_code, loading, leak)
    tap_fits = {code: step[:2] for code, step in steps.items()}
    parameters_of_tap = tap_parameters(equivalent.switch_ohm, equivalent.coupled_f + equivalent.grounded_f,
                                       steps[MIDCODE][2], thevenin_ohms(string), tap_fits,
                                       input_gate_area(BUFFER.read_text()))
    return ModelRun(string, leakage, parameters, trim.code, rise, fall, result, shifts, parameters_of_tap,
                    tap_fits, grounded, switching, trim.nearest_code, loading, leak)


def tap_steps(buffer, string, baseline, selected, probe_ohms, switching):
    """The buffer's input stepped through the array's equivalent at each tap code. The array's
    capacitance is split into the share that the unloaded switching still had to charge, to
    ground, and the rest, coupled to the source."""
    thevenin = thevenin_ohms(string)
    switch_ohms = probe_ohms - thevenin[MIDCODE]
    array_farads = switching.time_constant_s / thevenin[MIDCODE]
    grounded = min(switching.amplitude_v / abs(switching.final_v - switching.initial_v), 1.0)
    equivalents = {code: TapEquivalent(thevenin[code], switch_ohms, (1 - grounded) * array_farads,
                                       grounded * array_farads) for code in TAP_CODES}
    steps = {code: buffer.tap_step(baseline["tap_out"], selected[code]["tap_out"], equivalents[code],
                                   f"tap_step_{code}") for code in TAP_CODES}
    return steps, grounded, equivalents[MIDCODE]


def tap_parameters(switch_ohms, array_farads, input_farads, thevenin, tap_fits, gate_area):
    """The tap's parameters, with the overshoot per unit gate area at each fitted code."""
    codes = sorted(tap_fits, key=lambda code: thevenin[code])
    return TapParameters(
        switch_ohm=switch_ohms, array_f=array_farads, input_f=input_farads, gate_area_m2=gate_area,
        fit_ohm=[thevenin[code] + switch_ohms for code in codes],
        rise_overshoot_v_per_m2=[tap_fits[code][0].overshoot_v / gate_area for code in codes],
        fall_overshoot_v_per_m2=[tap_fits[code][1].overshoot_v / gate_area for code in codes],
        rise_peak_s=[tap_fits[code][0].peak_s for code in codes],
        fall_peak_s=[tap_fits[code][1].peak_s for code in codes])


def line_ohms(run):
    return line_resistance(run["header"], run["folder"])


SETTLING_STEPS = ((0, 256), (256, 0), (0, MIDCODE), (CODES - 1, MIDCODE), (0, CODES - 1), (CODES - 1, 0))


def settling_figures(model):
    """Model settling of the settle bench's steps (us), named as that bench names them. Beside
    them go the tap's pole (ns) and, from the block steps at codes 256 and 512, its overshoot
    (mV), the overshoot's time (ns) and the decay after it (ns), as the settle bench fits them."""
    vin = model.result.vin_v
    poles = tap_time_constant_seconds(model.string, model.tap)
    figures = {}
    for low, high in SETTLING_STEPS:
        rising = high > low
        fit = model.rise if rising else model.fall
        overshoot = tap_overshoot_volts(model.string, model.tap, rising)[high]
        peak = tap_peak_seconds(model.string, model.tap, rising)[high]
        figures[f"settle_{low}_to_{high}_us"] = settling_seconds(
            vin[high] - vin[low], fit.slew_v_per_s, fit.time_constant_s,
            tap_time_constant_s=poles[high], tap_overshoot_v=overshoot, tap_peak_s=peak) * 1e6
    for code in TAP_CODES:
        figures[f"tap_pole_0_to_{code}_ns"] = poles[code] * 1e9
        figures[f"tap_tau_0_to_{code}_ns"] = model.tap_fits[code][0].time_constant_s * 1e9
        figures[f"tap_overshoot_0_to_{code}_mv"] = tap_overshoot_volts(model.string, model.tap)[code] * 1e3
        figures[f"tap_peak_0_to_{code}_ns"] = tap_peak_seconds(model.string, model.tap)[code] * 1e9
    return figures

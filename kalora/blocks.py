"""Block simulations that feed the behavioural model: the array alone and the buffer alone.

Both decks expand the bias, buffer and array in the order of kalora_dac, so that a seed
gives every block the sample that it has in the whole circuit. The buffer deck stops
after the buffer, which draws first, and the array deck carries the bias and buffer
unpowered so that the array still draws after them.
"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model import (MIDCODE, BufferParameters, LeakageParameters, StringParameters, settling_seconds,
                    thevenin_ohms, transfer)
from .model_fit import step_response
from .search import (FALLBACK, LEADING_BLOCKS, LINES, PROBE_AMPS, SOLVER, DeckError, LineDrive,
                     driver_probe_text, leading_cells, line_ties, operating_point, output_stage, supplies,
                     trim_pins)
from .session import Session, SpiceError
from .trim import find_trim
from .waveform import read_columns

ROOT = Path(__file__).resolve().parent.parent
SHIFTER = ROOT / "spice/kalora_level_shifter.spice"
# signoff's netlist holds the bench's one cell, the array, so the other blocks come from here
SEARCH_SCHEMATICS = ["spice/kalora_buffer.spice", "spice/kalora_bias.spice", "spice/kalora_level_shifter.spice"]
TRIM_TEMP, TRIM_VDD = 27.0, 3.3
IDEAL_MIDCODE = 0.762
REFERENCE_OHMS = 10.0
TAPS = LINES * LINES

# leakage is read at these codes against the same taps unselected
LEAK_CODES = (256, 512, 768)
BASELINE_CODE = 0
ROW_ZERO_BASELINE = 512

# buffer transfer and step
SWEEP = (0.245, 1.280, 0.0125)
STEP_LOW, STEP_HIGH = 0.25, 1.273
STEP_RISE, STEP_FALL, STEP_END = 0.3e-6, 2.3e-6, 4.3e-6
STEP_EDGE = 10e-9
STEP_SOURCE_OHMS = 1e3
STEP_TIME = 10e-9

PRINT_CHUNK = 100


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


def tap_names():
    """ngspice names of taps 0 to 1024: the pins at the ends, tap 32 feeds TRIM_HI."""
    names = ["v(vrefl)"]
    names += ["v(xarray.trim_hi_tap)" if k == 32 else f"v(xarray.tap{k})" for k in range(1, TAPS)]
    return names + ["v(vrefh)"]


def schematic_includes(netlist):
    return [netlist, *(ROOT / path for path in SEARCH_SCHEMATICS)]


def buffer_deck_text(header, netlist):
    trims = "\n".join(f"vtrim{bit} trim{bit}_src 0 0\nrtrim{bit} trim{bit}_src trim{bit} 500" for bit in range(6))
    step = (f"pwl(0 {STEP_LOW} {STEP_RISE:g} {STEP_LOW} {STEP_RISE + STEP_EDGE:g} {STEP_HIGH} "
            f"{STEP_FALL:g} {STEP_HIGH} {STEP_FALL + STEP_EDGE:g} {STEP_LOW})")
    return "\n".join([
        "* Kalora buffer block for the model",
        f".include {header}",
        *(f".include {path}" for path in schematic_includes(netlist)),
        "",
        "xbias ibias vbp vcp vbn vcn vdda 0 kalora_bias",
        "xbuffer logic_supply vdda 0 buffer_in vout vout trim_lo trim_hi trim0 trim1 trim2 trim3 trim4 trim5"
        "\n+ vbp vcp vbn vcn kalora_buffer",
        "",
        "vdda vdda 0 {vdd}",
        "vlogic logic_supply 0 {vddd}",
        "vbias_supply bias_supply 0 {vdd}",
        "ibias bias_supply ibias 5u",
        "rbias_shunt bias_supply ibias 100meg",
        "",
        "* input and trim references at the levels of the array deck",
        f"vin input 0 dc {IDEAL_MIDCODE} {step}",
        f"rin input buffer_in {STEP_SOURCE_OHMS:g}",
        "vtrim_lo trim_lo 0 0.25",
        "vtrim_hi trim_hi 0 0.282",
        trims,
        "",
        "cload vout 0 50p",
        "rload vout 0 20k",
        ".end", ""])


def array_deck_text(header, netlist, high_ohms, low_ohms):
    rows = " ".join(f"row{index}" for index in range(LINES))
    columns = " ".join(f"col{index}" for index in range(LINES))
    dead_buffer = " ".join(["0"] * 18)
    return "\n".join([
        "* Kalora array block for the model",
        f".include {header}",
        *(f".include {path}" for path in schematic_includes(netlist)),
        "",
        "* bias and buffer unpowered, only for the draw order",
        "xbias 0 0 0 0 0 0 0 kalora_bias",
        f"xbuffer {dead_buffer} kalora_buffer",
        f"xarray vrefh vrefl {rows}\n+ {columns}\n+ tap_out trim_lo trim_hi 0 kalora_array",
        "",
        "vrefh refh_source 0 1.274",
        f"rrefh refh_source vrefh {REFERENCE_OHMS:g}",
        "vrefl refl_source 0 0.25",
        f"rrefl refl_source vrefl {REFERENCE_OHMS:g}",
        line_ties(16, 0, high_ohms, low_ohms),
        ".end", ""])


def check_block_order(buffer_text, array_text):
    """Fail unless the block decks draw the bias, buffer and array as kalora_dac does."""
    buffer = leading_cells(buffer_text, count=2)
    if buffer != LEADING_BLOCKS[:2]:
        raise DeckError(f"buffer deck expands {' '.join(buffer)} first, not {' '.join(LEADING_BLOCKS[:2])}")
    array = leading_cells(array_text)
    if array != LEADING_BLOCKS:
        raise DeckError(f"array deck expands {' '.join(array)} first, not {' '.join(LEADING_BLOCKS)}")


def print_values(spice, names):
    """Values of many vectors of a one-point plot, read in chunks."""
    values = {}
    for start in range(0, len(names), PRINT_CHUNK):
        chunk = names[start:start + PRINT_CHUNK]
        for line in spice.command("print " + " ".join(chunk)):
            match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match:
                values[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SpiceError(f"ngspice printed no value for {missing[0]}")
    return np.array([values[name.lower()] for name in names])


class ArrayBlock:
    """The extracted array with its lines driven as the shifters drive them."""

    def __init__(self, spice, high_ohms, low_ohms, taps=True):
        self.spice = spice
        self.lines = LineDrive(high_ohms, low_ohms)
        self.names = tap_names() if taps else []
        self.spice.command(SOLVER)
        for start in range(0, len(self.names), PRINT_CHUNK):
            self.spice.command("save " + " ".join(self.names[start:start + PRINT_CHUNK]))
        self.spice.command("save v(tap_out) v(trim_lo) v(trim_hi) i(vrefh)")
        self.count = 0

    def conditions(self, temp, vdd):
        self.spice.command(f"option temp={temp}")
        self.vdd = vdd

    def select(self, code):
        """Taps 0 to 1024, the trim references, TAP_OUT and the string current at a code."""
        operating_point(self.spice, self.lines.commands(self.vdd, code), f"the array at code {code}")
        self.count += 1
        taps = print_values(self.spice, self.names) if self.names else None
        tap_out, trim_lo, trim_hi, current = print_values(
            self.spice, ["v(tap_out)", "v(trim_lo)", "v(trim_hi)", "i(vrefh)"])
        return {"taps": taps, "tap_out": tap_out, "trim_lo": trim_lo, "trim_hi": trim_hi, "current": -current}


class BufferBlock:
    """The buffer and bias with the input and trim references from sources."""

    def __init__(self, spice, vddd, folder):
        self.spice = spice
        self.vddd = vddd
        self.folder = folder
        self.spice.command(f"{SOLVER}\nsave v(vout) v(buffer_in)")
        self.count = 0

    def conditions(self, temp, vdd, levels):
        self.spice.command("\n".join([
            *supplies(temp, vdd), f"alter vin dc={levels['tap_out']:.12g}",
            f"alter vtrim_lo dc={levels['trim_lo']:.12g}", f"alter vtrim_hi dc={levels['trim_hi']:.12g}"]))

    def output(self, code):
        operating_point(self.spice, trim_pins(code, self.vddd), f"the buffer at trim code {code}")
        self.count += 1
        return self.spice.value("v(vout)"), self.spice.value("v(buffer_in)")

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


def conditions_from_environment():
    return {"folder": Path(os.environ["SIGNOFF_DIR"]), "corner": os.environ["SIGNOFF_CORNER"],
            "temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddd": float(os.environ["SIGNOFF_VDDD"]), "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"]}


def leakage_from(string_taps, selected, thevenin):
    """Current reaching each leak code's tap: its shift when selected over the Thevenin resistance."""
    amps, shifts = [], {}
    for code, taps in selected.items():
        shift = taps[code] - string_taps[code]
        shifts[code] = shift
        amps.append(shift / thevenin[code])
    return LeakageParameters(list(selected), amps), shifts


def build_model(run, high_ohms, low_ohms):
    """Every block simulation of the model at the run's corner and sample, and the model."""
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
        trim = find_trim(buffer, IDEAL_MIDCODE, rising=True)
        trim_vout, trim_in = trim.vout, at_trim["tap_out"]
        if trim_conditions:
            corner_vout, corner_in = trim_vout, trim_in
            buffer.spice.command("\n".join(trim_pins(trim.code, vddd)))
        else:
            buffer.conditions(temp, vdd, at_corner)
            corner_vout, corner_in = buffer.output(trim.code)
        transfer_in, transfer_out = buffer.transfer()
        rise, fall = buffer.step()

    parameters = BufferParameters(
        midpoint_v=corner_in, trim_offset_v=trim_vout - trim_in, corner_offset_v=corner_vout - corner_in,
        transfer_in_v=transfer_in, transfer_out_v=transfer_out,
        slew_v_per_s=min(rise.slew_v_per_s, fall.slew_v_per_s),
        time_constant_s=max(rise.time_constant_s, fall.time_constant_s))
    result = transfer(string, leakage, parameters)
    return ModelRun(string, leakage, parameters, trim.code, rise, fall, result, shifts)


def block_outputs(run, high_ohms, low_ohms, trim_code, codes):
    """VOUT at codes from the blocks in turn: TAP_OUT and the trim taps of the array deck
    at each code drive the buffer deck, whose input draws no current."""
    folder = run["folder"]
    with Session(folder / "model_array.sp", folder, log="blocks_array.log") as spice:
        array = ArrayBlock(spice, high_ohms, low_ohms, taps=False)
        array.conditions(run["temp"], run["vdd"])
        levels = {code: array.select(code) for code in codes}
    outputs = {}
    with Session(folder / "model_buffer.sp", folder, log="blocks_buffer.log") as spice:
        buffer = BufferBlock(spice, run["vddd"], folder)
        for code in codes:
            buffer.conditions(run["temp"], run["vdd"], levels[code])
            outputs[code] = buffer(trim_code)
    return outputs


def line_ohms(run):
    return line_resistance(run["header"], run["folder"])


def settling_figures(model):
    """Model settling of the full-scale and mid-scale steps, rising and falling (s)."""
    tap = model.result.vin_v
    figures = {}
    for name, low, high in (("full", 0, 1023), ("mid", 0, MIDCODE)):
        step = tap[high] - tap[low]
        figures[f"settle_{name}_rise_us"] = settling_seconds(
            step, model.rise.slew_v_per_s, model.rise.time_constant_s) * 1e6
        figures[f"settle_{name}_fall_us"] = settling_seconds(
            step, model.fall.slew_v_per_s, model.fall.time_constant_s) * 1e6
    return figures


#!/usr/bin/env python3
"""Datasheet curves and electrical characteristics of Kalora from signoff output folders."""

import argparse
import csv
import io
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kalora.linearity import LinearityError, measure_linearity, read_transfer  # noqa: E402
from kalora.settle import BAND, figures as settle_figures  # noqa: E402
from kalora.stimulus import FIRST_EDGE, SCHEDULES  # noqa: E402
from kalora.waveform import WaveformError, final_value, read_columns  # noqa: E402

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"\w+( \w+=\S+)*( sample \d+)?")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
CORNER_COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "slow_hot": "tab:red", "fast_hot": "tab:orange"}
SAMPLE_COLOUR = "0.6"
FIGURE_SIZE = (8, 5)
DPI = 100

# loop bench input levels (mV) for codes 0, 512 and 1023
LOOP_LEVELS = {0: 250, 512: 762, 1023: 1273}
LOOP_STYLES = {0: "-", 512: "--", 1023: ":"}

TRIM_IDEAL_MV = 762.0
TRIM_CODES = 64

# where each row's figure comes from, by bench, in the order of the table
SOURCES = {
    "function": "extracted", "model": "model", "agree": "model", "settle": "extracted",
    "midcode": "extracted", "trim": "extracted", "loop": "schematic", "psrr": "extracted",
    "trim_shifter": "schematic", "noise": "schematic", "supply": "extracted", "shifter": "schematic",
    "headroom": "schematic", "logic": "schematic", "flow": "routed",
}

# the loop bench's input, whose source impedance sets the margins
LOOP_INPUT = "input fed through a 40 kOhm poly resistor at the code's level in place of the array"

PARAMETERS = {
    "function_typical": "Largest code error at 17 test codes, against the line through the mid-code output",
    "function": "Largest code error at 17 test codes, against the line through the mid-code output",
    "inl_hot": "Largest INL, trimmed at 27 C and 3.3 V",
    "inl_hot_mismatch": "Largest INL with mismatch, trimmed at 27 C and 3.3 V",
    "inl_hot_mismatch_hot_corners": "Largest INL with mismatch at the hot corners, trimmed at 27 C and 3.3 V",
    "inl_hot_slow_stretch": "Largest INL at the slow corner",
    "drift_nominal": "Move of the trimmed offset from 27 C and 3.3 V to the corner",
    "dnl_mismatch": "Largest DNL with mismatch",
    "monotonic_mismatch": "Monotonic transfer, 1 when every step rises",
    "settle_rise": "Settling to 0.5 mV, rising steps",
    "settle_fall": "Settling to 0.5 mV, falling steps",
    "settle_rise_stretch": "Settling to 0.5 mV, rising steps",
    "settle_fall_stretch": "Settling to 0.5 mV, falling steps",
    "midcode_error": "Mid-code error after trim",
    "midcode_error_mismatch": "Mid-code error after trim, with mismatch",
    "midcode_untrimmed": "Mid-code error before trim",
    "midcode_untrimmed_mismatch": "Mid-code error before trim, with mismatch",
    "midcode_drift_mismatch": "Trimmed mid-code error over -20 to 85 C and 3.0 to 3.6 V, with mismatch",
    "trim_span_down": "Trim span below mid-code",
    "trim_span_up": "Trim span above mid-code",
    "trim_step": "Largest trim step",
    "trim_step_mismatch": "Largest trim step with mismatch",
    "trim_fallbacks": "Trim walk points not reached by Newton from the last",
    "trim_fallbacks_mismatch": "Trim walk points not reached by Newton from the last, with mismatch",
    "trim_shifter_rails": "Trim shifter outputs off their rails, pin at 0 and at VDDD",
    "trim_shifter_fallbacks": "Trim shifter sweep points not reached by Newton from the last",
    "trim_string_loading": "Largest move of a main string tap by the trim string's loading",
    "trim_tree_leakage": "Trim tree leakage at VOUT",
    "output_noise_1k": "Output noise density at 1 kHz, code 512, trim code 32 (.noise estimate)",
    "output_noise_10k": "Output noise density at 10 kHz, code 512, trim code 32 (.noise estimate)",
    "trim_noise_share_1k": "Trim string's share of the output noise power at 1 kHz",
    "trim_noise_share_10k": "Trim string's share of the output noise power at 10 kHz",
    "output_noise_10k_trim0": "Output noise density at 10 kHz, trim code 0 (.noise estimate)",
    "trim_noise_share_10k_trim0": "Trim string's share of the output noise power at 10 kHz, trim code 0",
    "psrr_dc": "PSRR at DC",
    "psrr_100k": "PSRR at 100 kHz",
    "supply_current": "VDDA current at mid-code with the load",
    "string_current": "Reference current through the string",
    "phase_margin": f"Phase margin at codes 0, 512 and 1023 of the buffer, bias and trim DAC, {LOOP_INPUT}, "
                    "a margin that depends on the source impedance at the input",
    "gain_margin": f"Gain margin at codes 0, 512 and 1023 of the buffer, bias and trim DAC, {LOOP_INPUT}, "
                   "a margin that depends on the source impedance at the input",
    "loop_gain": f"DC loop gain at codes 0, 512 and 1023 of the buffer, bias and trim DAC, {LOOP_INPUT}",
    "shifter_flip": "Level shifter delay into 100 fF",
    "headroom_margin": "Smallest margin over saturation in the buffer and bias, codes 0, 512 and 1023",
    "class_ab_low": "Class-AB replica low_a against gate_n at code 512",
    "class_ab_high": "Class-AB replica high_a against gate_p at code 512",
    "fold_balance": "Fold node difference, codes 0, 512 and 1023",
    "model_agreement": "Model against one deck of the extracted array, bias and buffer at 33 codes",
    "logic_bench": "Logic testbench failures",
    "logic_codes": "Codes checked by the logic testbench",
    "logic_reset": "Unknown outputs after reset",
    "flow_setup": "Setup slack of the routed logic",
    "flow_hold": "Hold slack of the routed logic",
    "flow_route": "Router violations of the routed logic",
}


class DatasheetError(Exception):
    """A run folder, file or row that the datasheet needs and cannot have."""


def colour(corner):
    if corner not in CORNER_COLOURS:
        raise DatasheetError(f"corner {corner} has no colour in the datasheet curves")
    return CORNER_COLOURS[corner]


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    text: str
    number: float
    unit: str
    output: Path

    @property
    def corner(self):
        return self.where.split()[0]

    @property
    def sample(self):
        words = self.where.split()
        return int(words[words.index("sample") + 1]) if "sample" in words else None

    @property
    def conditions(self):
        """Settings of the where beyond the corner, such as {'temp': '85'}."""
        words = self.where.split()
        pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
        return {name: setting for name, setting in pairs}

    def run_folder(self, bench):
        """The folder that signoff gave this corner and sample's run of the bench."""
        words = self.where.split()
        parts = [words[0]]
        for word in words[1:]:
            if "=" in word:
                parts += word.split("=", 1)
            elif word != "sample":
                parts += ["sample", word]
        folder = self.output / "spec" / bench / "_".join(parts)
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no run folder for {self.row} at {self.where}")
        return folder


# specification

def load_config(path):
    """Corners and rows of a configuration and the files it includes, in their order."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, rows = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load_config(ROOT / include)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += data.get("spec", [])
    return corners, rows


def read_values(outputs):
    """Every row value of the output folders, keyed by row and where."""
    values = {}
    for output in outputs:
        path = output / "spec" / "values.csv"
        try:
            with path.open(newline="") as handle:
                lines = list(csv.reader(handle))
        except OSError as error:
            raise DatasheetError(f"{path}: cannot read: {error}") from None
        if not lines or lines[0] != VALUES_HEADER:
            raise DatasheetError(f"{path}: the first line must be {','.join(VALUES_HEADER)}")
        if len(lines) < 2:
            raise DatasheetError(f"{path}: no values")
        for number, fields in enumerate(lines[1:], 2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, got {fields}")
            row, where, text, unit, _ = fields
            if not WHERE.fullmatch(where):
                raise DatasheetError(f"{path}:{number}: cannot read the where '{where}'")
            try:
                figure = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: '{text}' is not a number") from None
            if not math.isfinite(figure):
                raise DatasheetError(f"{path}:{number}: {row} at {where} is {text}")
            key = (row, where)
            if key in values:
                raise DatasheetError(f"{path}:{number}: {row} at {where} is also in {values[key].output}")
            values[key] = Value(row, where, text, figure, unit, output)
    return values


def read_statuses(output, rows):
    """signoff's status of each row in an output folder's table.md, by row name.

    The table names a row by its `about` text, or else by its name, and lists the rows that
    the folder ran in the order of the specification, so rows that share an `about` text
    are told apart by that order.
    """
    path = output / "spec" / "table.md"
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read: {error}") from None
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or any(len(line) != len(TABLE_HEADER) for line in cells):
        raise DatasheetError(f"{path}: not a table of {len(TABLE_HEADER)} columns under {' | '.join(TABLE_HEADER)}")
    statuses = {}
    listed = iter(cells[2:])
    line = next(listed, None)
    for spec in rows:
        if line is not None and line[0] == spec.get("about", spec["name"]):
            statuses[spec["name"]] = line[-1]
            line = next(listed, None)
    if line is not None:
        raise DatasheetError(f"{path}: row '{line[0]}' is not in the specification, or out of its order")
    return statuses


def status_text(status, name):
    stretch = "(stretch)" in status
    for start, text in (("met", "met"), ("missed", "missed"), ("measured", "reported")):
        if status.startswith(start):
            return f"goal {text}" if stretch and text != "reported" else text
    raise DatasheetError(f"row {name} stands as '{status}' in signoff's table")


class Runs:
    """Row values and run folders of one or more signoff output folders."""

    def __init__(self, outputs, config):
        self.outputs = outputs
        self.corners, self.rows = load_config(config)
        self.values = read_values(outputs)
        self.statuses = {output: read_statuses(output, self.rows) for output in outputs}
        known = {row["name"] for row in self.rows}
        for value in self.values.values():
            if value.row not in known:
                raise DatasheetError(f"{value.output}: row {value.row} is not in {config}")
            if value.corner not in self.corners:
                raise DatasheetError(f"{value.output}: {value.row} at {value.where} is at an unknown corner")

    def row(self, name):
        found = [value for (row, _), value in self.values.items() if row == name]
        if not found:
            raise DatasheetError(f"row {name} has no value in {', '.join(map(str, self.outputs))}")
        return found

    def status(self, name):
        outputs = {value.output for value in self.row(name)}
        if len(outputs) != 1:
            raise DatasheetError(f"row {name} has values in {len(outputs)} output folders")
        output = outputs.pop()
        if name not in self.statuses[output]:
            raise DatasheetError(f"{output}: row {name} has values but no line in spec/table.md")
        return status_text(self.statuses[output][name], name)

    def corner_runs(self, name):
        """The row's values without mismatch, in corner order."""
        found = [value for value in self.row(name) if value.sample is None]
        return sorted(found, key=lambda value: self.corners.index(value.corner))

    def sample_runs(self, name):
        found = [value for value in self.row(name) if value.sample is not None]
        if not found:
            raise DatasheetError(f"row {name} has no mismatch sample")
        return sorted(found, key=lambda value: value.sample)


def expected_count(spec, all_corners):
    """How many values signoff gives a row: corners or samples, times every setting of `at`."""
    samples = spec.get("samples", 0)
    corners = spec.get("corners", ["typical"] if samples else all_corners)
    count = len(corners) * max(samples, 1)
    for setting in spec.get("at", {}).values():
        count *= len(setting) if isinstance(setting, list) else 1
    return count


# characteristics table

def number_text(figure):
    if figure == int(figure) and abs(figure) < 1e6:
        return str(int(figure))
    if abs(figure) >= 1e4:
        return f"{figure:.0f}"
    return f"{figure:.4g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number_text(low)} to {number_text(high)}"
    if high is not None:
        return f"at most {number_text(high)}"
    if low is not None:
        return f"at least {number_text(low)}"
    return "reported"


def conditions_text(values, all_corners):
    samples = sorted({value.sample for value in values if value.sample is not None})
    corners = [corner for corner in all_corners if any(value.corner == corner for value in values)]
    if samples:
        parts = [f"{len(samples)} mismatch samples at {', '.join(corners)}"]
    elif corners == all_corners:
        parts = ["all corners"]
    else:
        parts = [", ".join(corners[:-1]) + (" and " if len(corners) > 1 else "") + corners[-1]]
    temps = sorted({float(value.conditions["temp"]) for value in values if "temp" in value.conditions})
    if temps:
        parts.append(" and ".join(number_text(temp) for temp in temps) + " C")
    parts += sorted({f"{name}={setting}" for value in values for name, setting in value.conditions.items()
                     if name != "temp"})
    return ", ".join(parts)


def typical_text(values):
    """The typical corner's value, or the median of the samples for a row over mismatch alone."""
    nominal = sorted((value for value in values if value.corner == "typical" and value.sample is None),
                     key=lambda value: float(value.conditions.get("temp", 0)))
    if nominal:
        return ", ".join(number_text(value.number) for value in nominal)
    return number_text(statistics.median(value.number for value in values))


def bench_order(figure):
    bench = figure.split(".")[0]
    if bench not in SOURCES:
        raise DatasheetError(f"figure {figure} is from a bench that the datasheet does not know")
    return list(SOURCES).index(bench)


def characteristics(runs, run_text, outputs):
    lines = [f".. Generated by scripts/plot_datasheet.py from {' and '.join(outputs)}; do not edit.",
             "",
             f".. |run| replace:: {run_text}",
             "",
             f".. list-table:: Electrical characteristics, from {run_text}",
             "   :header-rows: 1",
             "   :widths: 27 20 12 8 8 8 5 8 8",
             ""]
    header = ["Parameter", "Conditions", "Limit", "Min", "Typ", "Max", "Unit", "Source", "Status"]
    table = [header]
    for spec in sorted(runs.rows, key=lambda spec: bench_order(spec["figure"])):
        name = spec["name"]
        values = runs.row(name)
        expected = expected_count(spec, runs.corners)
        if len(values) != expected:
            wheres = ", ".join(sorted(value.where for value in values))
            raise DatasheetError(f"row {name} has {len(values)} values ({wheres}), expected {expected}")
        units = {value.unit for value in values}
        if units != {spec.get("unit", "")}:
            raise DatasheetError(f"row {name} is in {', '.join(sorted(units))}, the specification says "
                                 f"'{spec.get('unit', '')}'")
        bench = spec["figure"].split(".")[0]
        if name not in PARAMETERS:
            raise DatasheetError(f"row {name} has no parameter name in the datasheet")
        numbers = [value.number for value in values]
        table.append([f"{PARAMETERS[name]} (``{name}``)", conditions_text(values, runs.corners),
                      limit_text(spec), number_text(min(numbers)), typical_text(values),
                      number_text(max(numbers)), spec.get("unit", ""), SOURCES[bench], runs.status(name)])
    for cells in table:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


# curves

def close_to(found, printed, tolerance, what):
    if abs(found - printed.number) > tolerance:
        raise DatasheetError(f"{what} gives {found:.6g} from its data, {printed.text} in values.csv "
                             f"({printed.row} at {printed.where}); the file is not from that run")


def linearity_of(value):
    path = value.run_folder("model") / "transfer.csv"
    try:
        linearity = measure_linearity(read_transfer(path))
    except LinearityError as error:
        raise DatasheetError(str(error)) from None
    close_to(abs(linearity.largest_inl.lsb), value, 2e-5, path)
    return np.array(linearity.inl_lsb), np.array(linearity.dnl_lsb)


def draw_linearity(runs):
    corners = [(value.corner, linearity_of(value)) for value in runs.corner_runs("inl_hot")]
    samples = [linearity_of(value) for value in runs.sample_runs("inl_hot_mismatch")]

    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True)
    codes = np.arange(1024)
    for axes, index, steps in ((inl_axes, 0, codes), (dnl_axes, 1, codes[1:])):
        stack = np.array([sample[index] for sample in samples])
        axes.fill_between(steps, stack.min(axis=0), stack.max(axis=0), color=SAMPLE_COLOUR, alpha=0.5,
                          linewidth=0, label=f"{len(samples)} mismatch samples, min to max")
        for corner, curves in corners:
            axes.plot(steps, curves[index], color=colour(corner), linewidth=1, label=corner)
        axes.grid(True, alpha=0.3)
    inl_axes.set_ylabel("INL (LSB)")
    dnl_axes.set_ylabel("DNL (LSB)")
    dnl_axes.set_xlabel("Code")
    dnl_axes.set_xlim(0, 1023)
    figure.legend(*inl_axes.get_legend_handles_labels(), loc="upper center", ncol=4, fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.94))
    return figure


def draw_settling(runs):
    rise = next((value for value in runs.corner_runs("settle_rise") if value.corner == "slow_hot"), None)
    fall = next((value for value in runs.corner_runs("settle_fall") if value.corner == "slow_hot"), None)
    if rise is None or fall is None:
        raise DatasheetError("the settle rows have no slow_hot run")
    path = rise.run_folder("settle") / "settle_vout.txt"
    codes, period = SCHEDULES["settle"]
    try:
        times, volts = read_columns(path)
        found = settle_figures(times, volts, codes, FIRST_EDGE, period)
        steps = []
        for index in range(1, len(codes)):
            start = FIRST_EDGE + index * period
            end = start + period - 2e-9
            final = final_value(times, volts, start, end)
            steps.append((codes[index - 1], codes[index], start, end, final))
    except WaveformError as error:
        raise DatasheetError(f"{path}: {error}") from None
    close_to(found["rise_us"], rise, 1e-4 * rise.number, path)
    close_to(found["fall_us"], fall, 1e-4 * fall.number, path)

    figure, (wave_axes, error_axes) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI,
                                                   gridspec_kw={"width_ratios": [2, 3]})
    times, volts = np.array(times), np.array(volts)
    wave_axes.plot(times * 1e6, volts, color="k", linewidth=1)
    wave_axes.set_xlabel("Time (us)")
    wave_axes.set_ylabel("VOUT (V)")
    wave_axes.set_title("Codes " + ", ".join(map(str, codes)), fontsize=10)
    wave_axes.grid(True, alpha=0.3)

    shades = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for shade, (before, after, start, end, final) in zip(shades, steps):
        inside = (times >= start) & (times <= end)
        settled = found[f"settle_{before}_to_{after}_us"]
        after_us = (times[inside] - start) * 1e6
        error_mv = (volts[inside] - final) * 1e3
        error_axes.plot(after_us, error_mv, color=shade, linewidth=1, label=f"{before} to {after}, {settled:.2f} us")

        # the band edge that the step last crosses, from the side it comes from
        before_settled = error_mv[after_us < settled]
        side = before_settled[-1] if len(before_settled) else error_mv[0]
        error_axes.plot(settled, math.copysign(BAND * 1e3, side), "o", color=shade, markersize=4)
    for edge in (-BAND, BAND):
        error_axes.axhline(edge * 1e3, color="k", linestyle="--", linewidth=0.8)
    error_axes.set_ylim(-3, 3)
    error_axes.set_xlim(0, period * 1e6)
    error_axes.set_xlabel("Time after the clock edge (us)")
    error_axes.set_ylabel("VOUT error to its final level (mV)")
    error_axes.set_title("Settling at slow_hot, 0.5 mV band", fontsize=10)
    error_axes.legend(fontsize=8)
    error_axes.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure


def read_wrdata(path, columns):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise DatasheetError(f"{path}:{number}: expected {columns} finite numbers, got '{line.strip()}'")
        rows.append(row)
    if len(rows) < 3:
        raise DatasheetError(f"{path}: fewer than three lines")
    return np.array(rows)


def phase_margin(frequency, magnitude, phase):
    """Phase margin at the first fall through 0 dB, as the loop bench finds it."""
    for index in range(1, len(frequency)):
        if magnitude[index] < 0:
            share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
            return 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
    raise DatasheetError("the loop gain never falls below 0 dB")


def draw_loop(runs):
    curves = []
    for value in runs.corner_runs("phase_margin"):
        folder = value.run_folder("loop")
        margins = []
        for code, level in LOOP_LEVELS.items():
            path = folder / f"loop_gain_{level}.txt"
            data = read_wrdata(path, 4)
            if not np.array_equal(data[:, 0], data[:, 2]):
                raise DatasheetError(f"{path}: the magnitude and phase have different frequencies")
            frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 3]
            margins.append(phase_margin(frequency, magnitude, phase))
            curves.append((value.corner, code, frequency, magnitude, phase))
        close_to(min(margins), value, 2e-3, folder)

    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True)
    for corner, code, frequency, magnitude, phase in curves:
        style = {"color": colour(corner), "linestyle": LOOP_STYLES[code], "linewidth": 1}
        gain_axes.semilogx(frequency, magnitude, **style)
        phase_axes.semilogx(frequency, phase, **style)
    gain_axes.axhline(0, color="k", linewidth=0.8)
    phase_axes.axhline(-180, color="k", linewidth=0.8)
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.set_title("Buffer loop gain with 50 pF and 20 kOhm", fontsize=10)
    corners = [Line2D([], [], color=colour(corner), label=corner)
               for corner in dict.fromkeys(curve[0] for curve in curves)]
    codes = [Line2D([], [], color="k", linestyle=LOOP_STYLES[code], label=f"code {code}") for code in LOOP_LEVELS]
    gain_axes.legend(handles=corners, fontsize=8)
    phase_axes.legend(handles=codes, fontsize=8, loc="lower left")
    for axes in (gain_axes, phase_axes):
        axes.set_xlim(curves[0][2][0], curves[0][2][-1])
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    return figure


def trim_walk(value):
    """Output at mid-code (mV from 0.762 V) at each trim code, from the bench's Gray-order walk."""
    path = value.run_folder("trim") / "trim_walk.txt"
    data = read_wrdata(path, 4)
    whole = data[np.isclose(data[:, 0], np.round(data[:, 0]), atol=1e-9)]
    codes = np.round(whole[:, 3])
    if len(whole) != TRIM_CODES or np.abs(whole[:, 3] - codes).max() > 1e-6:
        raise DatasheetError(f"{path}: {len(whole)} whole indices, or trim pins off their rails")
    if sorted(codes.astype(int)) != list(range(TRIM_CODES)):
        raise DatasheetError(f"{path}: the walk does not visit each trim code once")
    output = np.empty(TRIM_CODES)
    output[codes.astype(int)] = whole[:, 1]
    steps = np.diff(output)
    close_to(np.abs(steps).max(), value, 2e-6 + 1e-5 * value.number, path)
    return output, steps


def draw_trim(runs):
    corners = [(value.corner, trim_walk(value)) for value in runs.corner_runs("trim_step")]
    samples = [trim_walk(value) for value in runs.sample_runs("trim_step_mismatch")]
    limit = next(spec["max"] for spec in runs.rows if spec["name"] == "trim_step")

    figure, (walk_axes, step_axes) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    codes = np.arange(TRIM_CODES)
    for index, (output, steps) in enumerate(samples):
        label = f"{len(samples)} mismatch samples" if index == 0 else None
        walk_axes.plot(codes, output, color=SAMPLE_COLOUR, linewidth=0.8, label=label)
        step_axes.plot(codes[1:], steps, color=SAMPLE_COLOUR, linewidth=0.8, label=label)
    for corner, (output, steps) in corners:
        walk_axes.plot(codes, output, color=colour(corner), linewidth=1, label=corner)
        step_axes.plot(codes[1:], steps, color=colour(corner), linewidth=1, label=corner)
    bound = step_axes.axhline(limit, color="k", linestyle="--", linewidth=0.8,
                              label=f"trim_step limit, {number_text(limit)} mV")
    walk_axes.set_xlabel("Trim code")
    walk_axes.set_ylabel(f"VOUT at code 512 less {TRIM_IDEAL_MV / 1e3:.3f} V (mV)")
    walk_axes.set_title("Trim transfer at code 512", fontsize=10)
    step_axes.set_xlabel("Upper trim code of the step")
    step_axes.set_ylabel("Step (mV)")
    step_axes.set_title("Trim steps", fontsize=10)
    walk_axes.legend(fontsize=8)
    step_axes.legend(handles=[bound], fontsize=8, loc="lower right")
    for axes in (walk_axes, step_axes):
        axes.set_xlim(0, TRIM_CODES - 1)
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure


def save(figure, path):
    """PNG on a 256-colour palette, which keeps the curves with many samples well under 100 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=256, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)


# command line

def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("outputs", nargs="+", type=Path, help="signoff output folders (with spec/values.csv)")
    parser.add_argument("--run", required=True, help="the run that the captions name")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/kalora.toml")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    if not arguments.run.strip():
        parser.error("--run must name the run")

    try:
        if not arguments.doc.is_dir():
            raise DatasheetError(f"{arguments.doc}: no such folder")
        for output in arguments.outputs:
            if not (output / "spec").is_dir():
                raise DatasheetError(f"{output}: no spec folder, not a signoff output folder")
        runs = Runs(arguments.outputs, arguments.config)

        # everything is read and checked before anything is written
        table = characteristics(runs, arguments.run.strip(), [shown(output) for output in arguments.outputs])
        figures = {
            "kalora_linearity.png": draw_linearity(runs),
            "kalora_settling.png": draw_settling(runs),
            "kalora_loop.png": draw_loop(runs),
            "kalora_trim.png": draw_trim(runs),
        }
    except DatasheetError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    for name, figure in figures.items():
        path = arguments.doc / name
        save(figure, path)
        plt.close(figure)
        print(f"{shown(path)}: {path.stat().st_size // 1024} kB")
    path = arguments.doc / "characteristics.inc.rst"
    path.write_text(table)
    print(f"{shown(path)}: {len(runs.rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())

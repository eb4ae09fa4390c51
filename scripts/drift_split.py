#!/usr/bin/env python3
"""Split the trimmed offset's drift at fast_hot over the buffer's mismatch sources."""

import argparse
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRATCH = ROOT / "build/drift_split"
BUFFER = Path("spice/kalora_buffer.spice")
TRIM_DAC = Path("spice/kalora_trim_dac.spice")
BUILT = (Path("build/gds/kalora_array.gds"), Path("build/logic/kalora_logic.spice"))
LEFT_OUT = {"build", ".git", "__pycache__", ".pytest_cache"}

CORNER, TEMP, SAMPLES = "fast_hot", 85, 10
OUT = Path("build/signoff/drift-split")
# terminals of each kit device that can be switched off, the bulk last
KIT_DEVICES = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3}

# name, heading, {file: {cell: devices switched off}}; None takes every kit device of the cell
SETS = (
    ("base", "every device drawn", {}),
    ("auxiliary", "auxiliary pair and trim units off", {
        BUFFER: {"kalora_buffer": ("xp_aux_tail", "xp_aux_casc", "xp_aux_sel", "xp_aux_mid")},
        TRIM_DAC: {"kalora_trim_unit": None, "kalora_trim_dac": ("xmid_low", "xmid_high")}}),
    ("core", "sinks and top mirror off", {
        BUFFER: {"kalora_buffer": ("xn_sink_a", "xn_sink_b", "xp_top_a", "xp_top_b")}}),
)

FIGURES = ("trim_code", "trimmed_offset_mv", "drift_mv", "string_uv_512", "string_uv_1023")
# Array figures that move with any change in the number of draws ahead of the array.
# The trim string loads string units 0 to 31, so its own mismatch moves them by up to
# about 0.02 uV, against tens of uV for a moved draw.
DRAW_FIGURES = {"string_uv_512": 0.1, "string_uv_1023": 0.1}
NOMINAL_FIGURES = {"trim_code": 0, "drift_mv": 0.0002}
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class SplitError(Exception):
    """A run that failed, a figure that is missing or garbled, or a patch that can't be made."""


# patch

def switch_off(text, cell, devices=None):
    """The netlist with mm_ok=0 on devices of one cell, and the names patched.

    The kit draws a device's mismatch as its instance is expanded, and an instance with
    mm_ok=0 draws nothing, which would hand every later device another device's draw. So
    each device switched off is followed by an idle twin, every terminal on its bulk
    node, which takes its draws.
    """
    lines = text.splitlines()
    out, patched, inside, index = [], [], False, 0
    while index < len(lines):
        line = lines[index]
        words = line.split(";")[0].split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        wanted = devices is None or keyword in {name.lower() for name in devices}
        if not (inside and keyword.startswith("x") and wanted):
            out.append(line)
            index += 1
            continue

        # the instance with its continuation lines
        block = [line]
        index += 1
        while index < len(lines) and lines[index].lstrip().startswith("+"):
            block.append(lines[index])
            index += 1
        logical = " ".join(part.split(";")[0].strip().lstrip("+").strip() for part in block).split()
        nodes = [word for word in logical[1:] if "=" not in word]
        model = nodes[-1].lower() if nodes else ""
        if model not in KIT_DEVICES or len(nodes) != KIT_DEVICES[model] + 1:
            if devices is None:
                out.extend(block)
                continue
            raise SplitError(f"{logical[0]} in {cell} is not a kit device with mismatch")
        count = KIT_DEVICES[model]
        name, terminals, bulk = logical[0], logical[1:count + 1], logical[count]
        parameters = [word for word in logical[count + 2:] if not word.lower().startswith("mm_ok=")]
        out.append(" ".join([name, *terminals, logical[count + 1], *parameters, "mm_ok=0"]))
        out.append(f"* idle twin, takes {name}'s mismatch draws")
        out.append(" ".join([f"{name}_draw", *[bulk] * count, logical[count + 1], *parameters]))
        patched.append(name)

    if not patched:
        raise SplitError(f"no kit device of {cell} to switch off")
    if devices is not None:
        missing = sorted(set(name.lower() for name in devices) - set(name.lower() for name in patched))
        if missing:
            raise SplitError(f"{cell} has no device {', '.join(missing)}")
    return "\n".join(out) + "\n", patched


def scratch_copy(name, files):
    """A copy of the project with its own patched schematics; returns its root and what was patched."""
    target = SCRATCH / name
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(ROOT, target, ignore=shutil.ignore_patterns(*LEFT_OUT))
    for path in BUILT:
        if not (ROOT / path).exists():
            raise SplitError(f"{path} is missing; run make build first")
        (target / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / path, target / path)

    patched = {}
    for path, cells in files.items():
        text = (target / path).read_text()
        for cell, devices in cells.items():
            text, names = switch_off(text, cell, devices)
            patched[cell] = names
        (target / path).write_text(text)
    return target, patched


def run_set(root):
    """The model bench over the samples at the corner. The corner's own temperature is given
    again, so that the rows at the corner and at 85 C share one run a sample."""
    command = ["signoff", "sim", "signoff/kalora.toml", "model", "--corner", CORNER, "--samples", str(SAMPLES),
               "--at", f"temp={TEMP}", "--out", str(OUT), "-j", "2"]
    with open(root / "signoff.log", "w") as log:
        finished = subprocess.run(command, cwd=root, stdout=log, stderr=subprocess.STDOUT)
    # 1 is also the status of a missed row, so the figures decide
    if finished.returncode not in (0, 1):
        raise SplitError(f"signoff stopped with status {finished.returncode}; see {root / 'signoff.log'}")


# figures

def read_figures(path, names=FIGURES):
    """The named figures that a bench printed as `name = number`."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SplitError(f"{path}: cannot read: {error}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SplitError(f"{path}: {match[1]} is '{match[2]}', not a number") from None
        if not np.isfinite(value):
            raise SplitError(f"{path}: {match[1]} is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SplitError(f"{path}: no {', '.join(missing)}; the run failed or printed too little")
    return found


def run_folders(spec):
    """The nominal run's folder and each sample's, one each."""
    folders = [path for path in Path(spec).glob("*") if path.is_dir()]
    nominal = [path for path in folders if "_sample_" not in path.name]
    if len(nominal) != 1:
        raise SplitError(f"{spec}: {len(nominal)} runs without mismatch, not one")
    samples = {}
    for sample in range(1, SAMPLES + 1):
        matches = [path for path in folders if path.name.endswith(f"_sample_{sample}")]
        if len(matches) != 1:
            raise SplitError(f"{spec}: {len(matches)} runs of sample {sample}, not one")
        samples[sample] = matches[0]
    return nominal[0], samples


def read_set(root):
    nominal, samples = run_folders(root / OUT / "spec/model")
    return (read_figures(nominal / "command.log"),
            {sample: read_figures(folder / "command.log") for sample, folder in samples.items()})


def check_same(results, figures, what):
    """Fail unless every set gives each figure within its tolerance of the first set."""
    (first_name, first), *others = results.items()
    for name, values in others:
        for figure, tolerance in figures.items():
            if abs(values[figure] - first[figure]) > tolerance:
                raise SplitError(f"{what}: {figure} is {values[figure]:g} in {name} against "
                                 f"{first[figure]:g} in {first_name}")


def statistics(codes, drifts, nominal_code):
    """Mean, standard deviation (of a sample), range, and the fitted line of drift against the
    trim code's distance from the nominal code, with the share of the variance that it explains."""
    codes, drifts = np.asarray(codes, float), np.asarray(drifts, float)
    if len(drifts) < 3:
        raise SplitError("fewer than three samples to fit")
    if np.ptp(codes) == 0:
        raise SplitError("every sample has the same trim code, so there is no slope to fit")
    slope, at_nominal = np.polyfit(codes - nominal_code, drifts, 1)
    residual = drifts - (at_nominal + slope * (codes - nominal_code))
    return {"mean": drifts.mean(), "sigma": drifts.std(ddof=1), "low": drifts.min(), "high": drifts.max(),
            "range": np.ptp(drifts), "slope": slope, "at_nominal": at_nominal,
            "explained": 1 - residual.var() / drifts.var()}


def table(labels, nominal, samples):
    names = list(labels)
    lines = ["Drift of the trimmed offset at fast_hot (mV), trim code and trimmed offset at 27 C, 3.3 V (mV)", ""]
    lines.append(f"{'Sample':>8}" + "".join(f"  {labels[name]:>36}" for name in names))
    lines.append(f"{'':>8}" + "".join(f"  {'code':>8} {'offset':>12} {'drift':>14}" for name in names))
    for sample in range(1, SAMPLES + 1):
        lines.append(f"{sample:>8}" + "".join(
            f"  {samples[name][sample]['trim_code']:>8.0f} {samples[name][sample]['trimmed_offset_mv']:>12.4f}"
            f" {samples[name][sample]['drift_mv']:>14.4f}" for name in names))
    nominal_code = nominal[names[0]]["trim_code"]
    lines.append(f"{'nominal':>8}" + "".join(
        f"  {nominal[name]['trim_code']:>8.0f} {nominal[name]['trimmed_offset_mv']:>12.4f}"
        f" {nominal[name]['drift_mv']:>14.4f}" for name in names))
    lines.append("")

    found = {name: statistics([samples[name][sample]["trim_code"] for sample in samples[name]],
                              [samples[name][sample]["drift_mv"] for sample in samples[name]], nominal_code)
             for name in names}
    rows = (("mean (mV)", "mean", 4), ("sigma (mV)", "sigma", 4), ("lowest (mV)", "low", 4),
            ("highest (mV)", "high", 4), ("range (mV)", "range", 4), ("slope (mV/code)", "slope", 5),
            (f"at code {nominal_code:.0f} (mV)", "at_nominal", 4), ("variance explained", "explained", 3))
    lines.append(f"{'':>20}" + "".join(f"  {labels[name]:>36}" for name in names))
    for title, key, digits in rows:
        lines.append(f"{title:>20}" + "".join(f"  {found[name][key]:>36.{digits}f}" for name in names))
    return "\n".join(lines), found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--no-run", action="store_true", help="read the runs already under build/drift_split")
    arguments = parser.parse_args()

    labels, nominal, samples = {}, {}, {}
    try:
        for name, label, files in SETS:
            root = SCRATCH / name
            if not arguments.no_run:
                root, patched = scratch_copy(name, files)
                for cell, devices in patched.items():
                    print(f"{name}: mm_ok=0 on {len(devices)} devices of {cell} ({', '.join(devices)})")
                run_set(root)
            labels[name] = label
            nominal[name], samples[name] = read_set(root)

        check_same(nominal, NOMINAL_FIGURES, "the idle twins moved the run without mismatch")
        for sample in range(1, SAMPLES + 1):
            check_same({name: samples[name][sample] for name in samples}, DRAW_FIGURES,
                       f"sample {sample} drew the array differently, so the draw order moved")
        text, _ = table(labels, nominal, samples)
    except SplitError as error:
        print(f"drift split: {error}", file=sys.stderr)
        return 1

    print(text)
    if not arguments.no_run:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"\nCPU time of the runs: {(used.ru_utime + used.ru_stime) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())

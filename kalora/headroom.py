"""Headroom bench: saturation margins of the buffer and bias, and the balance of their replica nodes."""

import os
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .blocks import bias_instance, buffer_instance, check_leading, trim_dac_instance
from .search import KIT_MOS, DeckError, element_lines, instance_cell, operating_point, subcircuit_ports
from .session import Session, SpiceError, print_values

ROOT = Path(__file__).resolve().parent.parent
CHECKED = {"kalora_bias": ("spice/kalora_bias.spice", "xbias"),
           "kalora_buffer": ("spice/kalora_buffer.spice", "xbuffer")}
INCLUDED = ("spice/kalora_bias.spice", "spice/kalora_buffer.spice", "spice/kalora_trim_dac.spice",
            "spice/kalora_trim_shifter.spice")
SWITCH_CELLS = ("kalora_trim_pass", "kalora_trim_shifter", "kalora_level_shifter")
OUTPUT_PORT = "out"

# input levels of codes 0, 512 and 1023, and the loop bench's trim code
CODES = {0: 0.250, 512: 0.762, 1023: 1.273}
TRIM_CODE = 32

QUANTITIES = ("vds", "vdss", "vsat")
PAIRS = {"class_ab_low": ("v(xbuffer.low_a)", "v(xbuffer.gate_n)"),
         "class_ab_high": ("v(xbuffer.high_a)", "v(xbuffer.gate_p)"),
         "fold_difference": ("v(xbuffer.fold_a)", "v(xbuffer.fold_b)")}
TABLE = "headroom.csv"


class HeadroomError(Exception):
    """The bench finds no device to check, or nothing to compare."""


@dataclass(frozen=True)
class Device:
    path: tuple
    model: str
    group: tuple

    @property
    def name(self):
        return ".".join(self.path)

    @property
    def group_name(self):
        return ".".join(self.group)

    def vector(self, quantity):
        return f"@n.{self.name}.n{self.model}[{quantity}]"


def checked_devices(text, tops):
    """Every MOS below the top cells that must stay saturated, walked through the subcircuits.

    tops maps a cell to its instance name in the deck. Diode-connected devices, devices
    whose drain is the cell's OUT port and everything inside a switch cell are left out.
    A device of a subcircuit used more than once is grouped under that subcircuit's name.
    """
    ports = subcircuit_ports(text)
    devices = []

    def walk(cell, path, group):
        lines = [words for words in element_lines(text, cell) if words[0].lower().startswith("x")]
        uses = Counter(instance_cell(words) for words in lines)
        for words in lines:
            name = words[0].lower()
            nodes = [word.lower() for word in words[1:] if "=" not in word][:-1]
            child = instance_cell(words)
            if child in KIT_MOS:
                if len(nodes) != 4:
                    raise DeckError(f"{cell}.{name} has {len(nodes)} pins, not drain, gate, source and bulk")
                drain, gate = nodes[:2]
                if drain == gate or (drain == OUTPUT_PORT and OUTPUT_PORT in ports[cell]):
                    continue
                devices.append(Device((*path, name), child, (*group, name)))
            elif child in SWITCH_CELLS:
                continue
            elif child in ports:
                walk(child, (*path, name), (*group, child if uses[child] > 1 else name))
            elif child.startswith("kalora_"):
                raise DeckError(f"{cell}.{name} is a {child}, which the checked files do not define")

    for cell, instance in tops.items():
        if cell not in ports:
            raise DeckError(f"no subcircuit {cell}")
        walk(cell, (instance,), (instance,))
    if not devices:
        raise HeadroomError("no device to check")
    return devices


def smallest(values):
    """(key, value) of the smallest value; the first one seen wins a tie."""
    if not values:
        raise HeadroomError("nothing to compare")
    key = min(values, key=values.get)
    return key, values[key]


def largest_magnitude(values):
    """(key, value) of the value farthest from zero, with its sign."""
    if not values:
        raise HeadroomError("nothing to compare")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def worst_of_groups(devices, margins):
    """Each group's device with the smallest margin: {group: (device, instances)}."""
    groups = {}
    for device in devices:
        groups.setdefault(device.group_name, []).append(device)
    return {group: (min(members, key=lambda device: margins[device.name]), len(members))
            for group, members in groups.items()}


def deck_text(header, vdd, vddd):
    trims = [f"vtrim{bit} trim{bit} 0 {vddd if TRIM_CODE >> bit & 1 else 0}" for bit in range(6)]
    return "\n".join([
        "* Kalora buffer and bias headroom",
        f".include {header}",
        *(f".include {ROOT / path}" for path in INCLUDED),
        "",
        f"vdda vdda 0 {vdd}",
        "vlo lo 0 0.25",
        "vhi hi 0 0.282",
        *trims,
        "",
        "ibias vdda ibias 5u",
        f"vin src 0 dc {CODES[0]}",
        "",
        "* blocks in the draw order of kalora_dac, ahead of the source resistors",
        bias_instance(),
        buffer_instance("inp", "out"),
        trim_dac_instance(),
        "",
        "* the string's source resistance, trim references as the array drives them",
        "xrs src inp 0 rppd w=1u l=154u",
        "xrlo lo trim_lo 0 rppd w=2u l=2u",
        "xrhi hi trim_hi 0 rppd w=1u l=31u",
        "rl out 0 20k",
        "cl out 0 50p",
        ".end", ""])


def measure(spice, devices):
    """Per code: each device's vds, vdsat and margin, and the node pairs' differences (V)."""
    names = [device.vector(quantity) for device in devices for quantity in QUANTITIES]
    nodes = sorted({node for pair in PAIRS.values() for node in pair})
    results = {}
    for code, level in CODES.items():
        operating_point(spice, [f"alter vin dc={level}"], f"the buffer at code {code} ({level} V)")
        values = print_values(spice, names + nodes)
        results[code] = {
            "devices": {device.name: {quantity: values[device.vector(quantity)] for quantity in QUANTITIES}
                        for device in devices},
            "pairs": {figure: values[first] - values[second] for figure, (first, second) in PAIRS.items()}}
    return results


def write_table(path, devices, results, label):
    lines = [f"# {label}; a group of repeated subcircuits shows its smallest margin",
             "group,instances,code,device,vds_mv,vdsat_mv,margin_mv"]
    for code, result in results.items():
        readings = result["devices"]
        margins = {name: reading["vsat"] for name, reading in readings.items()}
        for group, (device, count) in worst_of_groups(devices, margins).items():
            reading = readings[device.name]
            lines.append(f"{group},{count},{code},{device.name},{reading['vds'] * 1e3:.3f},"
                         f"{reading['vdss'] * 1e3:.3f},{reading['vsat'] * 1e3:.3f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "the corner")
    try:
        text = "\n".join((ROOT / path).read_text() for path, _ in CHECKED.values())
        devices = checked_devices(text, {cell: instance for cell, (_, instance) in CHECKED.items()})
        deck = folder / "headroom.sp"
        text = deck_text(header, vdd, vddd)
        check_leading(text, "headroom deck", count=3)
        deck.write_text(text)
        with Session(deck, folder, log="headroom.log") as spice:
            spice.command("set numdgt=12")
            results = measure(spice, devices)
        write_table(folder / TABLE, devices, results,
                    f"Kalora headroom at {corner}, {temp:g} C, {vdd:g} V, trim code {TRIM_CODE}")
    except (HeadroomError, DeckError, SpiceError, OSError) as failure:
        print(f"headroom: {failure}", file=sys.stderr)
        return 1

    print(f"checked_devices = {len(devices)}")
    overall = {}
    for code, result in results.items():
        device, margin = smallest({name: reading["vsat"] for name, reading in result["devices"].items()})
        overall[device, code] = margin
        print(f"margin_min_mv_{code} = {margin * 1e3:.2f}")
        print(f"smallest margin at code {code}: {device} {margin * 1e3:.1f} mV")
    _, margin = smallest(overall)
    print(f"margin_min_mv = {margin * 1e3:.2f}")

    for figure in PAIRS:
        by_code = {code: result["pairs"][figure] for code, result in results.items()}
        for code, difference in by_code.items():
            print(f"{figure}_mv_{code} = {difference * 1e3:.4f}")
        print(f"{figure}_mv = {largest_magnitude(by_code)[1] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

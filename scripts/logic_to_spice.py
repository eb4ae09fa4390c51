#!/usr/bin/env python3
"""Turn the Yosys gate netlist of kalora_logic into a flat SPICE subcircuit.

Yosys's own write_spice does not know the pin order of the kit's cells, so we
read the order from the kit's .subckt lines and connect every pin by name.
"""

import argparse
import re
import sys
from pathlib import Path

OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "L_HI", "L_LO", "GCLK"}
POWER = {"VDD": "VDDD", "VSS": "VSS"}


def kit_pin_orders(spice_path):
    orders = {}
    lines = Path(spice_path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    return orders


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def split_statements(body):
    # Escaped identifiers end at white space, so a ';' inside one is not a break.
    statements, current, escaped = [], [], False
    for char in body:
        if escaped:
            current.append(char)
            if char.isspace():
                escaped = False
            continue
        if char == "\\":
            escaped = True
            current.append(char)
        elif char == ";":
            statements.append("".join(current).strip())
            current = []
        else:
            current.append(char)
    if "".join(current).strip():
        statements.append("".join(current).strip())
    return statements


class Netlist:
    def __init__(self):
        self.module = None
        self.ports = []
        self.widths = {}
        self.cells = []
        self.assigns = []


def parse_range(text):
    match = re.match(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", text)
    if not match:
        return None
    return int(match.group(1)), int(match.group(2))


def parse_verilog(path):
    netlist = Netlist()
    statements = split_statements(strip_comments(Path(path).read_text()))
    for statement in statements:
        statement = statement.strip()
        if not statement or statement == "endmodule":
            continue
        if statement.startswith("endmodule"):
            statement = statement[len("endmodule"):].strip()
            if not statement:
                continue
        head = statement.split(None, 1)[0]
        if head == "module":
            match = re.match(r"module\s+(\S+)\s*\((.*)\)", statement, re.S)
            if not match:
                sys.exit(f"error: cannot read module header: {statement[:60]}")
            if netlist.module is not None:
                sys.exit("error: more than one module, flatten first")
            netlist.module = match.group(1)
            netlist.ports = [p.strip() for p in match.group(2).split(",")]
        elif head in ("input", "output", "inout", "wire"):
            rest = statement[len(head):].strip()
            span = None
            if rest.startswith("["):
                close = rest.index("]")
                span = parse_range(rest[:close + 1])
                rest = rest[close + 1:]
            for name in rest.split(","):
                name = name.strip()
                if name:
                    netlist.widths[name] = span
        elif head == "assign":
            match = re.match(r"assign\s+(.+?)\s*=\s*(.+)$", statement, re.S)
            if not match:
                sys.exit(f"error: cannot read assign: {statement[:60]}")
            netlist.assigns.append((match.group(1).strip(), match.group(2).strip()))
        else:
            match = re.match(r"(\S+)\s+(\S+)\s*\((.*)\)$", statement, re.S)
            if not match:
                sys.exit(f"error: cannot read statement: {statement[:60]}")
            cell_type, instance, body = match.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", body):
                pins[pin] = net.strip()
            netlist.cells.append((cell_type, instance, pins))
    if netlist.module is None:
        sys.exit("error: no module found")
    return netlist


def bits(netlist, name):
    span = netlist.widths.get(name)
    if span is None:
        return [name]
    high, low = span
    step = 1 if high >= low else -1
    return [f"{name}[{i}]" for i in range(low, high + step, step)]


def spice_name(net):
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:].strip()
    match = re.fullmatch(r"_(\d+)_", net)
    if match:
        return "n" + match.group(1)
    match = re.fullmatch(r"(.+?)\s*\[(\d+)\]", net)
    if match:
        net = match.group(1) + match.group(2)
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def wrap(words, first):
    lines, current = [], first
    for word in words:
        if len(current) + 1 + len(word) > 78:
            lines.append(current)
            current = "+"
        current += " " + word
    lines.append(current)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--ports", nargs="+", required=True,
                        help="signal ports in subcircuit order, buses expanded LSB first")
    parser.add_argument("--supplies", nargs="+", default=["VDDD", "VSS"])
    args = parser.parse_args()

    orders = kit_pin_orders(args.kit_spice)
    netlist = parse_verilog(args.verilog)

    # nets joined by assign
    alias = {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    port_bits = []
    for port in args.ports:
        if port not in netlist.widths:
            sys.exit(f"error: port {port} not in module {netlist.module}")
        port_bits += bits(netlist, port)
    missing = set(netlist.ports) - set(args.ports)
    if missing:
        sys.exit(f"error: module ports not placed: {sorted(missing)}")
    port_set = set(port_bits)

    for left, right in netlist.assigns:
        left_bits = bits(netlist, left) if left in netlist.widths else [left]
        right_bits = bits(netlist, right) if right in netlist.widths else [right]
        if len(left_bits) != len(right_bits):
            sys.exit(f"error: assign of unequal widths: {left} = {right}")
        for a, b in zip(left_bits, right_bits):
            a, b = root(a), root(b)
            if a == b:
                continue
            if "'" in a or "'" in b:
                sys.exit(f"error: constant on {a} {b}, map it to a tie cell")
            if a in port_set and b in port_set:
                sys.exit(f"error: ports {a} and {b} are one net")
            if a in port_set:
                alias[b] = a
            else:
                alias[a] = b

    lines = [
        f"* Generated by scripts/logic_to_spice.py from {Path(args.verilog).name}, do not edit",
        wrap([spice_name(b) for b in port_bits] + args.supplies, f".subckt {netlist.module}"),
        "",
    ]

    used_names = set()
    floating = 0
    for cell_type, instance, pins in netlist.cells:
        if cell_type not in orders:
            sys.exit(f"error: cell {cell_type} is not in the kit SPICE")
        nodes = []
        for pin in orders[cell_type]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            net = pins.get(pin, "")
            if not net:
                if pin not in OUTPUT_PINS:
                    sys.exit(f"error: input {pin} of {instance} is open")
                floating += 1
                nodes.append(f"open{floating}")
                continue
            if "'" in net or "{" in net:
                sys.exit(f"error: {instance}.{pin} = {net}, map constants to tie cells")
            nodes.append(spice_name(root(net)))
        extra = set(pins) - set(orders[cell_type])
        if extra:
            sys.exit(f"error: {instance} has pins {sorted(extra)} that {cell_type} lacks")

        # Name a cell after the public net it drives where there is one.
        name = None
        for pin in orders[cell_type]:
            net = pins.get(pin, "")
            if pin in OUTPUT_PINS and net and not re.fullmatch(r"_\d+_", net.strip()):
                name = "x" + spice_name(root(net)).lower()
                break
        if name is None or name in used_names:
            number = re.fullmatch(r"\\?_(\d+)_", instance)
            name = f"xg{number.group(1)}" if number else "x" + spice_name(instance).lower()
        if name in used_names:
            sys.exit(f"error: instance name {name} used twice")
        used_names.add(name)
        lines.append(wrap(nodes + [cell_type], name))

    lines.append(f".ends {netlist.module}")
    Path(args.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

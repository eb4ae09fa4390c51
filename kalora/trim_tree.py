"""The trim DAC with the pass tree's off devices idle, for the tree's leakage at a trim code.

Every 2:1 pass of one tree level is switched by the same trim bit, so each level gets
its own copy of the pass cell in which the device that the code turns off has all four
terminals on its bulk. Device lines, models and sizes stay as they are and in the same
order, so the kit draws the same mismatch for every device as in the trim DAC itself.
"""

import re

from .search import KIT_MOS, DeckError, element_lines, instance_cell, logical_lines, subcircuit_ports

PASS = "kalora_trim_pass"
LEVELS = 6
LEVEL_NODE = re.compile(r"s(\d+)", re.I)


def pass_devices(text):
    """The pass cell's ports and its two devices, each as (words, gate port)."""
    ports = subcircuit_ports(text).get(PASS)
    if ports is None:
        raise DeckError(f"no subcircuit {PASS}")
    for port in ("s", "sn"):
        if port not in ports:
            raise DeckError(f"{PASS} has no port {port.upper()}")
    devices = []
    for words in element_lines(text, PASS):
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if not words[0].lower().startswith("x") or instance_cell(words) not in KIT_MOS or len(nodes) != 5:
            raise DeckError(f"{PASS} holds {words[0]}, which is not a kit MOS device")
        devices.append((words, nodes[1]))
    gates = sorted(gate for _, gate in devices)
    if gates != ["s", "sn"]:
        raise DeckError(f"{PASS} has devices on gates {' '.join(gates)}, not one on S and one on SN")
    return ports, devices


def level_cell(ports, devices, level, bit):
    """The pass cell of one level with the device that the bit turns off made idle."""
    off_gate = "s" if bit == 0 else "sn"
    lines = [f".subckt {PASS}_{level} {' '.join(port.upper() for port in ports)}"]
    for words, gate in devices:
        if gate == off_gate:
            nodes = [word for word in words[1:] if "=" not in word]
            bulk, model = nodes[3], nodes[4]
            sizes = [word for word in words[1:] if "=" in word]
            lines.append(" ".join([words[0], *[bulk] * 4, model, *sizes]))
        else:
            lines.append(" ".join(words))
    lines.append(f".ends {PASS}_{level}")
    return lines


def idle_off_devices(text, code):
    """Text of the trim DAC in which the tree's off devices at a trim code are idle."""
    if not 0 <= code < 1 << LEVELS:
        raise DeckError(f"trim code {code} is outside 0 to {(1 << LEVELS) - 1}")
    ports, devices = pass_devices(text)
    select = ports.index("s")

    out, levels, depth, inside = [], set(), 0, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
            inside = words[1].lower() == PASS
        elif keyword == ".ends":
            depth -= 1
            inside = inside and depth > 0
        elif keyword.startswith("x") and not inside and instance_cell(words) == PASS:
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            match = LEVEL_NODE.fullmatch(nodes[select]) if len(nodes) == len(ports) else None
            if match is None or not 0 <= int(match[1]) < LEVELS:
                raise DeckError(f"{words[0]} drives its pass from {nodes[select] if nodes else 'nothing'}, "
                                f"not from one of the six trim bits")
            level = int(match[1])
            levels.add(level)
            words = [word if word.lower() != PASS else f"{PASS}_{level}" for word in words]
        out.append(" ".join(words))

    if levels != set(range(LEVELS)):
        missing = sorted(set(range(LEVELS)) - levels)
        raise DeckError(f"no pass on trim bit {', '.join(map(str, missing))}")
    for level in range(LEVELS):
        out += level_cell(ports, devices, level, code >> level & 1)
    return "\n".join(["* Kalora trim DAC, tree's off devices idle at trim code " + str(code), *out, ""])

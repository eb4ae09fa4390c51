from collections import defaultdict
from pathlib import Path

import pytest

from kalora.search import KIT_MOS, DeckError, element_lines, elements, subcircuit_ports
from kalora.trim_tree import PASS, idle_off_devices

ROOT = Path(__file__).resolve().parent.parent
TRIM_DAC = (ROOT / "spice/kalora_trim_dac.spice").read_text()
UNIT_LENGTH = 120e-6


def flatten(text, cell, nets, prefix=""):
    """Kit devices below a cell as (path, model, nodes, sizes), nets named from the top."""
    ports = subcircuit_ports(text)
    found = []
    for words in element_lines(text, cell):
        name = words[0].lower()
        if not name.startswith("x"):
            continue
        *nodes, child = [word.lower() for word in words[1:] if "=" not in word]
        mapped = [nets.get(node, f"{prefix}{node}") for node in nodes]
        if child in ports:
            found += flatten(text, child, dict(zip(ports[child], mapped)), f"{prefix}{name}.")
        else:
            sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            found.append((f"{prefix}{name}", child, mapped, sizes))
    return found


def string_taps(devices):
    """Trim string node of each tap, walking the poly units up from TRIM_LO."""
    units = defaultdict(list)
    for _, model, nodes, sizes in devices:
        if model == "rppd":
            length = float(sizes["l"].rstrip("u")) * 1e-6
            units[nodes[0]].append((nodes[1], length))
    taps, node, position = {0: "trim_lo"}, "trim_lo", 0.0
    while node in units:
        (node, length), = units[node]
        position += length / UNIT_LENGTH
        if abs(position - round(position)) < 0.01:
            taps[round(position)] = node
    return taps


def reached_taps(text, code):
    """String taps that TRIM_SEL reaches through the tree devices that still conduct."""
    top = "kalora_trim_dac"
    ports = subcircuit_ports(text)[top]
    devices = flatten(text, top, {port: port for port in ports})
    channels = defaultdict(set)
    for path, model, nodes, _ in devices:
        if model in KIT_MOS and ".xlift" not in f".{path}" and len(set(nodes)) > 1:
            drain, _, source, _ = nodes
            channels[drain].add(source)
            channels[source].add(drain)
    seen, front = {"trim_sel"}, ["trim_sel"]
    while front:
        for node in channels[front.pop()] - seen:
            seen.add(node)
            front.append(node)
    return sorted(tap for tap, node in string_taps(devices).items() if node in seen)


def test_string_has_64_taps_from_trim_lo_to_trim_hi():
    taps = string_taps(flatten(TRIM_DAC, "kalora_trim_dac", {"trim_lo": "trim_lo", "trim_hi": "trim_hi"}))
    assert sorted(taps) == list(range(64))
    assert taps[63] == "trim_hi"


@pytest.mark.parametrize("code", [0, 1, 21, 31, 32, 37, 42, 63])
def test_only_the_selected_tap_stays_on_trim_sel(code):
    assert reached_taps(idle_off_devices(TRIM_DAC, code), code) == [code]


def test_each_level_idles_the_device_that_its_bit_turns_off():
    text = idle_off_devices(TRIM_DAC, 0b100101)
    assert "xn_a VSS VSS VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1" in element_text(text, f"{PASS}_0")
    assert "xn_b OUT S B VSS sg13_hv_nmos w=0.5u l=1u ng=1" in element_text(text, f"{PASS}_0")
    assert "xn_b VSS VSS VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1" in element_text(text, f"{PASS}_1")
    assert "xn_a OUT SN A VSS sg13_hv_nmos w=0.5u l=1u ng=1" in element_text(text, f"{PASS}_1")


def element_text(text, cell):
    return [" ".join(words) for words in element_lines(text, cell)]


def test_devices_keep_their_models_sizes_and_order():
    original = flatten(TRIM_DAC, "kalora_trim_dac", {})
    variant = flatten(idle_off_devices(TRIM_DAC, 42), "kalora_trim_dac", {})
    assert [(path, model, sizes) for path, model, _, sizes in variant] == \
        [(path, model, sizes) for path, model, _, sizes in original]
    idle = [path for path, _, nodes, _ in variant if len(set(nodes)) == 1]
    assert len(idle) == 63


def test_other_cells_are_left_as_they_are():
    variant = idle_off_devices(TRIM_DAC, 7)
    for cell in ["kalora_trim_unit", "kalora_trim_dac", "kalora_trim_seg3"]:
        before = [(name, child) for name, child in elements(TRIM_DAC, cell)]
        after = [(name, child if child is None or not child.startswith(PASS) else PASS)
                 for name, child in elements(variant, cell)]
        assert after == before


BROKEN = [
    (lambda text: text.replace(".subckt kalora_trim_pass ", ".subckt kalora_trim_switch "), "no subcircuit"),
    (lambda text: text.replace("xn_b OUT S B VSS", "xn_b OUT SN B VSS"), "not one on S and one on SN"),
    (lambda text: text.replace("xpass LO HI OUT S0 S0N VSS", "xpass LO HI OUT bit0 S0N VSS"), "from bit0"),
    (lambda text: text.replace("xpass sel_low sel_high TRIM_SEL s5 s5n VSS", "xpass sel_low sel_high TRIM_SEL s4 s4n VSS"),
     "no pass on trim bit 5"),
]


@pytest.mark.parametrize("change, message", BROKEN)
def test_tree_that_cant_be_read_fails(change, message):
    changed = change(TRIM_DAC)
    assert changed != TRIM_DAC
    with pytest.raises(DeckError, match=message):
        idle_off_devices(changed, 5)


@pytest.mark.parametrize("code", [-1, 64])
def test_code_outside_the_trim_range_fails(code):
    with pytest.raises(DeckError, match="outside 0 to 63"):
        idle_off_devices(TRIM_DAC, code)

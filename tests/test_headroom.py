import re

import pytest

from kalora.blocks import check_leading
from kalora.headroom import (CHECKED, CODES, PAIRS, ROOT, Device, HeadroomError, checked_devices, deck_text,
                             largest_magnitude, measure, smallest, worst_of_groups, write_table)
from kalora.search import DeckError, logical_lines
from kalora.session import SpiceError

# made-up blocks: a pair used twice, a switch, a shifter, a diode, an output device and a capacitor
BLOCKS = """
.subckt unit_pair GA GB DA DB VB VDDA
xp_src s VB VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1
xp_a DA GA s s sg13_hv_pmos w=1u l=2u ng=1
xp_b DB GB s s sg13_hv_pmos w=1u l=2u ng=1
.ends unit_pair

.subckt kalora_trim_pass A B OUT S SN VSS
xn_a OUT SN A VSS sg13_hv_nmos w=0.5u l=1u ng=1
xn_b OUT S B VSS sg13_hv_nmos w=0.5u l=1u ng=1
.ends kalora_trim_pass

.subckt amp VDDA VSS IN OUT VB BIT
xn_diode vb_n vb_n VSS VSS sg13_hv_nmos w=2u l=2u ng=1
xn_sink fold vb_n VSS VSS sg13_hv_nmos w=4u l=2u ng=2
xn_casc gate fold_c fold VSS
+ sg13_hv_nmos w=4u l=1u ng=2
xp_out OUT gate VDDA VDDA sg13_hv_pmos w=10u l=0.5u ng=2
xn_out OUT gate VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1
xs_lift BIT bit_a VDDA VDDA VSS kalora_level_shifter
xs_bit ga IN ga2 bit_a bit_b VSS kalora_trim_pass
xt0 ga IN fold gate VB VDDA unit_pair
xt1 ga IN fold gate VB VDDA unit_pair
xc_comp OUT fold cap_cmim w=10u l=10u
.ends amp

.subckt ref IBIAS VB VDDA VSS
xp_ref VB VB VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1
xn_mirror IBIAS VB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
.ends ref
"""
TOPS = {"ref": "xref", "amp": "xamp"}


def names(devices):
    return [device.name for device in devices]


# device rule

def test_rule_keeps_sources_and_cascodes_and_walks_the_pairs():
    devices = checked_devices(BLOCKS, TOPS)
    assert names(devices) == ["xref.xn_mirror", "xamp.xn_sink", "xamp.xn_casc",
                              "xamp.xt0.xp_src", "xamp.xt0.xp_a", "xamp.xt0.xp_b",
                              "xamp.xt1.xp_src", "xamp.xt1.xp_a", "xamp.xt1.xp_b"]


def test_rule_leaves_out_diodes_output_devices_and_switches():
    found = names(checked_devices(BLOCKS, TOPS))
    for left_out in ["xref.xp_ref", "xamp.xn_diode", "xamp.xp_out", "xamp.xn_out", "xamp.xs_bit.xn_a"]:
        assert left_out not in found
    assert not any(name.startswith(("xamp.xs_", "xamp.xc_")) for name in found)


def test_repeated_subcircuit_is_one_group_and_a_single_device_its_own():
    devices = {device.name: device for device in checked_devices(BLOCKS, TOPS)}
    assert devices["xamp.xt0.xp_a"].group_name == "xamp.unit_pair.xp_a"
    assert devices["xamp.xt1.xp_a"].group_name == "xamp.unit_pair.xp_a"
    assert devices["xamp.xn_casc"].group_name == "xamp.xn_casc"


def test_drain_on_an_inner_net_named_out_is_still_checked():
    text = ".subckt cell A B\nxn_sink out bias 0 0 sg13_hv_nmos w=1u l=1u\n.ends cell\n"
    assert names(checked_devices(text, {"cell": "xcell"})) == ["xcell.xn_sink"]


def test_vector_names_follow_the_kit_device_inside():
    device = Device(("xtrim", "xlift0", "xp_src"), "sg13_hv_pmos", ("xtrim", "kalora_trim_shifter", "xp_src"))
    assert device.vector("vsat") == "@n.xtrim.xlift0.xp_src.nsg13_hv_pmos[vsat]"


def test_blocks_without_a_checked_device_fail():
    text = ".subckt cell A B\nxn_diode a a 0 0 sg13_hv_nmos w=1u l=1u\n.ends cell\n"
    with pytest.raises(HeadroomError, match="no device"):
        checked_devices(text, {"cell": "xcell"})


def test_undefined_project_cell_and_missing_top_fail():
    text = ".subckt cell A B\nxnew a b kalora_new_block\n.ends cell\n"
    with pytest.raises(DeckError, match="kalora_new_block"):
        checked_devices(text, {"cell": "xcell"})
    with pytest.raises(DeckError, match="no subcircuit"):
        checked_devices(BLOCKS, {"missing": "xmissing"})


def test_project_files_check_the_auxiliary_pair_and_its_tail():
    text = "\n".join((ROOT / path).read_text() for path, _ in CHECKED.values())
    devices = {device.name: device for device in
               checked_devices(text, {cell: instance for cell, (_, instance) in CHECKED.items()})}
    for name in ["xp_aux_tail", "xp_aux_casc", "xp_aux_sel", "xp_aux_mid"]:
        assert devices[f"xbuffer.{name}"].group_name == f"xbuffer.{name}"
    assert {device.path[0] for device in devices.values()} == {"xbias", "xbuffer"}


# worst of

def test_smallest_margin_in_either_order():
    assert smallest({"xamp.xn_casc": -0.103, "xamp.xn_sink": 0.190}) == ("xamp.xn_casc", -0.103)
    assert smallest({"xamp.xn_sink": 0.190, "xamp.xn_casc": -0.103}) == ("xamp.xn_casc", -0.103)


def test_largest_magnitude_keeps_its_sign_in_either_order():
    assert largest_magnitude({0: -0.098, 512: 0.061}) == (0, -0.098)
    assert largest_magnitude({0: 0.061, 512: -0.098}) == (512, -0.098)
    assert largest_magnitude({0: 0.0012, 512: -0.0005}) == (0, 0.0012)


def test_group_shows_its_worst_instance_in_either_order():
    devices = checked_devices(BLOCKS, TOPS)
    margins = {device.name: 0.5 for device in devices}
    for low, high in (("xamp.xt0.xp_a", "xamp.xt1.xp_a"), ("xamp.xt1.xp_a", "xamp.xt0.xp_a")):
        margins.update({low: 0.02, high: 0.3})
        worst, count = worst_of_groups(devices, margins)["xamp.unit_pair.xp_a"]
        assert (worst.name, count) == (low, 2)


def test_nothing_to_compare_fails():
    with pytest.raises(HeadroomError):
        smallest({})
    with pytest.raises(HeadroomError):
        largest_magnitude({})


class FakeSpice:
    """Answers every print with fixed values, margins lower at the higher input levels."""

    def __init__(self, nodes, fallback=False, drop=None):
        self.nodes = nodes
        self.fallback = fallback
        self.drop = drop
        self.level = None
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        match = re.search(r"alter vin dc=(\S+)", text)
        if match:
            self.level = float(match[1])
            return ["Note: Transient op started"] if self.fallback else []
        printed = []
        for name in text.split()[1:]:
            if name == self.drop:
                continue
            if name.startswith("@"):
                value = {"vds": 0.5, "vdss": 0.2}.get(name[name.index("[") + 1:-1], 0.3 - self.level / 10)
                if name.startswith("@n.xamp.xt1.xp_b"):
                    value -= 0.25
            else:
                value = self.nodes[name]
            printed.append(f"{name} = {value:.12e}")
        return printed


NODES = {"v(xbuffer.low_a)": 0.600, "v(xbuffer.gate_n)": 0.610, "v(xbuffer.high_a)": 2.700,
         "v(xbuffer.gate_p)": 2.695, "v(xbuffer.fold_a)": 0.4905, "v(xbuffer.fold_b)": 0.4915}


def test_measure_reads_each_code_and_the_signed_differences(tmp_path):
    devices = checked_devices(BLOCKS, TOPS)
    spice = FakeSpice(NODES)
    results = measure(spice, devices)

    assert list(results) == list(CODES)
    assert [float(re.search(r"dc=(\S+)", text)[1]) for text in spice.commands if "alter vin" in text] == \
        list(CODES.values())
    assert all(text.rstrip().endswith("op") for text in spice.commands if "alter vin" in text)
    top = results[1023]
    assert top["devices"]["xamp.xt1.xp_b"]["vsat"] == pytest.approx(0.3 - 0.1273 - 0.25)
    assert top["devices"]["xamp.xn_casc"]["vsat"] == pytest.approx(0.3 - 0.1273)
    assert top["pairs"]["class_ab_low"] == pytest.approx(-0.010)
    assert top["pairs"]["class_ab_high"] == pytest.approx(0.005)
    assert top["pairs"]["fold_difference"] == pytest.approx(-0.001)
    assert set(top["pairs"]) == set(PAIRS)

    write_table(tmp_path / "headroom.csv", devices, results, "test")
    rows = [line.split(",") for line in (tmp_path / "headroom.csv").read_text().splitlines()[2:]]
    assert len(rows) == 3 * 6
    worst = next(row for row in rows if row[0] == "xamp.unit_pair.xp_b" and row[2] == "1023")
    assert worst[1] == "2" and worst[3] == "xamp.xt1.xp_b"
    assert float(worst[6]) == pytest.approx((0.3 - 0.1273 - 0.25) * 1e3, abs=1e-3)


def test_transient_operating_point_fails():
    with pytest.raises(SpiceError, match="code 0"):
        measure(FakeSpice(NODES, fallback=True), checked_devices(BLOCKS, TOPS))


def test_missing_device_value_fails_the_measurement():
    with pytest.raises(SpiceError, match="xt1.xp_b"):
        measure(FakeSpice(NODES, drop="@n.xamp.xt1.xp_b.nsg13_hv_pmos[vsat]"), checked_devices(BLOCKS, TOPS))


# deck

def test_deck_wires_the_loop_bench_fixture():
    lines = deck_text("header.spice", 3.6, 1.32).splitlines()
    assert lines[0].startswith("*")
    assert ".include header.spice" in lines
    for line in ["vtrim0 trim0 0 0", "vtrim4 trim4 0 0", "vtrim5 trim5 0 1.32", "vdda vdda 0 3.6",
                 "ibias vdda ibias 5u", "xrs src inp 0 rppd w=1u l=154u", "xrlo lo trim_lo 0 rppd w=2u l=2u",
                 "xrhi hi trim_hi 0 rppd w=1u l=31u", "vlo lo 0 0.25", "vhi hi 0 0.282", "rl out 0 20k",
                 "cl out 0 50p"]:
        assert line in lines
    logical = logical_lines("\n".join(lines))
    buffer = next(line for line in logical if line.startswith("xbuffer ")).split()
    trim = next(line for line in logical if line.startswith("xtrim ")).split()
    assert buffer[3:8] == ["inp", "out", "out", "trim_sel", "trim_mid"]
    assert buffer[-1] == "kalora_buffer"
    assert trim[1:11] == [*(f"trim{bit}" for bit in range(6)), "trim_lo", "trim_hi", "trim_sel", "trim_mid"]
    assert trim[-1] == "kalora_trim_dac"


def test_deck_draws_the_blocks_ahead_of_its_own_resistors():
    text = deck_text("header.spice", 3.3, 1.2)
    check_leading(text, "headroom deck", count=3)
    order = [line.split()[0] for line in logical_lines(text) if line.startswith("x")]
    assert order == ["xbias", "xbuffer", "xtrim", "xrs", "xrlo", "xrhi"]
    moved = text.replace("xbias ", "xrfirst src inp 0 rppd w=1u l=1u\nxbias ", 1)
    with pytest.raises(DeckError, match="headroom deck expands rppd"):
        check_leading(moved, "headroom deck", count=3)

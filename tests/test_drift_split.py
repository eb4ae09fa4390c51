import numpy as np
import pytest

from scripts.drift_split import (ROOT, SAMPLES, SETS, SplitError, check_same, read_figures, run_folders,
                                 statistics, switch_off)

NETLIST = """* test buffer
.subckt pair GA GB DA DB VBP VDDA
xp_tail ptail VBP VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1  ; tail unit
xp_a DA GA ptail src sg13_hv_pmos
+ w=0.7u l=2.8u ng=1
.ends pair

.subckt unit A B VSS
xr A B VSS rppd w=0.5u l=120u
.ends unit

.subckt core A B VBN VSS VDDA
xn_sink_a A VBN VSS VSS sg13_hv_nmos w=16u l=2u ng=8 mm_ok=1
xn_sink_b B VBN VSS VSS sg13_hv_nmos w=16u l=2u ng=8
xs_lift A B VSS shifter
xt00 A B A B VBN VDDA pair
.ends core
"""

LOG = """trim_code = 25
trimmed_offset_mv = -0.2229
drift_mv = 0.5072
loop_gain_db = 78.73
string_uv_512 = 46.741
string_uv_1023 = -70.405
"""


def test_switched_off_device_keeps_its_draws_in_a_twin():
    text, names = switch_off(NETLIST, "core", ("xn_sink_a",))
    lines = text.splitlines()

    assert names == ["xn_sink_a"]
    at = lines.index("xn_sink_a A VBN VSS VSS sg13_hv_nmos w=16u l=2u ng=8 mm_ok=0")
    assert lines[at + 2] == "xn_sink_a_draw VSS VSS VSS VSS sg13_hv_nmos w=16u l=2u ng=8"
    assert "xn_sink_b B VBN VSS VSS sg13_hv_nmos w=16u l=2u ng=8" in lines
    assert text.count("mm_ok=0") == 1


def test_every_kit_device_of_a_cell_and_its_continuation_lines():
    text, names = switch_off(NETLIST, "pair")
    lines = text.splitlines()

    assert names == ["xp_tail", "xp_a"]
    assert "xp_a DA GA ptail src sg13_hv_pmos w=0.7u l=2.8u ng=1 mm_ok=0" in lines
    assert "xp_a_draw src src src src sg13_hv_pmos w=0.7u l=2.8u ng=1" in lines
    assert not any(line.startswith("+") for line in lines)
    assert "xn_sink_a A VBN VSS VSS sg13_hv_nmos w=16u l=2u ng=8 mm_ok=1" in lines


def test_poly_unit_keeps_its_draws_in_a_twin_on_its_body():
    text, names = switch_off(NETLIST, "unit")
    lines = text.splitlines()

    assert names == ["xr"]
    at = lines.index("xr A B VSS rppd w=0.5u l=120u mm_ok=0")
    assert lines[at + 2] == "xr_draw VSS VSS VSS rppd w=0.5u l=120u"


def test_auxiliary_set_patches_the_pair_and_every_trim_unit_of_the_project():
    files = dict((name, files) for name, _, files in SETS)["auxiliary"]
    patched = {}
    for path, cells in files.items():
        text = (ROOT / path).read_text()
        for cell, devices in cells.items():
            text, patched[cell] = switch_off(text, cell, devices)
        assert text.count("mm_ok=0") == sum(len(patched[cell]) for cell in cells)

    assert patched == {"kalora_buffer": ["xp_aux_tail", "xp_aux_casc", "xp_aux_sel", "xp_aux_mid"],
                       "kalora_trim_unit": ["xr"], "kalora_trim_dac": ["xmid_low", "xmid_high"]}


def test_core_set_patches_the_sinks_and_top_mirror_of_the_project():
    files = dict((name, files) for name, _, files in SETS)["core"]
    (path, cells), = files.items()
    (cell, devices), = cells.items()
    _, names = switch_off((ROOT / path).read_text(), cell, devices)
    assert names == ["xn_sink_a", "xn_sink_b", "xp_top_a", "xp_top_b"]


@pytest.mark.parametrize("cell, devices, message", [
    ("core", ("xn_sink_a", "xp_top_a"), "no device xp_top_a"),
    ("core", ("xt00",), "not a kit device with mismatch"),
    ("core", ("xs_lift",), "not a kit device with mismatch"),
    ("pair", ("xn_sink_a",), "no kit device of pair"),
    ("missing", None, "no kit device of missing"),
])
def test_device_that_cant_be_switched_off_fails(cell, devices, message):
    with pytest.raises(SplitError, match=message):
        switch_off(NETLIST, cell, devices)


def test_figures_of_a_run(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)

    found = read_figures(log)

    assert found == {"trim_code": 25, "trimmed_offset_mv": -0.2229, "drift_mv": 0.5072,
                     "string_uv_512": 46.741, "string_uv_1023": -70.405}


@pytest.mark.parametrize("text, message", [
    (LOG.replace("drift_mv = 0.5072\n", ""), "no drift_mv"),
    (LOG.replace("0.5072", "0.50x2"), "not a number"),
    (LOG.replace("0.5072", "nan"), "not finite"),
    ("model: the buffer at trim code 31 did not converge\n", "no trim_code"),
])
def test_failed_or_garbled_run_fails(tmp_path, text, message):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(SplitError, match=message):
        read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(SplitError, match="cannot read"):
        read_figures(tmp_path / "command.log")


def make_runs(root, samples):
    (root / "fast_hot_temp_85.0").mkdir()
    for sample in samples:
        (root / f"fast_hot_temp_85.0_sample_{sample}").mkdir()
    return root


def test_one_folder_a_sample(tmp_path):
    nominal, samples = run_folders(make_runs(tmp_path, range(1, SAMPLES + 1)))
    assert nominal.name == "fast_hot_temp_85.0"
    assert samples[1].name.endswith("_sample_1") and samples[10].name.endswith("_sample_10")


def test_missing_sample_fails(tmp_path):
    with pytest.raises(SplitError, match="0 runs of sample 7"):
        run_folders(make_runs(tmp_path, [sample for sample in range(1, SAMPLES + 1) if sample != 7]))


def test_slope_and_spread_of_a_known_line():
    codes = np.array([22, 25, 28, 31, 34, 37, 40])
    drifts = 0.42 - 0.02 * (codes - 31) + np.array([0.01, -0.01, 0, 0, 0, -0.01, 0.01])

    found = statistics(codes, drifts, nominal_code=31)

    assert found["slope"] == pytest.approx(-0.02, abs=1e-9)
    assert found["at_nominal"] == pytest.approx(0.42, abs=1e-9)
    assert found["sigma"] == pytest.approx(np.std(drifts, ddof=1))
    assert found["range"] == pytest.approx(0.36)
    assert 0.98 < found["explained"] < 1


def test_one_code_has_no_slope():
    with pytest.raises(SplitError, match="same trim code"):
        statistics([31, 31, 31], [0.1, 0.2, 0.3], nominal_code=31)


def test_moved_draw_fails():
    same = {"string_uv_512": 46.741}
    check_same({"base": same, "core": dict(same)}, {"string_uv_512": 0.01}, "sample 1")
    with pytest.raises(SplitError, match="sample 1: string_uv_512 is -50.369 in core"):
        check_same({"base": same, "core": {"string_uv_512": -50.369}}, {"string_uv_512": 0.01}, "sample 1")

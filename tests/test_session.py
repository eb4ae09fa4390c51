import pytest

from kalora.session import Session, SpiceError, print_values, read_printed

DIVIDER = """divider
v1 top 0 dc 1.2
r1 top mid 3k
r2 mid 0 1k
.end
"""


@pytest.fixture
def session(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    with Session(deck, tmp_path) as spice:
        yield spice


def test_divider_value(session):
    session.command("op")
    assert session.value("v(mid)") == pytest.approx(0.3, rel=1e-9)


def test_altered_source_is_seen(session):
    session.command("alter v1 dc=2.4\nop")
    assert session.value("v(mid)") == pytest.approx(0.6, rel=1e-9)


def test_unknown_vector_fails(session):
    session.command("op")
    with pytest.raises(SpiceError):
        session.value("v(nowhere)")


def test_error_line_fails(session):
    with pytest.raises(SpiceError, match="ngspice"):
        session.command("echo ERROR: planted")


def test_failed_measure_fails(tmp_path):
    deck = tmp_path / "ramp.sp"
    deck.write_text("ramp\nv1 a 0 pwl(0 0 1u 1)\nr1 a 0 1k\n.end\n")
    with Session(deck, tmp_path) as spice:
        spice.command("tran 10n 1u")
        with pytest.raises(SpiceError):
            spice.command("meas tran crossing when v(a)=2")


# values printed by ngspice

VSAT = "@n.xamp.xn_casc.nsg13_hv_nmos[vsat]"
VDS = "@n.xamp.xn_casc.nsg13_hv_nmos[vds]"


def test_values_are_read_to_full_precision():
    printed = ["ngspice 10008 -> print ...", f"{VSAT} = -1.034450000000e-01", f"{VDS} = 8.846800000000e-02"]
    assert read_printed(printed, [VSAT, VDS]) == {VSAT: -0.103445, VDS: 0.088468}


@pytest.mark.parametrize("printed", [
    [f"{VDS} = 8.8468e-02"],
    [f"{VSAT} = -1.03e-0l", f"{VDS} = 8.8468e-02"],
    [f"{VSAT} = nan", f"{VDS} = 8.8468e-02"],
    [f"{VSAT} = ", f"{VDS} = 8.8468e-02"],
])
def test_missing_or_garbled_value_fails(printed):
    with pytest.raises(SpiceError, match="vsat"):
        read_printed(printed, [VSAT, VDS])


def test_long_lists_are_printed_in_chunks(session):
    session.command("op")
    names = ["v(top)", "v(mid)"] * 40
    values = print_values(session, names, chunk=7)
    assert values == {"v(top)": pytest.approx(1.2, rel=1e-9), "v(mid)": pytest.approx(0.3, rel=1e-9)}

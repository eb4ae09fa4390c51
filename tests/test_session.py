import pytest

from kalora.session import Session, SpiceError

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

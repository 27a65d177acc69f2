import math

import numpy as np
import pytest

from ctb.ngspice import Session, SpiceError, checked

DIVIDER = """divider
v1 1 0 2
r1 1 2 1k
r2 2 0 1k
.end
"""


@pytest.fixture
def session(tmp_path):
    spice = Session(tmp_path / "ngspice.log")
    spice.load(DIVIDER)
    return spice


# values handed over by ngspice
@pytest.mark.parametrize("data", [None, [], ["abc"], [math.nan], [1.0, math.inf], "x"])
def test_checked_refuses(data):
    with pytest.raises(SpiceError):
        checked("v(out)", data)


def test_checked_passes_numbers():
    assert np.array_equal(checked("v(out)", [0.5, 1.5]), [0.5, 1.5])


def test_value(session):
    assert session.analysis("op") == pytest.approx(27.0)
    assert session.value("v(2)") == pytest.approx(1.0)


def test_missing_vector(session):
    session.analysis("op")
    with pytest.raises(SpiceError, match="no vector"):
        session.value("v(9)")


def test_garbled_vector(session):
    session.analysis("op")
    session.command("let broken = v(2) * 1e308 * 1e308")
    with pytest.raises(SpiceError, match="not finite"):
        session.value("broken")


def test_several_values_where_one_is_expected(session):
    session.analysis("dc v1 0 1 0.5")
    with pytest.raises(SpiceError, match="3 values"):
        session.value("v(2)")


def test_failed_commands(session):
    with pytest.raises(SpiceError):
        session.command("alter vmissing dc=1")
    with pytest.raises(SpiceError):
        session.command("nosuchcommand")


def test_analysis_needs_new_plot(session):
    with pytest.raises(SpiceError):
        session.analysis("echo nothing")


def test_temperature_follows_option(session):
    session.command("option temp=85")
    assert session.analysis("op") == pytest.approx(85.0)
    session.command("option temp=27")

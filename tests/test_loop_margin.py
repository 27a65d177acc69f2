"""The stability bench's margin and peaking lines, run on loops with known answers."""

import math
from pathlib import Path

import pytest

from ctb.ngspice import SpiceError
from tests.echo import echoed

BENCHES = Path(__file__).resolve().parent.parent / "benches"
POLE_HZ = 1e3


def pole_loop(gain, poles, top_hz):
    """gain / (1 + s/w)^poles from RC sections, each buffered by a VCVS."""
    capacitance = 1 / (2 * math.pi * 1e3 * POLE_HZ)
    lines = [f"{poles}-pole loop", "vin in 0 dc 0 ac 1", f"e0 a1 0 in 0 {gain}"]
    for section in range(1, poles + 1):
        if section > 1:
            lines.append(f"e{section - 1} a{section} 0 b{section - 1} 0 1")
        lines.append(f"r{section} a{section} b{section} 1k")
        lines.append(f"c{section} b{section} 0 {capacitance:.6e}")
    lines += [
        ".control",
        "set num_threads=1",
        f"ac dec 40 1 {top_hz:g}",
        f"let loop = v(b{poles})/v(in)",
        'set loop_case = "the test loop"',
        f".include {BENCHES / 'loop_margin.inc'}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def series_rlc(quality):
    """Second-order low-pass at 1e6 rad/s with the given Q and a DC gain of 2."""
    return f"""series RLC, Q = {quality}
vin in 0 dc 0 ac 1
e1 drive 0 in 0 2
r1 drive a {1e3 / quality:g}
l1 a out 1m
c1 out 0 1n
.control
set num_threads=1
ac dec 40 1k 100meg
let closed = v(out)/v(in)
.include {BENCHES / 'peaking.inc'}
.endc
.end
"""


def printed(tmp_path, deck):
    return echoed(tmp_path / "ngspice.log", deck)


# A0 / (1 + s/w)^3 reaches -180 degrees at sqrt(3) w, where its gain is A0 / 8.
@pytest.mark.parametrize("gain, margin_db", [(4, 20 * math.log10(2)), (16, -20 * math.log10(2)),
                                              (2, 20 * math.log10(4))])
def test_three_poles(tmp_path, gain, margin_db):
    figures, _ = printed(tmp_path, pole_loop(gain, 3, 1e6))
    assert figures["gain_margin_db"] == [pytest.approx(margin_db, abs=0.03)]
    unity = math.sqrt(gain ** (2 / 3) - 1)
    assert figures["unity_mhz"] == [pytest.approx(unity * POLE_HZ / 1e6, rel=1e-3)]
    assert figures["phase_margin_deg"] == [pytest.approx(180 - 3 * math.degrees(math.atan(unity)),
                                                         abs=0.1)]


def test_two_poles_read_at_the_top(tmp_path):
    top_hz = 1e6
    figures, lines = printed(tmp_path, pole_loop(100, 2, top_hz))
    expected = -20 * math.log10(100 / (1 + (top_hz / POLE_HZ) ** 2))
    assert figures["gain_margin_db"] == [pytest.approx(expected, abs=0.01)]
    notes = [line for line in lines if "stays above -180 degrees" in line]
    assert len(notes) == 1 and "at 1 MHz" in notes[0]


def test_negative_loop_gain_at_dc_is_an_error(tmp_path):
    with pytest.raises(SpiceError, match="not positive at DC"):
        printed(tmp_path, pole_loop(-4, 3, 1e6))


# A second-order low-pass peaks by Q / sqrt(1 - 1/(4 Q^2)) above Q = 1/sqrt(2), and not below.
@pytest.mark.parametrize("quality, peaking_db", [(1, 20 * math.log10(1 / math.sqrt(0.75))),
                                                 (2, 20 * math.log10(2 / math.sqrt(1 - 1 / 16))),
                                                 (0.5, 0.0)])
def test_peaking(tmp_path, quality, peaking_db):
    figures, _ = printed(tmp_path, series_rlc(quality))
    assert figures["peaking_db"] == [pytest.approx(peaking_db, abs=0.02)]

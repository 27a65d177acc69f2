"""The stability bench's two-injection break, run on loops with known return ratios."""

import math
from pathlib import Path
from string import Template

import numpy as np
import pytest
from scipy.optimize import brentq

from ctb.ngspice import Session, SpiceError
from tests.echo import FIGURE, echoed

ROOT = Path(__file__).resolve().parent.parent
RECORD = Template((ROOT / "tests" / "cases" / "tian_loop.sp").read_text())
POLE_HZ = 1e3

# The return ratio is a difference of two products near one, so the sweep stops before it
# falls below about 1e-9 and drowns in rounding.
SWEEP = "ac dec 40 1 1meg"
WIDE_SWEEP = "ac dec 40 1 100meg"


def voltage_run(sweep=SWEEP):
    return f"""alter ibreak acmag = 0
alter vbreak acmag = 1
{sweep}
set voltage_run = "$curplot"
alter vbreak acmag = 0"""


def current_run(sweep=SWEEP):
    return f"""alter vbreak acmag = 0
alter ibreak acmag = 1
{sweep}
set current_run = "$curplot"
alter ibreak acmag = 0"""


def both_runs(sweep=SWEEP):
    return voltage_run(sweep) + "\n" + current_run(sweep)


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # tian.inc reaches loop_margin.inc by its path from the project's root, as the bench does
    monkeypatch.chdir(ROOT)


def buffered_poles(source, gain, poles, hz, prefix):
    """gain / (1 + s/w)^poles from source, as RC sections each buffered by a VCVS."""
    capacitance = 1 / (2 * math.pi * 1e3 * hz)
    lines = [f"e{prefix}0 {prefix}a1 0 {source} 0 {gain:g}"]
    for section in range(1, poles + 1):
        if section > 1:
            lines.append(f"e{prefix}{section - 1} {prefix}a{section} 0 {prefix}b{section - 1} 0 1")
        lines.append(f"r{prefix}{section} {prefix}a{section} {prefix}b{section} 1k")
        lines.append(f"c{prefix}{section} {prefix}b{section} 0 {capacitance:.6e}")
    return lines, f"{prefix}b{poles}"


def right_half_plane_chain(gain, pole_hz, zero_hz, fast_hz):
    """gain (1 + s/z) / ((1 - s/p)^2 (1 + s/q)^2) from n, shaped like the buffer's return ratio at N.
    Each right-half-plane section is a capacitor on a negative conductance, fed by a VCCS."""
    capacitance = 1e-3 / (2 * math.pi * pole_hz)
    lines = [
        f"ein za 0 n 0 {gain:g}",
        f"czero za zd {1e-3 / (2 * math.pi * zero_hz):.6e}",
        "vzero zd 0 0",
        "fzero 0 zo vzero 1",
        "gzero 0 zo za 0 1m",
        "rzero zo 0 1k",
    ]
    source = "zo"
    for section in (1, 2):
        lines += [f"gfeed{section} 0 h{section} {source} 0 1m",
                  f"gnegative{section} h{section} 0 h{section} 0 -1m",
                  f"chalf{section} h{section} 0 {capacitance:.6e}"]
        source = f"h{section}"
    tail_lines, tail = buffered_poles(source, 1, 2, fast_hz, "f")
    return lines + tail_lines, tail


def printed(tmp_path, chain, tail, runs=None):
    """Every 'name = number' line that the record's deck echoes."""
    deck = RECORD.substitute(chain="\n".join(chain), tail=tail, runs=both_runs() if runs is None else runs,
                             include=ROOT / "benches" / "tian.inc")
    return echoed(tmp_path / "ngspice.log", deck)[0]


def margins(transfer, low_hz=1.0, high_hz=1e8):
    """Unity crossing (MHz), phase margin and gain margin of an exact return ratio, with the phase
    followed from DC and shifted by whole turns to put the unity crossing in (-360, 0] degrees."""
    frequency = np.logspace(math.log10(low_hz), math.log10(high_hz), 200001)
    values = transfer(frequency)
    phase = np.degrees(np.unwrap(np.angle(values)))
    gain = np.abs(values)
    below = int(np.argmax(gain < 1))
    unity = brentq(lambda f: abs(transfer(f)) - 1, frequency[below - 1], frequency[below])
    crossing = np.interp(math.log(unity), np.log(frequency), phase)
    turns = math.ceil(crossing / 360)
    shifted = phase - 360 * turns
    past = int(np.argmax((frequency > unity) & (shifted <= -180)))
    gain_margin = -20 * math.log10(np.interp(-180, shifted[past - 1:past + 1][::-1],
                                             gain[past - 1:past + 1][::-1]))
    return unity / 1e6, 180 + crossing - 360 * turns, gain_margin


# A bilateral break: the forward side is 1 kOhm, the return side drives it through 1 kOhm, and
# 100 nF bridges the two. The return ratio is half the chain's gain, while either injection
# alone reads about the whole chain's. 16 at DC gives negative margins.
@pytest.mark.parametrize("dc_ratio", [4, 16, 2])
def test_three_poles_across_a_bilateral_break(tmp_path, dc_ratio):
    chain, tail = buffered_poles("n", 2 * dc_ratio, 3, POLE_HZ, "p")
    figures = printed(tmp_path, chain, tail)
    unity = math.sqrt(dc_ratio ** (2 / 3) - 1)
    assert figures["inner_unity_mhz"] == [pytest.approx(unity * POLE_HZ / 1e6, rel=2e-3)]
    assert figures["inner_phase_margin_deg"] == [pytest.approx(180 - 3 * math.degrees(math.atan(unity)),
                                                               abs=0.1)]
    assert figures["inner_gain_margin_db"] == [pytest.approx(20 * math.log10(8 / dc_ratio), abs=0.03)]
    assert "phase_margin_deg" not in figures


# Two right-half-plane poles, as at N: the phase climbs past +180 degrees before the unity
# crossing. The closed loop is stable above about 204 at DC and unstable below.
def right_half_plane_transfer(gain, pole_hz, zero_hz, fast_hz):
    def transfer(frequency):
        s = 2j * np.pi * np.asarray(frequency)
        return (gain * (1 + s / (2 * np.pi * zero_hz))
                / ((1 - s / (2 * np.pi * pole_hz)) ** 2 * (1 + s / (2 * np.pi * fast_hz)) ** 2))
    return transfer


def closed_loop_stable(gain, pole_hz, zero_hz, fast_hz):
    pole, zero, fast = (2 * math.pi * hz for hz in (pole_hz, zero_hz, fast_hz))
    numerator = np.poly1d([gain / zero, gain])
    denominator = np.poly1d([-1 / pole, 1]) ** 2 * np.poly1d([1 / fast, 1]) ** 2
    return bool(np.all((numerator + denominator).roots.real < 0))


@pytest.mark.parametrize("dc_ratio", [1e3, 1e4])
def test_right_half_plane_poles_read_stable(tmp_path, dc_ratio):
    shape = (100.0, 1e4, 1e6)
    chain, tail = right_half_plane_chain(2 * dc_ratio, *shape)
    figures = printed(tmp_path, chain, tail, both_runs(WIDE_SWEEP))
    unity, phase_margin, gain_margin = margins(right_half_plane_transfer(dc_ratio, *shape))
    assert closed_loop_stable(dc_ratio, *shape) and phase_margin > 10
    assert figures["inner_unity_mhz"] == [pytest.approx(unity, rel=2e-3)]
    assert figures["inner_phase_margin_deg"] == [pytest.approx(phase_margin, abs=0.2)]
    assert figures["inner_gain_margin_db"] == [pytest.approx(gain_margin, abs=0.05)]


def test_right_half_plane_poles_read_unstable(tmp_path):
    shape = (100.0, 1e4, 1e6)
    chain, tail = right_half_plane_chain(2 * 100, *shape)
    _, phase_margin, _ = margins(right_half_plane_transfer(100, *shape))
    assert not closed_loop_stable(100, *shape) and phase_margin < 0
    with pytest.raises(SpiceError, match="never rises above -180 degrees"):
        printed(tmp_path, chain, tail, both_runs(WIDE_SWEEP))
    readings = [float(FIGURE.match(line).group(2)) for line in Session().lines
                if line.startswith("inner_phase_margin_deg = ")]
    assert readings[-1] == pytest.approx(phase_margin, abs=0.2)


# a second and third unity crossing from a resonance above the first
def test_more_than_one_unity_crossing_is_an_error(tmp_path):
    chain, tail = buffered_poles("n", 200, 1, POLE_HZ, "p")
    chain += ["eres ra 0 pb1 0 1", "rres ra rb 53", "lres rb rc 281u", "cres rc 0 1n"]
    with pytest.raises(SpiceError, match="crosses unity 3 times"):
        printed(tmp_path, chain, "rc")


# missing and garbled runs
@pytest.mark.parametrize("runs, message", [
    (voltage_run(), "current-injection run of the test loop is missing"),
    (current_run(), "voltage-injection run of the test loop is missing"),
    (voltage_run().replace("voltage_run", "current_run") + "\n" + current_run().replace("current_run", "voltage_run"),
     "voltage-injection run of the test loop does not drive vbreak alone"),
    (voltage_run() + "\n" + current_run().replace("alter ibreak acmag = 1", "alter vbreak acmag = 1"),
     "current-injection run of the test loop does not drive ibreak alone"),
    (voltage_run("ac dec 20 1 1meg") + "\n" + current_run(), "differ in length"),
])
def test_missing_or_garbled_runs_fail(tmp_path, runs, message):
    chain, tail = buffered_poles("n", 8, 3, POLE_HZ, "p")
    with pytest.raises(SpiceError, match=message):
        printed(tmp_path, chain, tail, runs)


def test_runs_are_used_up(tmp_path):
    chain, tail = buffered_poles("n", 8, 3, POLE_HZ, "p")
    printed(tmp_path, chain, tail)
    with pytest.raises(SpiceError, match="voltage-injection run of the test loop is missing"):
        printed(tmp_path, chain, tail, runs="")


def test_inner_names_end_with_their_reading(tmp_path):
    chain, tail = buffered_poles("n", 8, 3, POLE_HZ, "p")
    printed(tmp_path, chain, tail)
    plain = "\n".join(["plain loop after the inner one", *chain,
                       "vdrive n 0 dc 0 ac 1", ".control", "set num_threads=1", SWEEP,
                       f"let loop = v({tail})/v(n)", 'set loop_case = "the plain loop"',
                       f".include {ROOT / 'benches' / 'loop_margin.inc'}", ".endc", ".end"]) + "\n"
    session = Session(tmp_path / "ngspice.log")
    start = len(session.lines)
    session.load(plain)
    names = [FIGURE.match(line).group(1) for line in session.lines[start:] if FIGURE.match(line)]
    assert names == ["unity_mhz", "phase_margin_deg", "gain_margin_db"]

"""The settle bench's ringing and overshoot lines, run on edges with known answers."""

import math
from pathlib import Path
from string import Template

import numpy as np
import pytest

from ctb.ngspice import SpiceError
from tests.echo import echoed

ROOT = Path(__file__).resolve().parent.parent
RECORD = Template((ROOT / "tests" / "cases" / "ringing_edges.sp").read_text())

SLEW = "0.4e6"
RING_HZ = 13e6
AMPLITUDE_V = 0.05
MEAN_S = 80e-9

# shapes of OUT after an edge, 0 to 1 of the 1 V step
RAMP = f"min({SLEW}*t, 1)"
SINE = f"(t < 2.5u ? {AMPLITUDE_V}*sin(2*pi*{RING_HZ:g}*t) : 0)"


def printed(tmp_path, shape, node="out", step="5n", largest="5n", stop="15u"):
    """Every 'name = number' line that the record's deck echoes."""
    deck = RECORD.substitute(shape=shape, node=node, step=step, largest=largest, stop=stop,
                             include=ROOT / "benches" / "ringing.inc")
    return echoed(tmp_path / "ngspice.log", deck)[0]


def residual_ptp(amplitude, decay_s, end_s):
    """2 sqrt 2 times the rms of a (decaying) 13 MHz sine less its centred 80 ns mean, from 0.3 us
    to end_s after the edge. The mean of exp(z t) over the window is exp(z t) sinh(z T/2)/(z T/2)."""
    rate = complex(-1 / decay_s if decay_s else 0, 2 * math.pi * RING_HZ)
    half = rate * MEAN_S / 2
    times = np.linspace(0.3e-6, end_s, 20001)
    residual = amplitude * np.imag(np.exp(rate * times) * (1 - np.sinh(half) / half))
    return 2 * math.sqrt(2) * math.sqrt(np.mean(residual ** 2)) * 1e3


# rings on a ramp

def test_sustained_ring_reads_its_peak_to_peak(tmp_path):
    figures = printed(tmp_path, f"{RAMP} + {SINE}")
    # rising edge first, then falling
    assert figures["ringing_mv"] == [pytest.approx(2 * AMPLITUDE_V * 1e3, rel=0.1)] * 2
    assert figures["ringing_mv"] == [pytest.approx(residual_ptp(AMPLITUDE_V, 0, 2.25e-6), rel=0.03)] * 2


def test_decaying_ring(tmp_path):
    figures = printed(tmp_path, f"{RAMP} + exp(-t/1u)*{SINE}")
    expected = residual_ptp(AMPLITUDE_V, 1e-6, 2.25e-6)
    assert 30 < expected < 50
    assert figures["ringing_mv"] == [pytest.approx(expected, rel=0.1)] * 2


# clean edges

@pytest.mark.parametrize("shape", [
    "1 - exp(-t/0.5u)",
    "t < 40n ? -1.25e6*t : 1 - exp(-t/0.5u)",
    "t < 1u ? 0.5e6*t : min(0.5 + 0.25e6*(t - 1u), 1)",
], ids=["exponential", "exponential after a wrong-way kick", "ramp with one kink"])
def test_clean_edges_read_small(tmp_path, shape):
    figures = printed(tmp_path, shape)
    assert len(figures["ringing_mv"]) == 2
    assert all(0 <= reading < 3 for reading in figures["ringing_mv"])
    assert figures["overshoot_pct"] == [pytest.approx(0, abs=1e-3)] * 2


# overshoot after the 90 % point

def bump(height, centre_us):
    return f"{height}*max(0, 1 - abs(t - {centre_us}u)/0.3u)"


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_largest_overshoot_in_both_orders(tmp_path, first, second):
    figures = printed(tmp_path, f"{RAMP} + {bump(first, 3.5)} + {bump(second, 5)}")
    assert figures["overshoot_pct"] == [pytest.approx(5, abs=0.1)] * 2


def test_a_dip_back_into_the_step_is_no_overshoot(tmp_path):
    figures = printed(tmp_path, f"{RAMP} + {bump(-0.05, 3.5)}")
    assert figures["overshoot_pct"] == [pytest.approx(0, abs=1e-3)] * 2


# records that can't be read

def test_a_missing_output_fails(tmp_path):
    with pytest.raises(SpiceError, match="out"):
        printed(tmp_path, RAMP, node="output")


@pytest.mark.parametrize("step, largest", [("10n", "10n"), ("5n", "20n")])
def test_a_coarse_record_fails(tmp_path, step, largest):
    with pytest.raises(SpiceError, match="coarser than 5 ns"):
        printed(tmp_path, f"{RAMP} + {SINE}", step=step, largest=largest)


def test_a_record_that_ends_inside_a_window_fails(tmp_path):
    with pytest.raises(SpiceError, match="ends before the window of edge 2"):
        printed(tmp_path, RAMP, stop="12u")


def test_an_edge_that_stops_short_of_90_percent_fails(tmp_path):
    with pytest.raises(SpiceError, match="never covers 90 %"):
        printed(tmp_path, f"min({SLEW}*t, 0.8)")

import numpy as np
import pytest

from ctb.search import ReadingError
from ctb.trim import gain_error_pct, residual_mv

INPUTS = np.linspace(0.2, 4.8, 461)


# known answers
def test_gain_of_1p001_reads_0p1():
    outputs = 1.001 * INPUTS + 0.003
    assert gain_error_pct(INPUTS, outputs) == pytest.approx(0.1, abs=1e-9)


def test_low_gain_keeps_its_sign():
    outputs = 0.999 * INPUTS - 0.002
    assert gain_error_pct(INPUTS, outputs) == pytest.approx(-0.1, abs=1e-9)


def test_offset_drops_out():
    assert gain_error_pct(INPUTS, INPUTS + 0.0005) == pytest.approx(0.0, abs=1e-9)


def test_only_the_endpoints_count():
    outputs = INPUTS.copy()
    outputs[200] += 0.01
    assert gain_error_pct(INPUTS, outputs) == pytest.approx(0.0, abs=1e-9)
    assert residual_mv(INPUTS, outputs) == pytest.approx(10.0)


# sweeps that give no gain
@pytest.mark.parametrize("inputs, outputs", [
    ([], []),
    ([0.2], [0.2]),
    (None, None),
    (INPUTS, INPUTS[:-1]),
    ([0.2, 0.2], [0.2, 0.2]),
    ([4.8, 0.2], [4.8, 0.2]),
    ([0.2, 4.8], [0.2, np.nan]),
])
def test_missing_or_short_sweep_fails(inputs, outputs):
    with pytest.raises(ReadingError):
        gain_error_pct(inputs, outputs)

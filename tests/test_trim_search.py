import math

import pytest

from ctb.search import HIGHEST, LOWEST, ReadingError, best_code, bits, search
from ctb.trim import N_INPUT, P_INPUT, trim

STEP_MV = 0.48


def part(offset_steps, step=STEP_MV):
    """A synthetic part whose error at code c is exactly (offset + c) steps."""
    return lambda code: (offset_steps + code) * step


# synthetic part
@pytest.mark.parametrize("offset, expected", [
    (0.0, 0),
    (0.4, 0),
    (-0.4, 0),
    (0.6, -1),
    (-0.6, 1),
    (7.3, -7),
    (-12.7, 13),
    (31.0, -31),
    (-31.0, 31),
    (31.4, -31),
    (-31.4, 31),
])
def test_synthetic_part(offset, expected):
    result = search(part(offset))
    assert result.code == expected
    assert not result.out_of_range
    assert abs(result.error) <= STEP_MV / 2 + 1e-12
    assert result.error == pytest.approx((offset + expected) * STEP_MV)


@pytest.mark.parametrize("offset, expected", [(31.6, LOWEST), (-31.6, HIGHEST), (40, LOWEST), (-55, HIGHEST)])
def test_offset_beyond_range(offset, expected):
    result = search(part(offset))
    assert result.code == expected
    assert result.out_of_range


def test_every_offset_in_range():
    for tenth in range(-314, 315):
        offset = tenth / 10
        result = search(part(offset))
        assert abs(result.error) <= STEP_MV / 2 + 1e-12, offset
        assert not result.out_of_range


def test_half_step_tie_takes_smaller_code():
    assert search(part(0.5)).code == 0
    assert search(part(-0.5)).code == 0
    assert search(part(3.5)).code == -3


def test_each_code_measured_once():
    seen = []

    def measure(code):
        seen.append(code)
        return (4.2 + code) * STEP_MV

    search(measure)
    assert len(seen) == len(set(seen))
    assert len(seen) <= 9


def test_uneven_step_near_zero():
    # A DAC whose step at the crossing is wider than elsewhere still lands on the nearest code
    def measure(code):
        return 0.3 + 0.4 * code + (0.5 if code >= -1 else 0.0)

    result = search(measure)
    assert result.code == best_code({code: measure(code) for code in range(LOWEST, HIGHEST + 1)})


# order of readings
@pytest.mark.parametrize("readings", [
    [(3, 0.21), (4, -0.26)],
    [(3, -0.30), (4, 0.18)],
    [(-2, 0.24), (-1, -0.24)],
    [(0, 0.24), (1, -0.24)],
    [(-1, 0.24), (0, -0.24), (1, 0.72)],
])
def test_order_of_readings(readings):
    assert best_code(readings) == best_code(list(reversed(readings)))
    assert best_code(dict(readings)) == best_code(dict(reversed(readings)))


def test_unequal_neighbours():
    assert best_code([(3, 0.21), (4, -0.26)]) == 3
    assert best_code([(4, -0.26), (3, 0.21)]) == 3


# bad readings
@pytest.mark.parametrize("bad", [None, "nan", float("nan"), float("inf"), "", "  ", "abc", "0.3 mV", [], True])
def test_bad_reading_stops_search(bad):
    def measure(code):
        return bad if code == -8 else (5.0 + code) * STEP_MV

    with pytest.raises(ReadingError):
        search(measure)


def test_text_reading_accepted():
    assert search(lambda code: f"{(2.2 + code) * STEP_MV:.6f}").code == -2


# codes
@pytest.mark.parametrize("code, levels", [
    (0, (0, 0, 0, 0, 0, 0)),
    (1, (0, 0, 0, 0, 0, 1)),
    (-1, (1, 0, 0, 0, 0, 1)),
    (31, (0, 1, 1, 1, 1, 1)),
    (-31, (1, 1, 1, 1, 1, 1)),
    (-18, (1, 1, 0, 0, 1, 0)),
])
def test_bits(code, levels):
    assert bits(code) == levels


@pytest.mark.parametrize("code", [32, -32, 1.0, True])
def test_bits_refuse(code):
    with pytest.raises(ValueError):
        bits(code)


# both pairs
class TwoPairPart:
    """Unity-gain part in pure Python: the p pair sets the error at 0.5 V, the n pair at 4.5 V."""

    def __init__(self, offset_p, offset_n):
        self.offset_p, self.offset_n = offset_p, offset_n
        self.codes = (0, 0)
        self.vdd = self.temp = None

    def supply(self, vdd):
        self.vdd = vdd

    def temperature(self, temp):
        self.temp = temp

    def set_codes(self, code_p, code_n):
        self.codes = (code_p, code_n)

    def error_mv(self, vin):
        code_p, code_n = self.codes
        if vin == P_INPUT:
            return self.offset_p + code_p * STEP_MV
        assert vin == N_INPUT
        return self.offset_n + code_n * STEP_MV + 0.01 * code_p


def test_trim_p_then_n():
    device = TwoPairPart(offset_p=3.1, offset_n=-5.0)
    p, n = trim(device)
    assert (device.vdd, device.temp) == (5.0, 27.0)
    assert p.code == round(-3.1 / STEP_MV)
    expected_n = min(range(-31, 32), key=lambda code: abs(-5.0 + code * STEP_MV + 0.01 * p.code))
    assert n.code == expected_n
    assert device.codes == (p.code, n.code)
    assert math.isfinite(p.error) and math.isfinite(n.error)

"""Binary search of one 6-bit sign-magnitude trim code on measured output errors."""

import math
from dataclasses import dataclass

LOWEST = -31
HIGHEST = 31


class ReadingError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    code: int
    error: float
    out_of_range: bool
    readings: dict


def reading(value, code):
    """One measured error as a finite float, or ReadingError."""
    if value is None:
        raise ReadingError(f"no reading at code {code}")
    if isinstance(value, str):
        text = value.strip()
        if not text:
            raise ReadingError(f"empty reading at code {code}")
        try:
            number = float(text)
        except ValueError:
            raise ReadingError(f"unreadable reading {value!r} at code {code}") from None
    elif isinstance(value, bool):
        raise ReadingError(f"reading at code {code} is a truth value, not an error")
    else:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ReadingError(f"unreadable reading {value!r} at code {code}") from None
    if not math.isfinite(number):
        raise ReadingError(f"reading at code {code} is {number}")
    return number


def best_code(readings):
    """The code of smallest |error|. Ties go to the smaller |code|, then the lower code."""
    pairs = list(readings.items()) if isinstance(readings, dict) else list(readings)
    if not pairs:
        raise ReadingError("no readings to choose from")
    return min(pairs, key=lambda pair: (abs(pair[1]), abs(pair[0]), pair[0]))[0]


def beyond_end(code, readings):
    """True when the chosen end code still leaves more than half a step toward a code that is not there."""
    if code == HIGHEST:
        inner, outward = readings.get(HIGHEST - 1), -readings[HIGHEST]
    elif code == LOWEST:
        inner, outward = readings.get(LOWEST + 1), readings[LOWEST]
    else:
        return False
    if outward <= 0:
        return False
    if inner is None:
        return True
    step = abs(readings[code] - inner)
    return outward > step / 2


def search(measure):
    """Trim one code. measure(code) returns the output error with that code applied.

    The search halves the range on the sign of the error until it finds the first code
    whose error is not negative, then takes the smallest |error| of that code and its two
    neighbours. Every code is measured at most once.
    """
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = reading(measure(code), code)
        return readings[code]

    low, high = LOWEST, HIGHEST
    while low < high:
        middle = (low + high) // 2
        if read(middle) < 0:
            low = middle + 1
        else:
            high = middle

    around = {code: read(code) for code in (low - 1, low, low + 1) if LOWEST <= code <= HIGHEST}
    code = best_code(around)
    return Result(code, readings[code], beyond_end(code, readings), dict(readings))


def bits(code):
    """Pin levels (bit 5 first) of a code: bit 5 is the sign, bits 4..0 the magnitude."""
    if not isinstance(code, int) or isinstance(code, bool) or not LOWEST <= code <= HIGHEST:
        raise ValueError(f"trim code {code!r} is outside {LOWEST}..{HIGHEST}")
    word = (32 if code < 0 else 0) | abs(code)
    return tuple((word >> bit) & 1 for bit in range(5, -1, -1))

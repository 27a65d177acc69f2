"""Behavioural model of one trimmed part.

For codes c_p and c_n at input V and one temperature, the output error is

    e(V) = [ alpha_p I_p + alpha_n I_n + g_p v_p + g_n v_n
             - a_p D_p(c_p) - a_n D_n(c_n) ] / (g_p + g_n) + k_p + k_n + e_0

with every term a function of V on the measured grid. Currents are in nA, conductances
in uS and voltages in mV, so that a current over a conductance is an error in mV.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ctb.search import HIGHEST, LOWEST, search
from ctb.trim import FINE_FROM, FINE_TO, N_INPUT, P_INPUT, TRIM_TEMP, TRIM_VDD, gain_error_pct

CM_SPAN = 1.0
BASELINE_P = (-0.9, -0.5)
BASELINE_N = (0.55, 0.95)
INVERSION_LIMIT = 20.0
KELVIN = 273.15


class ModelError(ValueError):
    pass


def n_point(vdd):
    """The n pair's trim point at this supply, VDD-0.5 V."""
    return vdd - (TRIM_VDD - N_INPUT)


def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is {number}")
    return number


def curve(name, values, length=None):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} holds something that is no number") from None
    if array.ndim != 1 or array.size < 2:
        raise ModelError(f"{name} needs two or more points, got shape {array.shape}")
    if length is not None and array.size != length:
        raise ModelError(f"{name} has {array.size} points where the grid has {length}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is not finite at {int(np.argmin(np.isfinite(array)))}")
    return array


def dac_table(name, table):
    if not isinstance(table, dict) or not table:
        raise ModelError(f"{name} has no codes")
    codes = {}
    for code, current in table.items():
        try:
            number = int(code)
        except (TypeError, ValueError):
            raise ModelError(f"{name} has a code that is no integer: {code!r}") from None
        if not LOWEST <= number <= HIGHEST:
            raise ModelError(f"{name} has code {number}, outside {LOWEST}..{HIGHEST}")
        codes[number] = finite(f"{name}[{number}]", current)
    if codes.get(0, 0.0) != 0.0:
        raise ModelError(f"{name} gives code 0 a current of {codes[0]} nA, not zero")
    codes[0] = 0.0
    if len(codes) < 2:
        raise ModelError(f"{name} holds code 0 alone")
    return dict(sorted(codes.items()))


@dataclass(frozen=True)
class Parameters:
    """One part at one temperature and supply."""

    temp: float
    vdd: float
    point_p: float
    point_n: float
    inputs: np.ndarray
    conductance_us: np.ndarray
    split_p: np.ndarray
    share_p: np.ndarray
    steer_p: np.ndarray
    steer_n: np.ndarray
    nominal_mv: np.ndarray
    offset_p_mv: float
    offset_n_mv: float
    threshold_p_mv: float
    threshold_n_mv: float
    slope_p_mv_per_v: float
    slope_n_mv_per_v: float
    dac_p_na: dict
    dac_n_na: dict

    ARRAYS = ("conductance_us", "split_p", "share_p", "steer_p", "steer_n", "nominal_mv")
    SCALARS = ("temp", "vdd", "point_p", "point_n", "offset_p_mv", "offset_n_mv", "threshold_p_mv",
               "threshold_n_mv", "slope_p_mv_per_v", "slope_n_mv_per_v")

    def __post_init__(self):
        for name in self.SCALARS:
            object.__setattr__(self, name, finite(name, getattr(self, name)))
        inputs = curve("inputs", self.inputs)
        if np.any(np.diff(inputs) <= 0):
            raise ModelError(f"the input grid is not strictly rising at {inputs[int(np.argmin(np.diff(inputs)))]:g} V")
        object.__setattr__(self, "inputs", inputs)
        for name in self.ARRAYS:
            object.__setattr__(self, name, curve(name, getattr(self, name), inputs.size))
        if np.any(self.conductance_us <= 0):
            raise ModelError("the conductance G is not positive everywhere")
        for point in (self.point_p, self.point_n):
            if not inputs[0] <= point <= inputs[-1]:
                raise ModelError(f"trim point {point:g} V is off the grid {inputs[0]:g} to {inputs[-1]:g} V")
        object.__setattr__(self, "dac_p_na", dac_table("dac_p_na", self.dac_p_na))
        object.__setattr__(self, "dac_n_na", dac_table("dac_n_na", self.dac_n_na))

    def at(self, name, inputs):
        inputs = np.asarray(inputs, dtype=float)
        if np.any(inputs < self.inputs[0] - 1e-9) or np.any(inputs > self.inputs[-1] + 1e-9):
            raise ModelError(f"inputs reach outside the grid {self.inputs[0]:g} to {self.inputs[-1]:g} V")
        return np.interp(inputs, self.inputs, getattr(self, name))

    @property
    def conductance_p_us(self):
        """g_p at the p trim point."""
        return float(self.at("conductance_us", self.point_p) * self.at("share_p", self.point_p))

    @property
    def conductance_n_us(self):
        return float(self.at("conductance_us", self.point_n) * (1 - self.at("share_p", self.point_n)))

    @property
    def current_p_na(self):
        return self.conductance_p_us * (self.offset_p_mv - self.threshold_p_mv)

    @property
    def current_n_na(self):
        return self.conductance_n_us * (self.offset_n_mv - self.threshold_n_mv)

    def dac(self, side, code):
        """D(code) in nA, counted as a correction: positive pulls OUT down.

        Codes that the trim did not read are interpolated between the nearest ones it did.
        """
        if not isinstance(code, int) or isinstance(code, bool) or not LOWEST <= code <= HIGHEST:
            raise ModelError(f"trim code {code!r} is outside {LOWEST}..{HIGHEST}")
        table = {"p": self.dac_p_na, "n": self.dac_n_na}[side]
        if code in table:
            return table[code]
        codes = np.array(list(table))
        currents = np.array(list(table.values()))
        below, above = codes[codes < code], codes[codes > code]
        if below.size and above.size:
            pair = (below[-1], above[0])
        elif above.size >= 2:
            pair = (above[0], above[1])
        else:
            pair = (below[-2], below[-1])
        first, second = (float(currents[codes == each][0]) for each in pair)
        return first + (second - first) * (code - pair[0]) / (pair[1] - pair[0])

    def error_mv(self, inputs, code_p, code_n):
        """e(V) in mV at these codes.

        The pairs' curves are taken at their common mode, half way between INP and OUT, so e is
        solved for that level. The DACs' steering pairs see INP itself.
        """
        inputs = np.asarray(inputs, dtype=float)
        correction = (self.at("steer_p", inputs) * self.dac("p", code_p)
                      + self.at("steer_n", inputs) * self.dac("n", code_n))
        errors = np.zeros_like(inputs)
        for _ in range(4):
            errors = self.pairs_mv(inputs + errors * 1e-3 / 2, correction)
        return errors

    def pairs_mv(self, level, correction):
        level = np.clip(level, self.inputs[0], self.inputs[-1])
        total = self.at("conductance_us", level)
        alpha_p = self.at("split_p", level)
        alpha_n = 1 - alpha_p
        g_p = total * self.at("share_p", level)
        g_n = total - g_p

        currents = (alpha_p * self.current_p_na + alpha_n * self.current_n_na
                    + g_p * self.threshold_p_mv + g_n * self.threshold_n_mv - correction)

        # common-mode slopes, each zero at both trim points
        k_p = self.slope_p_mv_per_v * (level - self.point_p) * alpha_p
        k_n = self.slope_n_mv_per_v * (level - self.point_n) * alpha_n
        return currents / total + k_p + k_n + self.at("nominal_mv", level)

    def to_json(self):
        record = {name: getattr(self, name) for name in self.SCALARS}
        record["inputs"] = self.inputs.tolist()
        record.update({name: getattr(self, name).tolist() for name in self.ARRAYS})
        record["dac_p_na"] = {str(code): value for code, value in self.dac_p_na.items()}
        record["dac_n_na"] = {str(code): value for code, value in self.dac_n_na.items()}
        return record

    @classmethod
    def from_json(cls, record):
        if not isinstance(record, dict):
            raise ModelError("a condition is not a table of parameters")
        names = (*cls.SCALARS, "inputs", *cls.ARRAYS, "dac_p_na", "dac_n_na")
        missing = [name for name in names if name not in record]
        if missing:
            raise ModelError(f"parameters lack {', '.join(missing)}")
        unknown = sorted(set(record) - set(names))
        if unknown:
            raise ModelError(f"unknown parameters {', '.join(unknown)}")
        return cls(**{name: record[name] for name in names})


@dataclass(frozen=True)
class Part:
    """One sample: the tester's codes and its parameters at each measured temperature."""

    code_p: int
    code_n: int
    conditions: tuple

    def __post_init__(self):
        for code in (self.code_p, self.code_n):
            if not isinstance(code, int) or isinstance(code, bool) or not LOWEST <= code <= HIGHEST:
                raise ModelError(f"trim code {code!r} is outside {LOWEST}..{HIGHEST}")
        if not self.conditions:
            raise ModelError("the part has no parameters")
        temps = [condition.temp for condition in self.conditions]
        if len(set(temps)) != len(temps):
            raise ModelError(f"temperatures repeat: {temps}")

    @property
    def temps(self):
        return [condition.temp for condition in self.conditions]

    def at(self, temp):
        for condition in self.conditions:
            if abs(condition.temp - temp) < 1e-6:
                return condition
        raise ModelError(f"no parameters at {temp:g} C, only at {', '.join(f'{t:g}' for t in self.temps)} C")

    def error_mv(self, inputs, temp=TRIM_TEMP, code_p=None, code_n=None):
        """e(V) in mV at one measured temperature, with the tester's codes unless others are given."""
        codes = (self.code_p if code_p is None else code_p, self.code_n if code_n is None else code_n)
        return self.at(temp).error_mv(inputs, *codes)

    def save(self, path):
        record = {"code_p": self.code_p, "code_n": self.code_n,
                  "conditions": [condition.to_json() for condition in self.conditions]}
        Path(path).write_text(json.dumps(record, indent=1, allow_nan=False) + "\n")

    @classmethod
    def load(cls, path):
        def refuse(constant):
            raise ModelError(f"{path} holds {constant}")

        try:
            record = json.loads(Path(path).read_text(), parse_constant=refuse)
        except OSError as problem:
            raise ModelError(f"cannot read {path}: {problem}") from None
        except json.JSONDecodeError as problem:
            raise ModelError(f"{path} is not JSON: {problem}") from None
        if not isinstance(record, dict):
            raise ModelError(f"{path} holds no table")
        missing = [name for name in ("code_p", "code_n", "conditions") if name not in record]
        if missing:
            raise ModelError(f"{path} lacks {', '.join(missing)}")
        if not isinstance(record["conditions"], list):
            raise ModelError(f"{path}: conditions is not a list")
        try:
            conditions = tuple(Parameters.from_json(item) for item in record["conditions"])
        except ModelError as problem:
            raise ModelError(f"{path}: {problem}") from None
        return cls(record["code_p"], record["code_n"], conditions)


# figures of a sweep
def residual_mv(errors):
    """Largest |error| over a sweep."""
    return float(np.max(np.abs(curve("errors", errors))))


def gain_error(inputs, errors):
    """Endpoint gain less one, in %, as the trim bench takes it from the transistors."""
    inputs = curve("inputs", inputs)
    return gain_error_pct(inputs, inputs + curve("errors", errors, inputs.size) * 1e-3)


def trim(parameters):
    """The tester's search run on the model: p pair at its point with n code 0, then the n pair."""
    p = search(lambda code: float(parameters.error_mv(parameters.point_p, code, 0)))
    n = search(lambda code: float(parameters.error_mv(parameters.point_n, p.code, code)))
    return p.code, n.code


# parameters from measured curves
@dataclass(frozen=True)
class Sweeps:
    """Code-zero curves at one temperature, read through pins and labelled nets only.

    The injected curves carry probe_na into FPL. mirror_v is v(M1), switch_v is v(VSW).
    """

    temp: float
    vdd: float
    inputs: np.ndarray
    error_mv: np.ndarray
    injected_mv: np.ndarray
    mirror_v: np.ndarray
    injected_mirror_v: np.ndarray
    switch_v: float
    probe_na: float

    def __post_init__(self):
        inputs = curve("inputs", self.inputs)
        if np.any(np.diff(inputs) <= 0):
            raise ModelError("the swept inputs are not strictly rising")
        object.__setattr__(self, "inputs", inputs)
        for name in ("error_mv", "injected_mv", "mirror_v", "injected_mirror_v"):
            object.__setattr__(self, name, curve(name, getattr(self, name), inputs.size))
        for name in ("temp", "vdd", "switch_v", "probe_na"):
            object.__setattr__(self, name, finite(name, getattr(self, name)))
        if np.any(np.diff(self.common_mode) <= 0):
            raise ModelError("the pairs' common mode does not rise with the input")

    @property
    def point_n(self):
        return n_point(self.vdd)

    @property
    def common_mode(self):
        """The pairs' input level, half way between INP and OUT."""
        return self.inputs + self.error_mv * 1e-3 / 2

    def at(self, values, inputs):
        return np.interp(inputs, self.inputs, values)

    def placed(self, values):
        """Curves of the pairs moved from their common mode onto the input grid."""
        return np.interp(self.inputs, self.common_mode, values)

    def code_zero_mv(self):
        """The code-zero error where the pairs' common mode equals the input."""
        return self.placed(self.error_mv)

    def conductance(self):
        """G = g_p + g_n in uS, from the probe's change of the error."""
        change = self.injected_mv - self.error_mv
        if np.any(change <= 0):
            raise ModelError("the probe into FPL did not raise OUT everywhere")
        # Half the change also moves the common mode, along the code-zero error's own slope.
        slope = np.gradient(self.error_mv * 1e-3, self.common_mode)
        return self.placed(self.probe_na / (change * (1 - slope / 2)))

    def window(self, offsets):
        low, high = self.switch_v + offsets[0], self.switch_v + offsets[1]
        chosen = (self.inputs >= low) & (self.inputs <= high)
        if np.count_nonzero(chosen) < 3:
            raise ModelError(f"fewer than three points from {low:.2f} to {high:.2f} V")
        return chosen

    def baseline(self, values, offsets):
        chosen = self.window(offsets)
        return np.polyval(np.polyfit(self.inputs[chosen], values[chosen], 1), self.inputs)

    def mirror_current(self):
        """Current of the bottom mirror in nA on the input grid, less its value at the first input."""
        # The loop cancels only the differential half of the one-sided probe. The error
        # that it leaves moves the pairs' common source and with it the tail split, so
        # the mirror's own slope along the common mode is taken back out.
        error_v = (self.injected_mv - self.error_mv) * 1e-3
        slope = np.gradient(self.mirror_v, self.common_mode)
        shift_mv = (self.injected_mirror_v - self.mirror_v - slope * error_v / 2) * 1e3
        if np.any(shift_mv <= 0):
            raise ModelError("the probe did not raise M1 everywhere")
        mirror_us = self.probe_na / 2 / shift_mv
        steps = 0.5 * (mirror_us[1:] + mirror_us[:-1]) * np.diff(self.mirror_v) * 1e3
        return self.placed(np.concatenate([[0.0], np.cumsum(steps)]))

    def alone(self):
        """Mirror current with each pair alone, a line from its own range carried into the crossover.

        The lines hold the tail current's drift with the common mode, which is no change of split.
        """
        current = self.mirror_current()
        alone_p = self.baseline(current, BASELINE_P)
        alone_n = self.baseline(current, BASELINE_N)
        if np.any(alone_p <= alone_n):
            raise ModelError("the mirror current does not fall from the p range to the n range")
        return current, alone_p, alone_n

    def split(self):
        """alpha_p from the bottom mirror's current, which is linear in the tail split."""
        current, alone_p, alone_n = self.alone()
        return np.clip((current - alone_n) / (alone_p - alone_n), 0.0, 1.0)

    def tail_na(self):
        """The tail current as the mirror sees it: the step between the two lines at VSW."""
        _, alone_p, alone_n = self.alone()
        return float(self.at(alone_p - alone_n, self.switch_v))

    def share(self, total, alpha):
        """g_p / G from alpha and a normalised gm/ID of the current fraction, fitted to G."""
        full_p = self.baseline(total, BASELINE_P)
        full_n = self.baseline(total, BASELINE_N)

        # EKV: gm/ID falls as 2 / (1 + sqrt(1 + 4 IC)), so a pair at half current has the
        # larger gm/ID; one inversion coefficient at full current serves both pairs.
        def weights(coefficient):
            ratio = lambda fraction: (1 + math.sqrt(1 + 4 * coefficient)) / (1 + np.sqrt(1 + 4 * fraction * coefficient))
            return full_p * alpha * ratio(alpha), full_n * (1 - alpha) * ratio(1 - alpha)

        crossing = (alpha > 0.02) & (alpha < 0.98)
        if np.count_nonzero(crossing) < 3:
            raise ModelError("the crossover holds fewer than three points")
        choices = np.linspace(0.0, INVERSION_LIMIT, 401)
        misfit = [np.sum((sum(weights(choice))[crossing] / total[crossing] - 1) ** 2) for choice in choices]
        weight_p, weight_n = weights(choices[int(np.argmin(misfit))])
        together = weight_p + weight_n
        return np.where(together > 0, weight_p / np.where(together > 0, together, 1), alpha)


def split_code(code):
    """The code at which a DAC's split is measured: the tester's own, or full scale for code 0.

    A steering pair's split depends on its current, because it is steeper the deeper the pair
    sits in weak inversion, and each sign has its own pair.
    """
    return code if code else HIGHEST


def steering(sweeps, total, alone_p_mv, alone_n_mv, code_p, code_n):
    """a_p, a_n and D of each DAC from sweeps with one DAC at a time at its split code.

    Each a is normalised to 1 at its own trim point, where its steering pair is fully switched.
    """
    zero = sweeps.code_zero_mv()

    def delivered(name, alone_mv):
        alone_mv = curve(name, alone_mv, sweeps.inputs.size)
        # the pairs meet the DAC's current at the common mode that its own error sets
        level = sweeps.inputs + alone_mv * 1e-3 / 2
        return (sweeps.at(zero, level) - alone_mv) * sweeps.at(total, level)

    delivered_p = delivered("alone_p_mv", alone_p_mv)
    delivered_n = delivered("alone_n_mv", alone_n_mv)
    point_p = float(sweeps.at(delivered_p, P_INPUT))
    point_n = float(sweeps.at(delivered_n, sweeps.point_n))
    for name, current, code in (("p", point_p, split_code(code_p)), ("n", point_n, split_code(code_n))):
        if current * code >= 0:
            raise ModelError(f"code {code:+d} of the {name} DAC did not move OUT {'up' if code > 0 else 'down'}")
    return delivered_p / point_p, delivered_n / point_n, point_p, point_n


def carried_steering(reference, alpha_p, temp):
    """a_p and a_n at another temperature from those measured at reference.temp.

    The DAC's pair differs from the tail's by its own threshold offset, which shifts its
    split by an amount that scales with 1/T at the same alpha, so the difference a - alpha
    is carried at equal alpha and scaled by the absolute temperatures.
    """
    order = np.argsort(reference.split_p)
    level = reference.split_p[order]
    scale = (reference.temp + KELVIN) / (temp + KELVIN)
    carried = []
    for steer, alpha_ref, alpha in ((reference.steer_p, reference.split_p, alpha_p),
                                    (reference.steer_n, 1 - reference.split_p, 1 - alpha_p)):
        difference = (steer - alpha_ref)[order]
        carried.append(alpha + scale * np.interp(alpha_p, level, difference))
    return carried


def dac_currents(readings, conductance_us, code, split_na):
    """D(c) in nA from the trim's readings at one trim point (mV by code), and D at the split code."""
    if 0 not in readings:
        raise ModelError("the trim did not read code 0")
    table = {code: -(error - readings[0]) * conductance_us for code, error in readings.items()}
    table.setdefault(split_code(code), split_na)
    return table


def fit(sweeps, steer_p, steer_n, dac_p_na, dac_n_na):
    """Parameters of one temperature from its code-zero sweeps, the DACs' splits and D tables."""
    total = sweeps.conductance()
    alpha_p = sweeps.split()
    share_p = sweeps.share(total, alpha_p)
    g_p, g_n = total * share_p, total * (1 - share_p)
    point_p, point_n = P_INPUT, sweeps.point_n
    errors = sweeps.code_zero_mv()
    offset_p = float(sweeps.at(sweeps.error_mv, point_p))
    offset_n = float(sweeps.at(sweeps.error_mv, point_n))
    g_p0, g_n0 = float(sweeps.at(g_p, point_p)), float(sweeps.at(g_n, point_n))
    inputs = sweeps.inputs

    # e_0 is the nominal error. In a mismatch sample the offsets and k slopes absorb it.
    nominal = np.zeros_like(inputs)

    def code_zero(v_p, v_n):
        core = (alpha_p * g_p0 * (offset_p - v_p) + (1 - alpha_p) * g_n0 * (offset_n - v_n)
                + g_p * v_p + g_n * v_n) / total
        # k slopes from one more code-zero point in each pair's own range
        low, high = point_p + CM_SPAN, point_n - CM_SPAN
        slope_p = float((sweeps.at(errors - core, low)) / ((low - point_p) * sweeps.at(alpha_p, low)))
        slope_n = float((sweeps.at(errors - core, high)) / ((high - point_n) * sweeps.at(1 - alpha_p, high)))
        slopes = slope_p * (inputs - point_p) * alpha_p + slope_n * (inputs - point_n) * (1 - alpha_p)
        return core + slopes + nominal, slope_p, slope_n

    # the threshold parts weigh by g and the current parts by alpha, which only the crossover tells apart
    base = code_zero(0.0, 0.0)[0]
    unit_p = code_zero(1.0, 0.0)[0] - base
    unit_n = code_zero(0.0, 1.0)[0] - base
    crossover = (inputs >= FINE_FROM) & (inputs <= FINE_TO)
    matrix = np.column_stack([unit_p[crossover], unit_n[crossover]])
    (v_p, v_n), *_ = np.linalg.lstsq(matrix, (errors - base)[crossover], rcond=None)
    _, slope_p, slope_n = code_zero(v_p, v_n)

    return Parameters(
        temp=sweeps.temp, vdd=sweeps.vdd, point_p=point_p, point_n=point_n, inputs=inputs,
        conductance_us=total, split_p=alpha_p, share_p=share_p, steer_p=steer_p, steer_n=steer_n,
        nominal_mv=nominal, offset_p_mv=offset_p, offset_n_mv=offset_n, threshold_p_mv=v_p,
        threshold_n_mv=v_n, slope_p_mv_per_v=slope_p, slope_n_mv_per_v=slope_n,
        dac_p_na=dac_p_na, dac_n_na=dac_n_na)


def tracking_pct(parameters):
    """Largest |a_p - alpha_p| and |a_n - alpha_n| over the grid, in %."""
    alpha_p = parameters.split_p
    return (float(np.max(np.abs(parameters.steer_p - alpha_p))) * 100,
            float(np.max(np.abs(parameters.steer_n - (1 - alpha_p)))) * 100)


# dynamics
def settling_us(step_v, slew_v_per_us, unity_hz, margin_deg, band=0.002, edge_us=0.02, span_us=20.0):
    """Settling time to band x step of a slew-limited loop with two poles.

    The loop gain is K / (s (1 + s/p)), placed so that it crosses unity at unity_hz with
    margin_deg of phase, and its integrator cannot move faster than the slew rate.
    """
    for name, value in (("step", step_v), ("slew rate", slew_v_per_us), ("unity frequency", unity_hz)):
        if not finite(name, value) > 0:
            raise ModelError(f"the {name} must be positive, got {value}")
    if not 0 < finite("phase margin", margin_deg) < 90:
        raise ModelError(f"a two-pole loop needs a phase margin between 0 and 90 degrees, got {margin_deg}")
    unity = 2 * math.pi * unity_hz
    pole = unity * math.tan(math.radians(margin_deg))
    gain = unity * math.hypot(1, unity / pole)
    slew = slew_v_per_us * 1e6
    dt = 0.02 / max(unity, pole)
    edge = edge_us * 1e-6
    times = np.arange(0.0, span_us * 1e-6, dt)

    inner = output = 0.0
    outputs = np.empty_like(times)
    for index, now in enumerate(times):
        target = step_v * min(now / edge, 1.0)
        inner += dt * max(-slew, min(slew, gain * (target - output)))
        output += dt * pole * (inner - output)
        outputs[index] = output
    outside = np.abs(outputs - step_v) > band * step_v
    if outside[-1]:
        raise ModelError(f"the model has not settled within {span_us:g} us")
    return float(times[np.nonzero(outside)[0][-1] + 1]) * 1e6 if outside.any() else 0.0


def noise_uvrms(frequency, density, low=100.0, high=1e6):
    """Output noise in uVrms from a density in V/sqrt(Hz) over a run from low to high.

    Between two points the power density is taken as a power law of frequency, as ngspice does.
    """
    frequency = curve("frequency", frequency)
    power = curve("density", density, frequency.size) ** 2
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise frequencies are not positive and rising")
    if abs(frequency[0] / low - 1) > 1e-6 or abs(frequency[-1] / high - 1) > 1e-6:
        raise ModelError(f"the noise run spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    if np.any(power <= 0):
        raise ModelError("the noise density is not positive")
    ratio = frequency[1:] / frequency[:-1]
    exponent = np.log(power[1:] / power[:-1]) / np.log(ratio) + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    pieces = np.where(flat, power[:-1] * frequency[:-1] * np.log(ratio),
                      power[:-1] * frequency[:-1] * (ratio ** safe - 1) / safe)
    return float(math.sqrt(np.sum(pieces))) * 1e6

"""Model bench: trim one sample as the tester does, take the model's parameters from that same part, compare."""

import ctypes
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ctb import model
from ctb.model import ModelError, Part, Sweeps
from ctb.ngspice import Session, SpiceError
from ctb.search import ReadingError
from ctb.trim import (CROSSOVER_MARGIN, FINE_FROM, FINE_TO, GRID_BASE, P_INPUT, TRIM_TEMP, Fixture,
                      MismatchMoved, fixture, quiet, recheck, setting, trim)

PROBE_NA = 20.0
OTHER_TEMPS = (-20.0, 85.0)
STEP_FROM = 1.2
STEP_TO = 2.2
STEP_AT_US = 0.5
EDGE_US = 0.02
STEP_SPAN_US = 8.0
BAND = 0.002
NOISE_FROM = 100.0
NOISE_TO = 1e6
AC_FROM = 1e3
AC_TO = 1e8


def grid_sweep(part, outer=""):
    """The fixture's input grid, once for each value of an optional outer source."""
    expected = part.grid()
    part.analysis(f"dc vinput {GRID_BASE} {GRID_BASE + expected.size - 1} 1 {outer}".strip())
    curves = {}
    for name in ("in", "out", "xbuf.m1", "xbuf.vsw"):
        values = part.session.vector(f"v({name})")
        if values.size % expected.size:
            raise SpiceError(f"the sweep gave {values.size} points of v({name}), not a multiple of {expected.size}")
        curves[name] = values.reshape(-1, expected.size)
    if np.max(np.abs(curves["in"] - expected)) > 1e-6:
        raise SpiceError("the input sweep left its grid")
    switch = curves["xbuf.vsw"]
    low, high = FINE_FROM + CROSSOVER_MARGIN, FINE_TO - CROSSOVER_MARGIN
    if np.min(switch) < low or np.max(switch) > high:
        raise SpiceError(f"VSW reads {np.min(switch):.3f} to {np.max(switch):.3f} V, outside {low:g} to {high:g} V")
    return curves


def code_zero(part):
    """Code-zero sweep with and without the probe current into FPL."""
    part.set_codes(0, 0)
    curves = grid_sweep(part, f"iprobel 0 {PROBE_NA}n {PROBE_NA}n")
    if curves["in"].shape[0] != 2:
        raise SpiceError(f"the probe sweep gave {curves['in'].shape[0]} passes instead of 2")
    errors = (curves["out"] - curves["in"]) * 1e3
    return Sweeps(temp=part.temp, vdd=part.vdd, inputs=curves["in"][0], error_mv=errors[0],
                  injected_mv=errors[1], mirror_v=curves["xbuf.m1"][0],
                  injected_mirror_v=curves["xbuf.m1"][1], switch_v=float(np.mean(curves["xbuf.vsw"])),
                  probe_na=PROBE_NA)


def errors_at(part, codes):
    part.set_codes(*codes)
    curves = grid_sweep(part)
    return (curves["out"][0] - curves["in"][0]) * 1e3


def transistors(part, codes):
    part.set_codes(*codes)
    inputs, outputs = part.sweep()
    return inputs, (outputs - inputs) * 1e3


@dataclass(frozen=True)
class Step:
    slew_v_per_us: float
    settling_us: float


def step_response(part):
    """One 1 V step across the crossover into the ladder: slew rate and settling of OUT."""
    session = part.session
    start, edge = STEP_AT_US, STEP_AT_US + EDGE_US
    session.command(f"alter @vinput[pwl] = [ 0 {STEP_FROM} {start}u {STEP_FROM} {edge}u {STEP_TO} ]")
    # ngspice takes the transient's operating point from the DC value, not the waveform at 0
    session.command(f"alter vinput dc={STEP_FROM}")
    part.analysis(f"tran 10n {STEP_SPAN_US}u")
    times = session.vector("time") * 1e6
    outputs = session.vector("v(out)")
    step = STEP_TO - STEP_FROM
    final = outputs[-1]
    if abs(final - outputs[0] - step) > 0.1 * step:
        raise ReadingError(f"OUT moved {final - outputs[0]:.3f} V for a {step:g} V step")

    # slew rate between a quarter and three quarters of the step
    level = (outputs - outputs[0]) / step
    rising = times > start
    quarter = np.interp(0.25, level[rising], times[rising])
    three = np.interp(0.75, level[rising], times[rising])
    if not np.all(np.diff(level[rising & (level > 0.2) & (level < 0.8)]) >= 0):
        raise ReadingError("OUT does not rise steadily through the middle of the step")

    outside = np.nonzero(np.abs(outputs - final) > BAND * step)[0]
    if outside.size == 0 or outside[-1] + 1 >= times.size:
        raise ReadingError(f"OUT has not settled within {STEP_SPAN_US:g} us")
    return Step(0.5 * step / (three - quarter), float(times[outside[-1] + 1] - start))


def loop_gain(part):
    """Unity frequency (Hz) and phase margin (degrees) of the loop broken at vloop, at the step's end level."""
    session = part.session
    session.command(f"alter vinput dc={STEP_TO}")
    session.command("alter @vinput[acmag]=0")
    session.command("alter @vloop[acmag]=1")
    part.analysis(f"ac dec 40 {AC_FROM:g} {AC_TO:g}")
    session.command("let loop_real = real(-v(out)/v(inn))")
    session.command("let loop_imag = imag(-v(out)/v(inn))")
    session.command("let loop_hz = real(frequency)")
    loop = session.vector("loop_real") + 1j * session.vector("loop_imag")
    frequency = session.vector("loop_hz")
    session.command("alter @vloop[acmag]=0")

    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.nonzero(gain_db < 0)[0]
    if loop[0].real <= 0 or gain_db[0] <= 0 or below.size == 0:
        raise ReadingError("the loop gain does not fall through unity from a positive DC gain")
    first = below[0]
    share = gain_db[first - 1] / (gain_db[first - 1] - gain_db[first])
    log_f = np.log10(frequency)
    unity = 10 ** (log_f[first - 1] + share * (log_f[first] - log_f[first - 1]))
    margin = 180 + phase[first - 1] + share * (phase[first] - phase[first - 1])
    return float(unity), float(margin)


def output_noise(part):
    """Output noise density over the run and ngspice's own integral of it (uVrms)."""
    session = part.session
    session.command(f"alter vinput dc={STEP_TO}")
    session.command("alter @vloop[acmag]=0")
    session.command("alter @vinput[acmag]=0")
    part.analysis(f"noise v(out) vinput dec 20 {NOISE_FROM:g} {NOISE_TO:g}")

    # .noise leaves two plots, the integral last and the density just before it
    library = session.library
    library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
    listed = library.ngSpice_AllPlots()
    plots = []
    while listed[len(plots)]:
        plots.append(listed[len(plots)].decode())
    summary = library.ngSpice_CurPlot().decode()
    if summary not in plots or plots.index(summary) + 1 >= len(plots):
        raise SpiceError(f"the noise run left no density plot before {summary}")
    density_plot = plots[plots.index(summary) + 1]
    frequency = session.vector(f"{density_plot}.frequency")
    density = session.vector(f"{density_plot}.onoise_spectrum")
    return frequency, density, session.value(f"{summary}.onoise_total") * 1e6


@dataclass
class Measurement:
    vdd: float
    code_p: int
    code_n: int
    readings_p: dict
    readings_n: dict
    sweeps: dict
    alone_p_mv: np.ndarray
    alone_n_mv: np.ndarray
    inputs: dict
    transistor_mv: dict
    step: Step
    unity_hz: float
    margin_deg: float
    noise: tuple
    seconds: dict


def measure(header, netlist, vdd, log=None):
    """Trim one part, then take every curve and run that the model needs from the same load."""
    clock = time.monotonic()
    seconds = {}

    def lap(name):
        nonlocal clock
        now = time.monotonic()
        seconds[name] = now - clock
        clock = now

    session = Session(log)
    part = Fixture(session, fixture(header, netlist))
    # The fixture's .save list holds node voltages only, and .noise needs its vectors named.
    session.command("save v(out) v(in) v(inn) v(xbuf.vsw) v(xbuf.x1) v(xbuf.m1) v(xbuf.n)"
                    " v(xbuf.fpl) v(xbuf.fpr) onoise_spectrum onoise_total")
    lap("load")
    p, n = trim(part)
    codes = (p.code, n.code)
    lap("trim")

    part.supply(vdd)
    part.temperature(TRIM_TEMP)
    sweeps = {TRIM_TEMP: code_zero(part)}
    alone_p_mv = errors_at(part, (model.split_code(p.code), 0))
    alone_n_mv = errors_at(part, (0, model.split_code(n.code)))
    inputs, transistor_mv = {}, {}
    inputs[TRIM_TEMP], transistor_mv[TRIM_TEMP] = transistors(part, codes)
    lap("27 C")

    for temp in OTHER_TEMPS:
        part.temperature(temp)
        sweeps[temp] = code_zero(part)
        inputs[temp], transistor_mv[temp] = transistors(part, codes)
        lap(f"{temp:g} C")

    part.temperature(TRIM_TEMP)
    part.set_codes(*codes)
    step = step_response(part)
    unity_hz, margin_deg = loop_gain(part)
    noise = output_noise(part)
    lap("dynamics")

    recheck(part, p)
    lap("recheck")
    return Measurement(vdd, p.code, n.code, dict(p.readings), dict(n.readings), sweeps, alone_p_mv,
                       alone_n_mv, inputs, transistor_mv, step, unity_hz, margin_deg, noise, seconds)


def build(measurement):
    """The model's part and its figures from one measurement."""
    reference = measurement.sweeps[TRIM_TEMP]
    total = reference.conductance()
    steer_p, steer_n, split_p, split_n = model.steering(
        reference, total, measurement.alone_p_mv, measurement.alone_n_mv, measurement.code_p, measurement.code_n)
    g_point_p = float(reference.at(total, P_INPUT))
    g_point_n = float(reference.at(total, reference.point_n))
    dac_p = model.dac_currents(measurement.readings_p, g_point_p, measurement.code_p, split_p)
    dac_n = model.dac_currents(measurement.readings_n, g_point_n, measurement.code_n, split_n)
    conditions = [model.fit(reference, steer_p, steer_n, dac_p, dac_n)]

    # The DACs are not measured again at the other temperatures, because every change of
    # code costs a cold start. Their splits are carried from 27 C, and their currents follow
    # the tail current, since each DAC's reference is one bias unit like each of the tail's four.
    tail = reference.tail_na()
    for temp in OTHER_TEMPS:
        sweeps = measurement.sweeps[temp]
        scale = sweeps.tail_na() / tail
        carried_p, carried_n = model.carried_steering(conditions[0], sweeps.split(), temp)
        conditions.append(model.fit(sweeps, carried_p, carried_n,
                                    {code: value * scale for code, value in dac_p.items()},
                                    {code: value * scale for code, value in dac_n.items()}))
    part = Part(measurement.code_p, measurement.code_n, tuple(conditions))
    return part, figures(part, measurement)


def figures(part, measurement):
    base = part.at(TRIM_TEMP)
    inputs = measurement.inputs[TRIM_TEMP]
    transistor = measurement.transistor_mv[TRIM_TEMP]
    predicted = part.error_mv(inputs)
    differences = {}
    for temp in OTHER_TEMPS:
        other = part.error_mv(measurement.inputs[temp], temp)
        differences[temp] = float(np.max(np.abs(other - measurement.transistor_mv[temp])))
    tracking_p, tracking_n = model.tracking_pct(base)
    model_p, model_n = model.trim(base)
    step = measurement.step
    settling = model.settling_us(STEP_TO - STEP_FROM, step.slew_v_per_us, measurement.unity_hz,
                                 measurement.margin_deg, BAND, EDGE_US)
    frequency, density, spice_uvrms = measurement.noise
    return [
        ("agreement_mv", f"{np.max(np.abs(predicted - transistor)):.4f}"),
        ("code_p", part.code_p),
        ("code_n", part.code_n),
        ("model_code_p", model_p),
        ("model_code_n", model_n),
        ("offset_p_mv", f"{base.offset_p_mv:.4f}"),
        ("offset_n_mv", f"{base.offset_n_mv:.4f}"),
        ("threshold_p_mv", f"{base.threshold_p_mv:.4f}"),
        ("threshold_n_mv", f"{base.threshold_n_mv:.4f}"),
        ("current_p_na", f"{base.current_p_na:.4f}"),
        ("current_n_na", f"{base.current_n_na:.4f}"),
        ("dac_p_na", f"{base.dac('p', part.code_p):.4f}"),
        ("dac_n_na", f"{base.dac('n', part.code_n):.4f}"),
        ("conductance_p_us", f"{base.conductance_p_us:.4f}"),
        ("conductance_n_us", f"{base.conductance_n_us:.4f}"),
        ("slope_p_mv_per_v", f"{base.slope_p_mv_per_v:.5f}"),
        ("slope_n_mv_per_v", f"{base.slope_n_mv_per_v:.5f}"),
        ("tracking_pct", f"{tracking_p:.4f}"),
        ("tracking_pct", f"{tracking_n:.4f}"),
        ("gain_error_diff_pct", f"{model.gain_error(inputs, predicted) - model.gain_error(inputs, transistor):.6f}"),
        ("residual_cold_diff_mv", f"{differences[OTHER_TEMPS[0]]:.4f}"),
        ("residual_hot_diff_mv", f"{differences[OTHER_TEMPS[1]]:.4f}"),
        ("slew_v_per_us", f"{step.slew_v_per_us:.4f}"),
        ("unity_mhz", f"{measurement.unity_hz / 1e6:.4f}"),
        ("phase_margin_deg", f"{measurement.margin_deg:.3f}"),
        ("settling_diff_us", f"{settling - step.settling_us:.4f}"),
        ("noise_diff_uvrms", f"{model.noise_uvrms(frequency, density, NOISE_FROM, NOISE_TO) - spice_uvrms:.4f}"),
    ]


def main():
    header = Path(setting("SIGNOFF_HEADER", "model")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST", "model")).resolve()
    folder = Path(setting("SIGNOFF_DIR", "model")).resolve()
    try:
        vdd = float(setting("SIGNOFF_VDD", "model"))
    except ValueError as problem:
        raise SystemExit(f"model: unreadable supply ({problem})") from None
    if not math.isfinite(vdd):
        raise SystemExit(f"model: unreadable supply {vdd}")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()

    # libngspice and the kit's models can write to the process's own streams, where every
    # 'name = value' line would be read as a figure, so they go to a file until the end
    try:
        with quiet(folder / "ngspice.out"):
            measurement = measure(header, netlist, vdd, log=folder / "ngspice.log")
            part, lines = build(measurement)
    except (SpiceError, ReadingError, MismatchMoved, ModelError) as problem:
        raise SystemExit(f"model: {problem}") from None

    # the ramp target reads the parameters, the datasheet the comparison at 27 C
    part.save(folder / "parameters.json")
    inputs = measurement.inputs[TRIM_TEMP]
    np.savetxt(folder / "comparison.csv",
               np.column_stack([inputs, measurement.transistor_mv[TRIM_TEMP], part.error_mv(inputs)]),
               fmt="%.9f", delimiter=",", header="input_v,transistor_mv,model_mv", comments="")

    laps = ", ".join(f"{name} {value:.1f} s" for name, value in measurement.seconds.items())
    print(f"model: {time.monotonic() - started:.1f} s at {vdd:g} V ({laps})", file=sys.stderr)
    print("\n".join(f"{name} = {value}" for name, value in lines))


if __name__ == "__main__":
    main()

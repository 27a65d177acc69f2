"""Production trim of one part at 5.0 V and 27 C, then its residual at the row's supply and temperature."""

import contextlib
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ctb.ngspice import Session, SpiceError
from ctb.search import ReadingError, bits, search

TRIM_VDD = 5.0
TRIM_TEMP = 27.0
P_INPUT = 0.5
N_INPUT = 4.5
SWEEP_MARGIN = 0.2

# input sweep: 10 mV steps over the crossover, coarser where the error only has its slope
COARSE_STEP = 0.05
FINE_STEP = 0.01
FINE_FROM = 1.6
FINE_TO = 2.9
LOW_STEPS = 28
FINE_STEPS = 130
HIGH_STEPS = 48
CROSSOVER_MARGIN = 0.3
GRID_BASE = 100
MOVED_LIMIT_MV = 0.01
TIGHT_MV = 0.9
LOOSE_MV = 2.5

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "ctb_buffer.spice"
COLUMN = ROOT / "benches" / "column.inc"
PINS = [f"T{pair}{bit}" for pair in "PN" for bit in range(5, -1, -1)]
LABELLED = ("VSW", "X1", "M1", "N", "FPL", "FPR")


class MismatchMoved(RuntimeError):
    pass


def grid_input():
    """Input of the fixture's source SET: itself below GRID_BASE, the sweep grid's point k at GRID_BASE + k."""
    index = f"(v(SET)-{GRID_BASE})"
    high_step = f"((v(VDD)-{SWEEP_MARGIN + FINE_TO:g})/{HIGH_STEPS})"
    grid = (f"{SWEEP_MARGIN:g} + {COARSE_STEP:g}*min({index},{LOW_STEPS})"
            f" + {FINE_STEP:g}*min(max({index}-{LOW_STEPS},0),{FINE_STEPS})"
            f" + {high_step}*max({index}-{LOW_STEPS + FINE_STEPS},0)")
    return f"v(SET) < {GRID_BASE / 2:g} ? v(SET) : {grid}"


def fixture(header, netlist, top=None, shift=False):
    """The test fixture deck. With shift, a source (vshift) sits in series with INP."""
    feed = "rin IN INS 10k\nvshift INP INS 0" if shift else "rin IN INP 10k"
    return "\n".join([
        "cooltrimbuffer trim fixture",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top or TOP}"',
        ".option reltol=1e-6 vntol=1n",
        "",
        "* supply and bias",
        f"vsupply VDD 0 {TRIM_VDD}",
        "vground VSS 0 0",
        "ibias VDD IBIAS 1u",
        "",
        "* input and feedback",
        f"vinput SET 0 {P_INPUT}",
        f"binput IN 0 v = {grid_input()}",
        feed,
        "vloop INN OUT 0",
        "",
        "xbuf VDD VSS IBIAS INP INN OUT " + " ".join(PINS) + " ctb_buffer",
        "",
        "* probes into the folding nodes, zero in the trim",
        "iprobel 0 xbuf.FPL 0",
        "iprober 0 xbuf.FPR 0",
        "",
        "* column load and code pins",
        f'.include "{COLUMN}"',
        "",
        ".save v(out) v(in) " + " ".join(f"v(xbuf.{net})" for net in LABELLED),
        ".end",
    ]) + "\n"


class Fixture:
    """One loaded part. Supply, temperature, codes and input change in place, so the mismatch stays."""

    def __init__(self, session, deck):
        self.session = session
        self.session.load(deck)
        self.vdd = TRIM_VDD
        self.temp = TRIM_TEMP
        self.codes = (0, 0)
        self.temperature(TRIM_TEMP)

    def supply(self, vdd):
        self.session.command(f"alter vsupply dc={vdd:.6g}")
        self.vdd = vdd

    def temperature(self, temp):
        self.session.command(f"option temp={temp:.6g}")
        self.temp = temp

    def analysis(self, text):
        ran = self.session.analysis(text)
        if abs(ran - self.temp) > 1e-6:
            raise SpiceError(f"'{text}' ran at {ran:g} C instead of {self.temp:g} C")

    def set_codes(self, code_p, code_n):
        for code in (code_p, code_n):
            bits(code)
        self.session.command(f"alter vcodep dc={code_p}")
        self.session.command(f"alter vcoden dc={code_n}")
        self.codes = (code_p, code_n)

    def shift(self, volts):
        self.session.command(f"alter vshift dc={volts:.9g}")

    def error_mv(self, vin):
        """V(OUT) less the input, in mV."""
        self.session.command(f"alter vinput dc={vin:.9g}")
        self.analysis("op")
        return (self.session.value("v(out)") - self.session.value("v(in)")) * 1e3

    def grid(self):
        """Inputs of the sweep from 0.2 V to VDD-0.2 V."""
        low = SWEEP_MARGIN + COARSE_STEP * np.arange(LOW_STEPS)
        fine = FINE_FROM + FINE_STEP * np.arange(FINE_STEPS)
        high = np.linspace(FINE_TO, self.vdd - SWEEP_MARGIN, HIGH_STEPS + 1)
        return np.concatenate([low, fine, high])

    def sweep(self):
        """Input and output over the sweep from 0.2 V to VDD-0.2 V, in V."""
        expected = self.grid()
        last = GRID_BASE + expected.size - 1
        self.analysis(f"dc vinput {GRID_BASE} {last} 1")
        inputs = self.session.vector("v(in)")
        outputs = self.session.vector("v(out)")
        if inputs.size != expected.size or outputs.size != expected.size:
            raise SpiceError(f"the input sweep gave {outputs.size} points of {expected.size}")
        if np.max(np.abs(inputs - expected)) > 1e-6:
            raise SpiceError("the input sweep left its grid")
        switch = self.session.vector("v(xbuf.vsw)")
        low, high = FINE_FROM + CROSSOVER_MARGIN, FINE_TO - CROSSOVER_MARGIN
        if np.min(switch) < low or np.max(switch) > high:
            raise SpiceError(f"VSW reads {np.min(switch):.3f} to {np.max(switch):.3f} V, outside"
                             f" {low:g} to {high:g} V, where the sweep's 10 mV steps cover the crossover")
        return inputs, outputs


def residual_mv(inputs, outputs):
    """Largest |error| over the sweep, in mV."""
    return float(np.max(np.abs(np.asarray(outputs) - np.asarray(inputs)))) * 1e3


def gain_error_pct(inputs, outputs):
    """Endpoint gain of the sweep less one, in %, so that the offset drops out."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 2 or outputs.size != inputs.size:
        raise ReadingError(f"a gain needs two or more sweep points, got {inputs.size} inputs"
                           f" and {outputs.size} outputs")
    span = inputs[-1] - inputs[0]
    if span <= 0:
        raise ReadingError(f"the sweep spans {span:g} V")
    error = ((outputs[-1] - outputs[0]) / span - 1) * 100
    if not np.isfinite(error):
        raise ReadingError(f"the sweep's endpoints give a gain error of {error}")
    return float(error)


@dataclass(frozen=True)
class Outcome:
    code_p: int
    code_n: int
    residual_mv: float
    gain_error_pct: float
    out_of_range: tuple
    seconds: float
    inputs: np.ndarray
    outputs: np.ndarray


def trim(part):
    """Trim the p pair at 0.5 V with n code 0, then the n pair at 4.5 V."""
    part.supply(TRIM_VDD)
    part.temperature(TRIM_TEMP)

    def p_error(code):
        part.set_codes(code, 0)
        return part.error_mv(P_INPUT)

    p = search(p_error)

    def n_error(code):
        part.set_codes(p.code, code)
        return part.error_mv(N_INPUT)

    n = search(n_error)
    part.set_codes(p.code, n.code)
    return p, n


def recheck(part, p):
    """Measure the p trim point again at 5.0 V and 27 C, and fail if the part has changed."""
    part.supply(TRIM_VDD)
    part.temperature(TRIM_TEMP)
    part.set_codes(p.code, 0)
    again = part.error_mv(P_INPUT)
    if abs(again - p.error) > MOVED_LIMIT_MV:
        raise MismatchMoved(f"the p trim point moved from {p.error:.4f} mV to {again:.4f} mV"
                            " after the sweep, so the part is no longer the one trimmed")


def run(header, netlist, vdd, temp, log=None, top=None):
    started = time.monotonic()
    session = Session(log)
    part = Fixture(session, fixture(header, netlist, top))
    p, n = trim(part)

    part.supply(vdd)
    part.temperature(temp)
    inputs, outputs = part.sweep()

    recheck(part, p)
    ends = tuple(name for name, result in (("p", p), ("n", n)) if result.out_of_range)
    return Outcome(p.code, n.code, residual_mv(inputs, outputs), gain_error_pct(inputs, outputs),
                   ends, time.monotonic() - started, inputs, outputs)


@contextlib.contextmanager
def quiet(path):
    """Send whatever reaches file descriptors 1 and 2 to a file for the duration."""
    sys.stdout.flush()
    sys.stderr.flush()
    saved = os.dup(1), os.dup(2)
    with open(path, "ab") as log:
        os.dup2(log.fileno(), 1)
        os.dup2(log.fileno(), 2)
    try:
        yield
    finally:
        sys.stdout.flush()
        sys.stderr.flush()
        os.dup2(saved[0], 1)
        os.dup2(saved[1], 2)
        os.close(saved[0])
        os.close(saved[1])


def figures(outcome):
    return [
        f"within_0p9mv = {int(outcome.residual_mv <= TIGHT_MV)}",
        f"within_2p5mv = {int(outcome.residual_mv <= LOOSE_MV)}",
        f"residual_mv = {outcome.residual_mv:.4f}",
        f"gain_error_pct = {outcome.gain_error_pct:.6g}",
        f"code_p = {outcome.code_p}",
        f"code_n = {outcome.code_n}",
    ]


def setting(name, bench="trim"):
    """One of signoff's settings for a command bench, or exit with the bench's name."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise SystemExit(f"{bench}: {name} is not set")
    return value


def main():
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    try:
        vdd = float(setting("SIGNOFF_VDD"))
        temp = float(setting("SIGNOFF_TEMP"))
    except ValueError as problem:
        raise SystemExit(f"trim: unreadable supply or temperature ({problem})") from None
    folder.mkdir(parents=True, exist_ok=True)

    # libngspice and its models can write to the process's own streams, and signoff reads
    # every 'name = value' line there as a figure, so they go to a file until the end
    try:
        with quiet(folder / "ngspice.out"):
            outcome = run(header, netlist, vdd, temp, log=folder / "ngspice.log")
    except (SpiceError, ReadingError, MismatchMoved) as problem:
        raise SystemExit(f"trim: {problem}") from None

    # the datasheet's residual plot reads this
    np.savetxt(folder / "sweep.csv", np.column_stack([outcome.inputs, outcome.outputs]),
               fmt="%.9f", delimiter=",", header="input_v,output_v", comments="")

    for name in outcome.out_of_range:
        print(f"trim: the {name} code stopped at the end of its range", file=sys.stderr)
    print(f"trim: {outcome.seconds:.2f} s at {vdd:g} V and {temp:g} C", file=sys.stderr)
    print("\n".join(figures(outcome)))


if __name__ == "__main__":
    main()

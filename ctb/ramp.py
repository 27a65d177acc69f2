"""The 1024-level ramp on the Python model, for parts drawn from the sign-off run's samples."""

import argparse
import datetime
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ctb.model import ModelError, Parameters, Part, trim
from ctb.trim import SWEEP_MARGIN, TIGHT_MV, LOOSE_MV, TRIM_TEMP, TRIM_VDD

LEVELS = 1024
PARTS = 500
SEED = 20261225
TEMPS = (TRIM_TEMP, -20.0, 85.0)
COLUMNS = ("worst_27c_mv", "worst_m20c_mv", "worst_85c_mv")
LIMITS = (TIGHT_MV, LOOSE_MV, LOOSE_MV)
MIN_SAMPLES = 10

# per-sample scalars that are drawn afresh; the curves (G, splits, shares) come from one
# sign-off sample chosen at random, because their spread over the samples is small
DRAWN = ("offset_p_mv", "offset_n_mv", "threshold_p_mv", "threshold_n_mv",
         "slope_p_mv_per_v", "slope_n_mv_per_v")

RUN = Path("build/signoff/cooltrimbuffer")
TABLE = Path("doc/ramp_levels.csv")
RECORD = Path("doc/ramp.rst")


class RampError(RuntimeError):
    pass


def sample_parts(run):
    """Every sample's parameters.json of the model bench at tt in a sign-off run."""
    folders = sorted((run / "spec" / "model").glob("tt_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if len(folders) < MIN_SAMPLES:
        raise RampError(f"{run} holds {len(folders)} model samples at tt, fewer than {MIN_SAMPLES};"
                        " run make check first")
    parts = []
    for folder in folders:
        try:
            parts.append(Part.load(folder / "parameters.json"))
        except ModelError as problem:
            raise RampError(str(problem)) from None
    for part in parts:
        if sorted(part.temps) != sorted(TEMPS):
            raise RampError(f"a sample holds parameters at {part.temps} C, not at {list(TEMPS)} C")
        if abs(part.at(TRIM_TEMP).vdd - TRIM_VDD) > 1e-9:
            raise RampError(f"a sample was measured at {part.at(TRIM_TEMP).vdd:g} V, not {TRIM_VDD:g} V")
    return parts


def scalars(part):
    return np.array([getattr(part.at(temp), name) for temp in TEMPS for name in DRAWN])


def dac_scale(part):
    """Each DAC's current at the part's own readings over the mean of all parts' at 27 C."""
    condition = part.at(TRIM_TEMP)
    return np.array([np.mean([current / code for code, current in table.items() if code])
                     for table in (condition.dac_p_na, condition.dac_n_na)])


@dataclass(frozen=True)
class Spread:
    mean: np.ndarray
    covariance: np.ndarray
    dac_mean: np.ndarray
    dac_covariance: np.ndarray


def spread(parts):
    values = np.array([scalars(part) for part in parts])
    units = np.array([dac_scale(part) for part in parts])
    return Spread(values.mean(axis=0), np.cov(values, rowvar=False),
                  units.mean(axis=0), np.cov(units, rowvar=False))


def drawn_part(base, values, units, base_units):
    """A new part: the base sample's curves with drawn offsets, slopes and DAC scale."""
    conditions = []
    for index, temp in enumerate(TEMPS):
        record = base.at(temp).to_json()
        for offset, name in enumerate(DRAWN):
            record[name] = float(values[index * len(DRAWN) + offset])
        for key, unit, base_unit in (("dac_p_na", units[0], base_units[0]), ("dac_n_na", units[1], base_units[1])):
            scale = unit / base_unit if base_unit else 1.0
            record[key] = {code: current * scale for code, current in record[key].items()}
        conditions.append(Parameters.from_json(record))
    code_p, code_n = trim(conditions[0])
    return Part(code_p, code_n, tuple(conditions))


def run_ramp(parts, count=PARTS, seed=SEED):
    """Worst |error| at each level and temperature over count drawn parts, in mV."""
    generator = np.random.default_rng(seed)
    shape = spread(parts)
    levels = np.linspace(SWEEP_MARGIN, TRIM_VDD - SWEEP_MARGIN, LEVELS)
    worst = np.zeros((len(TEMPS), LEVELS))
    beyond = np.zeros(len(TEMPS), dtype=int)
    for _ in range(count):
        base = parts[generator.integers(len(parts))]
        values = generator.multivariate_normal(shape.mean, shape.covariance)
        units = generator.multivariate_normal(shape.dac_mean, shape.dac_covariance)
        part = drawn_part(base, values, units, dac_scale(base))
        for index, temp in enumerate(TEMPS):
            error = np.abs(part.error_mv(levels, temp))
            if not np.all(np.isfinite(error)):
                raise RampError(f"the model gave a non-finite error at {temp:g} C")
            worst[index] = np.maximum(worst[index], error)
            beyond[index] += int(np.max(error) > LIMITS[index])
    return levels, worst, beyond


def write_table(path, levels, worst):
    rows = ["level,input_v," + ",".join(COLUMNS)]
    for level, (value, errors) in enumerate(zip(levels, worst.T)):
        rows.append(f"{level},{value:.6f}," + ",".join(f"{error:.4f}" for error in errors))
    path.write_text("\n".join(rows) + "\n")


def write_record(path, table, command, run, parts, levels, worst, beyond, count, failure=None):
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%d %B %Y, %H:%M UTC")
    lines = [
        "Ramp on the model",
        "=================",
        "",
        f"Written by ``{command}`` on {when}. Do not edit by hand.",
        "",
    ]
    if failure:
        lines += [f"The run failed: {failure}", ""]
        path.write_text("\n".join(lines))
        return

    source = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
    lines += [
        f"The ramp has {LEVELS} levels from {SWEEP_MARGIN:g} V to {TRIM_VDD - SWEEP_MARGIN:g} V at"
        f" {TRIM_VDD:g} V. It runs on the Python model (``ctb/model.py``) for {count} parts drawn"
        f" from the {len(parts)} mismatch samples of the model bench at tt in the sign-off run"
        f" ``signoff run signoff/cooltrimbuffer.toml`` of {source:%d %B %Y, %H:%M} UTC, whose"
        " core is the extracted layout. Each drawn part takes the curves of one of those samples"
        " (G, the tail split, the pairs' share of G, the DACs' splits) and draws its offsets,"
        " threshold parts, common-mode slopes and DAC scale from their joint spread over the"
        f" samples (seed {SEED}). The model's tester trims each part at {TRIM_VDD:g} V and"
        f" {TRIM_TEMP:g} C, and the same codes are kept at -20 C and 85 C. Every figure here is"
        " from the model.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Temperature",
        "     - Worst error",
        "     - At input",
        "     - Limit",
        "     - Parts beyond it",
    ]
    for index, temp in enumerate(TEMPS):
        level = int(np.argmax(worst[index]))
        lines += [
            f"   * - {temp:g} C",
            f"     - {worst[index][level]:.3f} mV",
            f"     - {levels[level]:.4f} V",
            f"     - {LIMITS[index]:g} mV",
            f"     - {beyond[index]} of {count}",
        ]
    lines += [
        "",
        f"The worst error at every level and temperature, over all {count} parts:",
        "",
        f".. csv-table:: Worst error (mV) at each level, written by ``{command}``",
        f"   :file: {table.name}",
        "   :header-rows: 1",
        "",
    ]
    path.write_text("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ctb.ramp", description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="sign-off run of the buffer")
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--record", type=Path, default=RECORD)
    options = parser.parse_args(arguments)
    command = "make ramp" if options.parts == PARTS else f"python3 -m ctb.ramp --parts {options.parts}"

    # a failed run is recorded too, then reported
    try:
        parts = sample_parts(options.run)
        levels, worst, beyond = run_ramp(parts, options.parts)
    except (RampError, ModelError, np.linalg.LinAlgError) as problem:
        write_record(options.record, options.table, command, options.run, [], None, None, None,
                     options.parts, failure=str(problem))
        raise SystemExit(f"ramp: {problem}") from None

    write_table(options.table, levels, worst)
    write_record(options.record, options.table, command, options.run, parts, levels, worst, beyond,
                 options.parts)
    for index, temp in enumerate(TEMPS):
        print(f"ramp: {temp:g} C worst {worst[index].max():.3f} mV, {beyond[index]} of"
              f" {options.parts} parts beyond {LIMITS[index]:g} mV", file=sys.stderr)


if __name__ == "__main__":
    main()

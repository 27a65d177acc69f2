import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ctb import model
from ctb.kit import header, leaf_netlist
from ctb.model import ModelError, Parameters, Part
from ctb.modelbench import code_zero
from ctb.ngspice import Session
from ctb.trim import N_INPUT, P_INPUT, Fixture, fixture

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
STEP_NA = 8.0


def nominal_files(work):
    """Kit header at tt and 27 C without mismatch, and the leaf cells in one netlist."""
    models = work / "header.spice"
    models.write_text(header("tt", 27.0))
    netlist = work / "cells.spice"
    netlist.write_text(leaf_netlist(CELLS))
    return models, netlist


def fitted(sweeps):
    """Parameters from code-zero sweeps alone, with DACs that track the tail split."""
    alpha = sweeps.split()
    table = {0: 0.0, 1: -STEP_NA}
    return model.fit(sweeps, alpha, 1 - alpha, table, table)


# against the transistors
def test_offsets_equal_operating_points(tmp_path):
    models, netlist = nominal_files(tmp_path)
    part = Fixture(Session(tmp_path / "ngspice.log"), fixture(models, netlist))
    parameters = fitted(code_zero(part))
    part.set_codes(0, 0)
    assert parameters.offset_p_mv == pytest.approx(part.error_mv(P_INPUT), abs=0.02)
    assert parameters.offset_n_mv == pytest.approx(part.error_mv(N_INPUT), abs=0.02)


def test_series_source_reads_back(tmp_path):
    models, netlist = nominal_files(tmp_path)
    part = Fixture(Session(tmp_path / "ngspice.log"), fixture(models, netlist, shift=True))
    before = fitted(code_zero(part))
    part.shift(1e-3)
    after = fitted(code_zero(part))
    for name in ("offset_p_mv", "offset_n_mv", "threshold_p_mv", "threshold_n_mv"):
        assert getattr(after, name) - getattr(before, name) == pytest.approx(1.000, abs=0.01), name
    assert (after.current_p_na - before.current_p_na) / before.conductance_p_us == pytest.approx(0, abs=0.01)
    assert (after.current_n_na - before.current_n_na) / before.conductance_n_us == pytest.approx(0, abs=0.01)


# synthetic part
# The split crosses at 2.5 V, where a pair at half current has 1.2 times its gm/ID at full
# current, so a pair's threshold part leaves (g - alpha g0) / G = 1/12 of itself there.
GRID = np.round(np.arange(0.2, 4.8 + 1e-9, 0.01), 6)
CROSSING = 2.5
WIDTH = 0.04
G0_US = 16.0


def logistic(shift=0.0):
    return 1 / (1 + np.exp((GRID - CROSSING + shift) / WIDTH))


def synthetic(offset_p, offset_n, threshold_p=None, threshold_n=None, lag_p=0.0):
    """A part whose DACs cancel each pair's whole offset at its trim point.

    Without thresholds given, each offset is all threshold part.
    """
    alpha = logistic()
    fraction = alpha * (1 - alpha)
    tables, codes = [], []
    for offset, code in ((offset_p, -10), (offset_n, -6)):
        code = code if offset > 0 else -code
        tables.append({0: 0.0, code: G0_US * offset})
        codes.append(code if offset else 0)
    condition = Parameters(
        temp=27.0, vdd=5.0, point_p=P_INPUT, point_n=N_INPUT, inputs=GRID,
        conductance_us=G0_US * (1 + 0.8 * fraction),
        split_p=alpha, share_p=alpha * (1 + 0.4 * (1 - alpha)) / (1 + 0.8 * fraction),
        steer_p=logistic(lag_p), steer_n=1 - alpha, nominal_mv=np.zeros_like(GRID),
        offset_p_mv=offset_p, offset_n_mv=offset_n,
        threshold_p_mv=offset_p if threshold_p is None else threshold_p,
        threshold_n_mv=offset_n if threshold_n is None else threshold_n,
        slope_p_mv_per_v=0.0, slope_n_mv_per_v=0.0, dac_p_na=tables[0], dac_n_na=tables[1])
    return Part(codes[0], codes[1], (condition,))


@pytest.mark.parametrize("offset_p, offset_n, worst", [(1.2, 0.0, 0.1), (0.0, 1.2, 0.1), (1.2, 0.6, 0.15),
                                                       (0.6, 1.2, 0.15), (-1.2, 0.0, -0.1), (0.0, -1.2, -0.1)])
def test_threshold_parts_leave_a_twelfth_at_the_crossing(offset_p, offset_n, worst):
    errors = synthetic(offset_p, offset_n).error_mv(GRID)
    index = int(np.argmax(np.abs(errors)))
    assert GRID[index] == pytest.approx(CROSSING)
    assert errors[index] == pytest.approx(worst, abs=1e-3)
    assert model.residual_mv(errors) == pytest.approx(abs(worst), abs=1e-3)


@pytest.mark.parametrize("offset_p, offset_n", [(5.0, -3.0), (-3.0, 5.0)])
def test_lagging_dac_leaves_its_share_of_the_correction(offset_p, offset_n):
    lag = 0.02
    errors = synthetic(offset_p, offset_n, 0.0, 0.0, lag).error_mv(GRID)

    # alpha - a peaks half way between the two splits, and G is 1.2 G0 at the crossing
    index = int(np.argmax(np.abs(errors)))
    assert GRID[index] == pytest.approx(CROSSING - lag / 2, abs=0.011)
    behind = 0.5 - 1 / (1 + np.exp(lag / WIDTH))
    assert errors[GRID == CROSSING][0] == pytest.approx(behind * offset_p / 1.2, rel=0.05)


def test_model_trim_finds_the_cancelling_codes():
    part = synthetic(5.0, -3.0, 0.0, 0.0)
    assert model.trim(part.at(27.0)) == (part.code_p, part.code_n)


def test_json_round_trip(tmp_path):
    part = synthetic(1.2, 0.6)
    part.save(tmp_path / "parameters.json")
    again = Part.load(tmp_path / "parameters.json")
    assert np.array_equal(again.error_mv(GRID), part.error_mv(GRID))


# missing or garbled parameters
def garbled(tmp_path, change):
    synthetic(1.2, 0.6).save(tmp_path / "parameters.json")
    record = json.loads((tmp_path / "parameters.json").read_text())
    change(record["conditions"][0])
    (tmp_path / "parameters.json").write_text(json.dumps(record))
    return tmp_path / "parameters.json"


def test_missing_parameter_stops_the_model(tmp_path):
    path = garbled(tmp_path, lambda condition: condition.pop("split_p"))
    with pytest.raises(ModelError, match="split_p"):
        Part.load(path)


def test_nan_stops_the_model(tmp_path):
    path = garbled(tmp_path, lambda condition: condition["conductance_us"].__setitem__(40, float("nan")))
    with pytest.raises(ModelError, match="NaN"):
        Part.load(path)


def test_grid_that_turns_back_stops_the_model(tmp_path):
    def swap(condition):
        inputs = condition["inputs"]
        inputs[100], inputs[101] = inputs[101], inputs[100]

    with pytest.raises(ModelError, match="not strictly rising"):
        Part.load(garbled(tmp_path, swap))


def test_unknown_temperature_gives_no_figure():
    with pytest.raises(ModelError, match="no parameters at 85 C"):
        synthetic(1.2, 0.6).error_mv(GRID, temp=85.0)


# the bench as signoff runs it
def run_bench(work, models, netlist):
    environment = os.environ | {
        "SIGNOFF_HEADER": str(models), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(work),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "5.0", "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "",
    }
    return subprocess.run([sys.executable, "-m", "ctb.modelbench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_bench_prints_figures(tmp_path):
    models, netlist = nominal_files(tmp_path)
    done = run_bench(tmp_path, models, netlist)
    assert done.returncode == 0, done.stderr
    lines = [line.split(" = ") for line in done.stdout.splitlines()]
    values = dict(lines)
    assert 0 <= float(values["agreement_mv"]) < 0.2
    assert values["code_p"] == values["model_code_p"] and values["code_n"] == values["model_code_n"]
    tracking = [float(value) for name, value in lines if name == "tracking_pct"]
    assert len(tracking) == 2 and all(0 <= value < 2 for value in tracking)
    assert Part.load(tmp_path / "parameters.json").temps == [27.0, -20.0, 85.0]


def test_bench_fails_on_broken_header(tmp_path):
    models = tmp_path / "header.spice"
    models.write_text(f'.include "{tmp_path / "absent.spice"}"\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text(leaf_netlist(CELLS))
    done = run_bench(tmp_path, models, netlist)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "model:" in done.stderr

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ctb.kit import header, leaf_netlist
from ctb.ngspice import Session
from ctb.trim import N_INPUT, P_INPUT, Fixture, fixture

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LEAVES = ("ctb_bias", "ctb_input_stage", "ctb_trim_dac", "ctb_cmrr_stage", "ctb_output_stage")
FIGURES = ("within_0p9mv", "within_2p5mv", "residual_mv", "gain_error_pct", "code_p", "code_n")


def buffer_files(folder, work):
    """Kit header at tt and 27 C without mismatch, the leaf cells in one netlist, and the top."""
    missing = [name for name in (*LEAVES, "ctb_buffer") if not (folder / f"{name}.spice").is_file()]
    assert not missing, f"the buffer is not there yet: {', '.join(missing)} missing from {folder}"
    models = work / "header.spice"
    models.write_text(header("tt", 27.0))
    netlist = work / "cells.spice"
    netlist.write_text(leaf_netlist(folder))
    return models, netlist, folder / "ctb_buffer.spice"


def shift_readback(folder, work):
    """Change in measured error (mV) for 1.000 mV in series with INP, at both trim points."""
    models, netlist, top = buffer_files(folder, work)
    part = Fixture(Session(work / "ngspice.log"), fixture(models, netlist, top, shift=True))
    changes = {}
    for vin in (P_INPUT, N_INPUT):
        part.shift(0.0)
        before = part.error_mv(vin)
        part.shift(1e-3)
        changes[vin] = part.error_mv(vin) - before
    return changes


def run_bench(work, models, netlist, vdd=5.0, temp=27.0):
    environment = os.environ | {
        "SIGNOFF_HEADER": str(models), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(work),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": str(vdd),
        "SIGNOFF_TEMP": str(temp), "SIGNOFF_SEED": "",
    }
    return subprocess.run([sys.executable, "-m", "ctb.trim"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


# real buffer
def test_error_reads_back_one_millivolt(tmp_path):
    for vin, change in shift_readback(CELLS, tmp_path).items():
        assert change == pytest.approx(1.000, abs=0.010), f"at {vin} V"


def test_bench_prints_figures(tmp_path):
    models, netlist, _ = buffer_files(CELLS, tmp_path)
    done = run_bench(tmp_path, models, netlist)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(FIGURES)
    values = dict(line.split(" = ") for line in lines)
    assert values["within_0p9mv"] in ("0", "1") and values["within_2p5mv"] in ("0", "1")
    assert float(values["residual_mv"]) >= 0
    assert abs(float(values["gain_error_pct"])) < 1
    assert -31 <= int(values["code_p"]) <= 31 and -31 <= int(values["code_n"]) <= 31


# failures print no figure
def test_bench_fails_on_simulation_error(tmp_path):
    models = tmp_path / "header.spice"
    models.write_text(f'.include "{tmp_path / "absent.spice"}"\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    done = run_bench(tmp_path, models, netlist)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "trim:" in done.stderr


def test_bench_fails_without_setting(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "ctb.trim"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert not re.search(r"(?m)^\w+ = ", done.stdout + done.stderr)

"""SKY130 model header and a one-thread ngspice runner for the project's own sweeps."""

import os
import subprocess
from pathlib import Path

CORNER_FILES = {
    "tt": ("tt", "nom", "nom", "typical__cap_typical"),
    "ss": ("ss", "high", "high", "high__cap_high"),
    "ff": ("ff", "low", "low", "low__cap_low"),
}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise RuntimeError(f"no sky130A combined models under {root}")
    return combined


def header(process="tt", temp=27.0, mismatch=False):
    """Model includes for one process corner, as plain SPICE lines."""
    combined = kit_root()
    fet, res, cap, rescap = CORNER_FILES[process]
    switch = 1 if mismatch else 0
    lines = [
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    continuous = combined / "continuous"
    for name in (f"parameters_fet_{fet}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {continuous / name}.spice")
    lines.append(f".include {combined / 'corners' / fet}.spice")
    lines.append(f".include {combined / 'corners' / fet / 'specialized_cells.spice'}")
    lines.append(f".include {combined / 'rescap' / ('res_' + rescap)}.spice")
    lines.append(f".include {combined / 'rescap' / ('res_' + rescap)}__lin.spice")
    lines.append(f".temp {temp}")
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder, name="run", timeout=300):
    """Run one batch deck in its own folder and return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = result.returncode != 0 or any(
        line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
        for line in log.splitlines())
    if failed:
        raise RuntimeError(f"ngspice failed on {path} (exit {result.returncode}), see {name}.log")
    return log


def leaf_netlist(cells):
    """The leaf cells of the buffer in one netlist, as signoff hands them to a command bench."""
    leaves = sorted(path for path in Path(cells).glob("ctb_*.spice") if path.name != "ctb_buffer.spice")
    return "".join(path.read_text() + "\n" for path in leaves)

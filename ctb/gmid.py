"""gm/ID tables of the 5 V devices, from ngspice sweeps at tt and 27 C."""

import argparse
import math
from pathlib import Path

import numpy as np

from ctb.kit import header, run_ngspice

DEVICES = {
    "nfet": ("sky130_fd_pr__nfet_g5v0d10v5", 1.0),
    "pfet": ("sky130_fd_pr__pfet_g5v0d10v5", -1.0),
}
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 8.0)
WIDTH_UM = 10.0
VDS = 1.0


def sweep_deck(kind, length):
    model, sign = DEVICES[kind]
    diffusion = 0.29 * WIDTH_UM
    perimeter = 2 * WIDTH_UM + 0.58
    inst = f"m.xm1.m{model}"
    return f"""gm/ID sweep {kind} L={length}
{header('tt', 27)}
xm1 d g 0 0 {model} w={WIDTH_UM} l={length} ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}
vd d 0 {sign * VDS}
vg g 0 0
.control
set num_threads=1
save @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[id] @{inst}[vth]
dc vg 0 {sign * 3.0} {sign * 0.01}
wrdata sweep.txt @{inst}[gm] @{inst}[gds] @{inst}[cgg] @{inst}[id] @{inst}[vth]
.endc
.end
"""


def read_sweep(path):
    rows = np.loadtxt(path)
    # wrdata writes a scale column before every vector
    vgs, gm, gds, cgg, drain, vth = (np.abs(rows[:, i]) for i in (0, 1, 3, 5, 7, 9))
    return vgs, gm, gds, cgg, drain, vth


def table(kind, length, folder):
    run_ngspice(sweep_deck(kind, length), folder, name=f"{kind}_{length}")
    vgs, gm, gds, cgg, drain, vth = read_sweep(Path(folder) / "sweep.txt")
    # below about 1 nA the gm/ID ratio is numerical noise and hides the real peak
    keep = drain > 1e-9
    gm_id = gm[keep] / drain[keep]
    return {
        "vgs": vgs[keep],
        "gm_id": gm_id,
        "id_w": drain[keep] / WIDTH_UM,
        "gm_gds": gm[keep] / gds[keep],
        "ft_mhz": gm[keep] / (2 * math.pi * cgg[keep]) / 1e6,
        "vth": vth[keep],
    }


def write_tables(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    summary = []
    for kind in DEVICES:
        for length in LENGTHS_UM:
            data = table(kind, length, out / "runs")
            name = out / f"{kind}_L{length:g}.csv"
            columns = ("vgs", "gm_id", "id_w", "gm_gds", "ft_mhz")
            np.savetxt(name, np.column_stack([data[c] for c in columns]), delimiter=",",
                       header=",".join(columns) + "  (id_w in A/um, VDS 1 V, tt, 27 C)",
                       fmt="%.5g")
            for target in (6, 8, 10, 12, 16, 18):
                summary.append((kind, length, target, *at_gm_id(data, target)))
    with open(out / "summary.txt", "w") as handle:
        handle.write("device  L_um  gm/ID  VGS_V  ID/W_A/um  gm/gds  ft_MHz\n")
        for kind, length, target, vgs, id_w, gain, ft in summary:
            handle.write(f"{kind}  {length:4g}  {target:5g}  {vgs:5.3f}  {id_w:9.3e}"
                         f"  {gain:7.1f}  {ft:8.2f}\n")
    return out / "summary.txt"


def at_gm_id(data, target):
    """Operating point at a given gm/ID on the strong-inversion side of the peak."""
    gm_id = data["gm_id"]
    peak = int(np.argmax(gm_id))
    side = slice(peak, None)
    if target > gm_id[peak]:
        return (math.nan,) * 4
    order = np.argsort(gm_id[side])
    values = []
    for key in ("vgs", "id_w", "gm_gds", "ft_mhz"):
        values.append(float(np.interp(target, gm_id[side][order], data[key][side][order])))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()
    print(Path(write_tables(args.out)).read_text(), end="")


if __name__ == "__main__":
    main()

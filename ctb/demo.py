"""One mismatch sample trimmed at typical, outside the sign-off tool."""

import argparse
from pathlib import Path

from ctb.kit import header, leaf_netlist
from ctb.trim import TRIM_TEMP, TRIM_VDD, figures, run

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    folder = ROOT / "build" / "demo"
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "header.spice"
    models.write_text(header("tt", TRIM_TEMP, mismatch=True) + f".option seed={args.seed}\n")
    netlist = folder / "cells.spice"
    netlist.write_text(leaf_netlist(ROOT / "cells"))

    outcome = run(models, netlist, TRIM_VDD, TRIM_TEMP, log=folder / "ngspice.log")
    print(f"trim of seed {args.seed} at tt, {TRIM_VDD:g} V, {TRIM_TEMP:g} C ({outcome.seconds:.1f} s)")
    print("\n".join(figures(outcome)))


if __name__ == "__main__":
    main()

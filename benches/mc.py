"""Monte Carlo sample of the DAC array unit weights, run by signoff."""

# Run as python3 -m benches.mc from the project root, so that ticas is imported from this
# copy of the project and not from another one that pip installed.

import math
import os
import sys
from pathlib import Path

from ticas import ngspice, tomlfile, weights

ROOT = Path(__file__).resolve().parent.parent
UNITCAP = ROOT / "design" / "unitcap.toml"

# The corner, seed and temperature reach the deck through the header.
VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class BenchError(Exception):
    pass


def settings(environment):
    missing = [name for name in VARIABLES if not environment.get(name, "").strip()]
    if missing:
        raise BenchError(f"environment variables not set: {', '.join(missing)}")
    folder = Path(environment["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]), folder


def units_per_side():
    units = tomlfile.read(UNITCAP).get("units_per_side")
    if isinstance(units, bool) or not isinstance(units, int) or units < 2:
        raise BenchError(f"units_per_side in {UNITCAP} is not an integer of at least 2: {units!r}")
    return units


def measure(environment):
    header, netlist, folder = settings(environment)
    units = units_per_side()

    log = ngspice.run(weights.deck(header, netlist, units), folder, "weights.sp")
    measured = weights.parse(log, units)
    result = weights.mismatch(measured.p, measured.n, units)

    figures = {"sigma_pct": result.worse_pct,
               "mean_p_ff": result.mean_p_ff,
               "mean_n_ff": result.mean_n_ff}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {value!r}")
    return figures


def main():
    try:
        figures = measure(os.environ)
    except (BenchError, weights.WeightError, ngspice.SimulationError,
            tomlfile.DesignFileError) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Monte Carlo sample of the DAC array weights and the loop's peak SNDR, run by signoff."""

# Run as python3 -m benches.mc from the project root, so that ticas is imported from this
# copy of the project and not from another one that pip installed.

import argparse
import math
import os
import sys

import numpy as np

from ticas import loopbench, spectrum, weights

from . import common

# amplitude sweep for the peak, in dBFS; its top must be past the peak
SWEEP = np.arange(-6.0, 0.001, 0.25)


def measure(environment, floor_db):
    header, netlist, folder = common.settings(environment)
    measured, gain, noise = common.measure_weights(header, netlist, folder, environment)
    spread = weights.mismatch(measured.p, measured.n, common.units_per_side())

    sndrs = loopbench.sndr_sweep(common.loop_coefficients(), common.element_weights(measured), SWEEP,
                                 gain=gain, noise_sigma=common.noise_sigma(noise),
                                 seed=common.seed(environment))
    peak_db, peak_dbfs = spectrum.peak(SWEEP, sndrs)

    figures = {"sigma_pct": spread.worse_pct,
               "mean_p_ff": spread.mean_p_ff,
               "mean_n_ff": spread.mean_n_ff,
               "peak_sndr_db": peak_db,
               "peak_dbfs": peak_dbfs,
               "peak_ok": loopbench.peak_ok(peak_db, floor_db),
               "ota_gain_vv": gain,
               "noise_uv": noise["noise_uv"],
               "excess": noise["excess"]}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise common.BenchError(f"{name} is not finite: {value!r}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches.mc")
    parser.add_argument("--floor-db", type=float, required=True,
                        help="peak SNDR that a sample must reach")
    arguments = parser.parse_args(argv)
    if not math.isfinite(arguments.floor_db):
        print(f"mc: the floor is not finite: {arguments.floor_db}", file=sys.stderr)
        return 1
    try:
        figures = measure(os.environ, arguments.floor_db)
    except (common.ERRORS + (spectrum.MeasurementError,)) as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

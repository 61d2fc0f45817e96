"""Pseudo DWA selection logic at 64 MHz against the reference model, run by signoff."""

# Run as python3 -m benches.pdwa_function from the project root (see benches/mc.py).

import os
import sys

from ticas.pdwa import function, sizing

from . import common

SIZES = common.ROOT / "design" / "pdwa_logic.toml"


def main():
    try:
        header, netlist, folder, vdd, load_ff = common.logic_inputs(os.environ, SIZES)
        stimulus = function.Stimulus(function.codes())
        run = function.simulate(header, netlist, folder, vdd, stimulus, load_ff)
    except (common.ERRORS + (function.FunctionError, sizing.SizingError)) as error:
        print(f"pdwa_function: {error}", file=sys.stderr)
        return 1

    result = run.result
    print(f"pdwa_function: {result.cycles} cycles compared, sel loaded with {load_ff:g} fF")
    if run.stopped:
        print(f"pdwa_function: stopped after the first {result.cycles} cycles, which already differ "
              f"from the model")
    print("differing cycles: " + (" ".join(map(str, result.differing)) or "none"))
    print("inversions seen at cycles: " + (" ".join(map(str, result.inversions)) or "none"))
    print(f"cycles = {result.cycles}")
    print(f"inversion_interval_ok = {int(result.interval_seen)}")
    print(f"analysis_s = {run.seconds:.1f}")
    print(f"errors = {result.errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

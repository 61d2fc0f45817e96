"""Pseudo DWA selection logic: encoder and shifter delay, and sel's settling in phi1, run by signoff."""

# Run as python3 -m benches.pdwa_delay from the project root (see benches/mc.py).

import os
import sys

from ticas.pdwa import delay, function, sizing

from . import common

SIZES = common.ROOT / "design" / "pdwa_logic.toml"
FIGURES = ("encoder_ns", "shifter_ns", "sel_ns", "sel_settle_ns", "sel_margin_ns", "total_ns")
PER_EDGE = ("encoder_ns", "shifter_ns", "sel_ns", "sel_settle_ns", "sel_margin_ns")


def main():
    try:
        header, netlist, folder, vdd, load_ff = common.logic_inputs(os.environ, SIZES)
        figures, seconds = delay.simulate(header, netlist, folder, vdd, load_ff)
    except (common.ERRORS + (delay.DelayError, function.FunctionError, sizing.SizingError)) as error:
        print(f"pdwa_delay: {error}", file=sys.stderr)
        return 1

    print(f"pdwa_delay: every thermometer bit toggling with the pointer at 31, and each code bit through its "
          f"encoder's deepest tree; sel loaded with {load_ff:g} fF")
    print("sel_ns from the code's arrival, sel_settle_ns from the phi1 edge, sel_margin_ns to the fall of phi1")
    print("edge cycle pointer " + " ".join(PER_EDGE))
    for edge in figures.edges:
        values = [getattr(edge, name) for name in PER_EDGE]
        print(f"{edge.name} {edge.cycle} {edge.pointer} "
              + " ".join("-" if value is None else f"{value:.4f}" for value in values))
    print(f"analysis_s = {seconds:.1f}")
    # six decimals, so that a total a few femtoseconds past the row does not print as the row
    for name in FIGURES:
        print(f"{name} = {getattr(figures, name):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

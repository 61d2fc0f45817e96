"""Pseudo DWA selection logic: encoder, shifter and phi2-to-sel delay, run by signoff."""

# Run as python3 -m benches.pdwa_delay from the project root (see benches/mc.py).

import os
import sys

from ticas.pdwa import delay, function, sizing

from . import common

SIZES = common.ROOT / "design" / "pdwa_logic.toml"
FIGURES = ("encoder_ns", "shifter_ns", "t_sel_ns", "total_ns")


def main():
    try:
        header, netlist, folder, vdd, load_ff = common.logic_inputs(os.environ, SIZES)
        figures, seconds = delay.simulate(header, netlist, folder, vdd, load_ff)
    except (common.ERRORS + (delay.DelayError, function.FunctionError, sizing.SizingError)) as error:
        print(f"pdwa_delay: {error}", file=sys.stderr)
        return 1

    print(f"pdwa_delay: every thermometer bit toggling, sel loaded with {load_ff:g} fF")
    print("edge cycle pointer encoder_ns shifter_ns t_sel_ns")
    for edge in figures.edges:
        print(f"{edge.name} {edge.cycle} {edge.pointer} {edge.encoder_ns:.4f} {edge.shifter_ns:.4f} "
              f"{edge.t_sel_ns:.4f}")
    print(f"analysis_s = {seconds:.1f}")
    # six decimals, so that a total a few femtoseconds past the row does not print as the row
    for name in FIGURES:
        print(f"{name} = {getattr(figures, name):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

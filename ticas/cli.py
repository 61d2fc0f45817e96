"""Command line of TICAS."""

import argparse
import sys
from pathlib import Path

from . import dac_array, kit, tomlfile, unitcap

MODULATOR = "design/modulator.toml"
UNITCAP = "design/unitcap.toml"


def size_unitcap(arguments):
    modulator = tomlfile.read(arguments.modulator)
    result = unitcap.size(modulator)
    tomlfile.write(arguments.out, result,
                   f"Unit capacitor, written by ticas size unitcap from {arguments.modulator}")
    print(f"{arguments.out}: {result['width_um']:g} x {result['length_um']:g} um, "
          f"{result['unit_ff']:.1f} fF, Cs {result['cs_ff']:.0f} fF, "
          f"kT/C SNR {result['thermal_snr_db']:.1f} dB, sigma {result['random_sigma_pct']:.3f}%")


def netlist_dac_array(arguments):
    text = dac_array.netlist(tomlfile.read(arguments.unitcap))
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(arguments.out)


def draw_dac_array(arguments):
    from . import dac_layout
    dac_layout.write(tomlfile.read(arguments.unitcap), arguments.out)
    print(arguments.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ticas")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size").add_subparsers(dest="block", required=True)
    command = size.add_parser("unitcap")
    command.add_argument("--modulator", default=MODULATOR)
    command.add_argument("--out", default=UNITCAP)
    command.set_defaults(run=size_unitcap)

    netlist = commands.add_parser("netlist").add_subparsers(dest="block", required=True)
    command = netlist.add_parser("dac_array")
    command.add_argument("--unitcap", default=UNITCAP)
    command.add_argument("--out", default="cells/dac_array.spice")
    command.set_defaults(run=netlist_dac_array)

    draw = commands.add_parser("draw").add_subparsers(dest="block", required=True)
    command = draw.add_parser("dac_array")
    command.add_argument("--unitcap", default=UNITCAP)
    command.add_argument("--out", default="build/gds/dac_array.gds")
    command.set_defaults(run=draw_dac_array)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (kit.KitError, tomlfile.DesignFileError, ValueError) as error:
        print(f"ticas: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

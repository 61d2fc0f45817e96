"""Command line of TICAS."""

import argparse
import sys
from pathlib import Path

from . import dac_array, gmid, kit, modulator, ngspice, ntf, settling, spectrum, tomlfile, unitcap
from .layout import mos, parasitics
from .ota import design as ota_design
from .ota import layout as ota_layout
from .ota import noise as ota_noise
from .ota import requirements as ota_requirements
from .ota import search as ota_search
from .ota import sizing as ota_sizing
from .ota import topology as ota_topology
from .pdwa import cells as pdwa_cells
from .pdwa import delay as pdwa_delay
from .pdwa import description as pdwa_description
from .pdwa import function as pdwa_function
from .pdwa import netlist as pdwa_netlist
from .pdwa import search as pdwa_search
from .pdwa import sizing as pdwa_sizing
from .switches import sizing as switch_sizing

MODULATOR = "design/modulator.toml"
UNITCAP = "design/unitcap.toml"
LOOP = "design/loop.toml"
OTA = "design/ota.toml"
LIMITS = "signoff/ticas.limits.toml"
PDWA_LOGIC = "design/pdwa_logic.toml"
NOISE = "design/noise.toml"


def _measured_excess(arguments, modulator, pick):
    """(factor, source) picked from the measured excess factors, or None when none is measured."""
    excess = ota_noise.measured_excess(arguments.noise)
    if excess is None:
        print(f"{arguments.noise} is missing, so no excess noise factor is measured; the assumed "
              f"{modulator.get('excess_noise_factor')!r} of {arguments.modulator} is used")
        return None
    factor, corner = pick(excess)
    return factor, f"{arguments.noise}, corner {corner}"


def size_unitcap(arguments):
    modulator = tomlfile.read(arguments.modulator)
    measured = _measured_excess(arguments, modulator, ota_noise.largest)
    result = unitcap.size(modulator, measured=measured)
    sources = arguments.modulator if measured is None else f"{arguments.modulator} and {arguments.noise}"
    tomlfile.write(arguments.out, result, f"Unit capacitor, written by ticas size unitcap from {sources}")
    print(f"{arguments.out}: {result['width_um']:g} x {result['length_um']:g} um, "
          f"{result['unit_ff']:.1f} fF, Cs {result['cs_ff']:.0f} fF, "
          f"kT/C SNR {result['thermal_snr_db']:.1f} dB with excess factor {result['excess_noise_factor']:.3g} "
          f"({result['excess_source']}), sigma {result['random_sigma_pct']:.3f}%")


def size_loop(arguments):
    from . import loop
    parameters = tomlfile.read(arguments.modulator)
    result = loop.design(parameters)

    # the next stage is held to its share of the smallest noise that the first integrator keeps
    excess, source = (_measured_excess(arguments, parameters, ota_noise.least)
                      or (parameters.get("excess_noise_factor"), "assumed in the modulator parameters"))
    unit = tomlfile.read(arguments.unitcap)
    stage = loop.next_stage(result, unit.get("unit_ff"), unit.get("units_per_side"), excess,
                            parameters.get("flash_input_ff"), parameters.get("oversampling_ratio"))
    result["next_stage"] = {**stage, "excess_noise_factor": excess, "excess_source": source,
                            "flash_input_ff": parameters.get("flash_input_ff")}
    noise = "" if source.startswith("assumed") else f" and {arguments.noise}"
    tomlfile.write(arguments.out, result,
                   f"Loop filter, written by ticas size loop from {arguments.modulator}, {arguments.unitcap}{noise}")
    swing = result["swing"]
    print(f"{arguments.out}: peak {result['peak']['ideal_sndr_db']:.1f} dB at "
          f"{result['peak']['input_dbfs']:g} dBFS, swings {swing['x1_v']:.3f} / {swing['x2_v']:.3f} / "
          f"{swing['x3_v']:.3f} V, settling step {swing['settling_step_v']:.3f} V")


def measure_noise(arguments):
    netlist = Path(arguments.netlist)
    if not netlist.is_file():
        raise ota_noise.NoiseError(f"{netlist} is missing; make views extracts the OTA")
    needs = ota_requirements.read(arguments.modulator, arguments.unitcap, arguments.loop, arguments.limits)
    design = tomlfile.read(arguments.design)
    found = {}
    for corner in gmid.corners(arguments.limits):
        network = ota_noise.network(needs, design, gmid.table(corner, limits=arguments.limits))
        header = ngspice.model_header(corner.process, temp=corner.temp_c, res=corner.res, cap=corner.cap)
        deck = ota_noise.deck(network, design, header, netlist.resolve(), corner.vdd)
        log = ngspice.run(deck, Path(arguments.work) / corner.name, "noise.sp")
        found[corner.name] = ota_noise.figures(log, network.referral)
        figures = found[corner.name]
        print(f"{corner.name}: {figures['noise_uv']:.2f} uV in band, excess factor {figures['excess']:.3f}")
    tomlfile.write(arguments.out, ota_noise.report(found, arguments.design, arguments.netlist),
                   f"First-integrator noise, written by ticas noise from {arguments.design} and the OTA "
                   f"of {arguments.netlist}\n(in-band powers in uV^2, input-referred and differential)")


def size_ota(arguments):
    needs = ota_requirements.read(arguments.modulator, arguments.unitcap, arguments.loop, arguments.limits)
    tables = {corner.name: gmid.table(corner, limits=arguments.limits) for corner in gmid.corners(arguments.limits)}
    log = (lambda line: print(line, file=sys.stderr)) if arguments.verbose else None
    result, histories = ota_design.size(needs, tables, arguments.work, trials=arguments.trials,
                                        seed=arguments.seed, jobs=arguments.jobs, log=log,
                                        modulator=tomlfile.read(arguments.modulator))
    sources = ", ".join((arguments.modulator, arguments.unitcap, arguments.loop, arguments.limits))
    tomlfile.write(arguments.out, result, f"First-integrator OTA and its summing-node switch, "
                                          f"written by ticas size ota from {sources}")
    trace = Path(arguments.trace or Path(arguments.out).parent) / ota_design.TRACE
    ota_design.write_trace(trace, histories, arguments.seed, arguments.trials)
    worst = max(result["predicted"].values(), key=lambda found: found["power_mw"])
    print(f"{arguments.out}: {result['topology']} stage, input common mode {result['input_cm_v']:g} V, "
          f"{worst['power_mw']:.2f} mW at the worst corner")
    for name, entry in result["topologies"].items():
        state = "met every row" if entry["feasible"] else "missed " + "; ".join(entry["misses"])
        print(f"  {name}: {entry['power_mw']:.2f} mW, {state}")


def size_logic(arguments):
    design = tomlfile.read(arguments.design)
    corners = gmid.corners(arguments.limits)
    tables = [gmid.table(corner, limits=arguments.limits) for corner in corners]
    first = pdwa_sizing.size(design, tables, source=arguments.design)
    bounds = pdwa_search.limits(pdwa_search.delay_row(tomlfile.read(arguments.limits), arguments.limits))
    log = print if arguments.verbose else None
    data, history = pdwa_search.size(first, bounds, corners, pdwa_sizing.capacitance(tables), arguments.work,
                                     arguments.seed, jobs=arguments.jobs, log=log)

    trace = Path(arguments.trace or Path(arguments.out).parent) / pdwa_search.TRACE
    tomlfile.write(arguments.out, data, f"Pseudo DWA selection logic, written by ticas size logic "
                                        f"from {arguments.design}, {arguments.limits}")
    pdwa_search.write_trace(trace, history, arguments.seed)
    loads = data["loads"]
    print(f"{arguments.out}: sel load {data['sel_load_ff']:g} fF, shift lines {loads['pointer_driver_ff']:g} fF, "
          f"clocks {loads['clock_driver_ff']:g} fF")
    search = data["search"]
    print(f"  {search['trials']} trials, area {search['first_area_um2']:g} um2 first cut, "
          f"{search['area_um2']:g} um2 searched, {search['area_nine_tenths_um2']:g} um2 after nine tenths "
          f"of the trials")
    for corner, found in search["predicted"].items():
        before = search["first_cut"][corner]
        print(f"  {corner}: encoder {found['encoder_ns']:.3f} ns, shifter {found['shifter_ns']:.3f} ns, "
              f"sel {found['sel_ns']:.3f} ns, total {found['total_ns']:.3f} ns "
              f"(first cut {before['encoder_ns']:.3f}, {before['shifter_ns']:.3f}, {before['sel_ns']:.3f}, "
              f"{before['total_ns']:.3f})")


def netlist_ota(arguments):
    text = ota_topology.netlist(tomlfile.read(arguments.design),
                            header=f"ota, written by ticas netlist ota from {arguments.design}")
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(arguments.out)


def netlist_switches(arguments):
    from .switches import netlist as switch_netlist
    design = tomlfile.read(arguments.design)
    if not isinstance(design.get("switches"), dict):
        raise tomlfile.DesignFileError(f"{arguments.design} has no [switches] table")
    units = tomlfile.read(arguments.unitcap).get("units_per_side")
    text = switch_netlist.netlist(design["switches"], units, source=arguments.design)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(arguments.out)


def netlist_pdwa_logic(arguments):
    text = pdwa_netlist.netlist(tomlfile.read(arguments.sizes), source=arguments.sizes)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(arguments.out)


def bench_ota_ac(arguments):
    from .ota import decks
    needs = ota_requirements.read(arguments.modulator, arguments.unitcap, arguments.loop, arguments.limits)
    text = decks.ota_ac_deck(tomlfile.read(arguments.design), needs, arguments.design)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(arguments.out)


def netlist_dac_array(arguments):
    text = dac_array.netlist(tomlfile.read(arguments.unitcap))
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(arguments.out)


def draw_dac_array(arguments):
    from . import dac_layout
    dac_layout.write(tomlfile.read(arguments.unitcap), arguments.out)
    print(arguments.out)


def draw_ota(arguments):
    ota_layout.write(tomlfile.read(arguments.design), arguments.out)
    print(arguments.out)


def draw_devices(arguments):
    from .layout import samples
    for path in samples.write(arguments.gds_dir, arguments.cells_dir):
        print(path)


def merge_fingers(arguments):
    try:
        text = Path(arguments.netlist).read_text()
    except OSError as error:
        raise parasitics.ParasiticsError(f"cannot read {arguments.netlist}: {error.strerror}") from None
    merged = parasitics.merge_parallel(text)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(merged)
    print(f"{arguments.out}: {sum(1 for line in merged.splitlines() if line[:1] in ('X', 'x'))} instances")


def study_pdwa(arguments):
    from . import study
    parameters = tomlfile.read(arguments.modulator)
    coefficients, source = study.loop_coefficients(arguments.loop, parameters, arguments.out_of_band_gain)
    mismatch = study.MISMATCH if arguments.mismatch is None else arguments.mismatch
    setup = study.Setup(runs=arguments.runs, short=arguments.short, mismatch=mismatch, loop=source,
                        out_of_band_gain=arguments.out_of_band_gain,
                        noise_sigma=study.noise_sigma(tomlfile.read(arguments.unitcap), parameters))
    study.check(setup, arguments.jobs)
    study.plotting()
    result = study.run(coefficients, setup, jobs=arguments.jobs)
    written = study.write(result, arguments.out_dir) + study.plot(result, arguments.out_dir)
    for path in written:
        print(path)
    print("scheme                  peak SNDR   at      paper")
    for name, scheme in study.SCHEMES.items():
        found = result.peaks[name]
        print(f"{scheme.label:22s} {found['sndr_db']:7.1f} dB {found['dbfs']:6.2f} dBFS {scheme.paper_db:5.1f} dB")
    for name, scheme in study.OTHER_READINGS.items():
        found = result.peaks[name]
        print(f"{scheme.label}: {found['sndr_db']:.1f} dB at {found['dbfs']:g} dBFS")


def check_implant(arguments):
    from .layout import implant
    status = 0
    for path in arguments.gds:
        try:
            found = implant.check(path, arguments.cell)
        except kit.KitError as error:
            print(f"ticas: {error}", file=sys.stderr)
            return 2
        except implant.ImplantError as error:
            print(f"ticas: {error}", file=sys.stderr)
            status = 2
            continue
        for violation in found:
            print(f"{path}: {violation}")
        if found:
            status = max(status, 1)
        else:
            print(f"{path}: implant enclosure clean")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ticas")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size").add_subparsers(dest="block", required=True)
    command = size.add_parser("unitcap")
    command.add_argument("--modulator", default=MODULATOR)
    command.add_argument("--noise", default=NOISE, help="measured noise; the largest excess factor is taken")
    command.add_argument("--out", default=UNITCAP)
    command.set_defaults(run=size_unitcap)
    command = size.add_parser("loop")
    command.add_argument("--modulator", default=MODULATOR)
    command.add_argument("--unitcap", default=UNITCAP)
    command.add_argument("--noise", default=NOISE, help="measured noise; the smallest excess factor is taken")
    command.add_argument("--out", default=LOOP)
    command.set_defaults(run=size_loop)
    command = size.add_parser("ota")
    command.add_argument("--modulator", default=MODULATOR)
    command.add_argument("--unitcap", default=UNITCAP)
    command.add_argument("--loop", default=LOOP)
    command.add_argument("--limits", default=LIMITS)
    command.add_argument("--trials", type=int, default=ota_design.TRIALS, help="trials of each topology's search")
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--jobs", type=int, default=2, help="corners simulated at once")
    command.add_argument("--work", default="build/size/ota", help="folder of the search's ngspice runs")
    command.add_argument("--out", default=OTA)
    command.add_argument("--trace", help=f"folder of {ota_design.TRACE}, the --out file's folder if not given")
    command.add_argument("--verbose", action="store_true", help="print every trial")
    command.set_defaults(run=size_ota)
    command = size.add_parser("logic", help="sizes of the Pseudo DWA selection logic: first cut, then search")
    command.add_argument("--design", default=OTA)
    command.add_argument("--limits", default=LIMITS)
    command.add_argument("--seed", type=int, default=1)
    command.add_argument("--jobs", type=int, default=2, help="corners simulated at once")
    command.add_argument("--work", default="build/size/logic", help="folder of the search's ngspice runs")
    command.add_argument("--out", default=PDWA_LOGIC)
    command.add_argument("--trace", help="folder of the search trace, the --out file's folder if not given")
    command.add_argument("--verbose", action="store_true", help="print every trial")
    command.set_defaults(run=size_logic)

    command = commands.add_parser("noise", help="the first integrator's sampled noise on the extracted OTA")
    command.add_argument("--design", default=OTA)
    command.add_argument("--netlist", default="build/extracted/ota_merged.spice")
    command.add_argument("--modulator", default=MODULATOR)
    command.add_argument("--unitcap", default=UNITCAP)
    command.add_argument("--loop", default=LOOP)
    command.add_argument("--limits", default=LIMITS)
    command.add_argument("--work", default="build/noise", help="folder of the ngspice runs")
    command.add_argument("--out", default=NOISE)
    command.set_defaults(run=measure_noise)

    netlist = commands.add_parser("netlist").add_subparsers(dest="block", required=True)
    command = netlist.add_parser("dac_array")
    command.add_argument("--unitcap", default=UNITCAP)
    command.add_argument("--out", default="cells/dac_array.spice")
    command.set_defaults(run=netlist_dac_array)
    command = netlist.add_parser("ota")
    command.add_argument("--design", default=OTA)
    command.add_argument("--out", default="cells/ota.spice")
    command.set_defaults(run=netlist_ota)
    command = netlist.add_parser("switches")
    command.add_argument("--design", default=OTA)
    command.add_argument("--unitcap", default=UNITCAP)
    command.add_argument("--out", default="cells/switches.spice")
    command.set_defaults(run=netlist_switches)
    command = netlist.add_parser("pdwa_logic")
    command.add_argument("--sizes", default=PDWA_LOGIC)
    command.add_argument("--out", default="cells/pdwa_logic.spice")
    command.set_defaults(run=netlist_pdwa_logic)

    bench = commands.add_parser("bench").add_subparsers(dest="bench", required=True)
    command = bench.add_parser("ota_ac")
    command.add_argument("--design", default=OTA)
    command.add_argument("--modulator", default=MODULATOR)
    command.add_argument("--unitcap", default=UNITCAP)
    command.add_argument("--loop", default=LOOP)
    command.add_argument("--limits", default=LIMITS)
    command.add_argument("--out", default="benches/ota_ac.sp")
    command.set_defaults(run=bench_ota_ac)

    draw = commands.add_parser("draw").add_subparsers(dest="block", required=True)
    command = draw.add_parser("dac_array")
    command.add_argument("--unitcap", default=UNITCAP)
    command.add_argument("--out", default="build/gds/dac_array.gds")
    command.set_defaults(run=draw_dac_array)
    command = draw.add_parser("ota")
    command.add_argument("--design", default=OTA)
    command.add_argument("--out", default="build/gds/ota.gds")
    command.set_defaults(run=draw_ota)
    command = draw.add_parser("devices", help="the device generator's single transistors, as cells to sign off")
    command.add_argument("--gds-dir", default="build/gds")
    command.add_argument("--cells-dir", default="build/cells")
    command.set_defaults(run=draw_devices)

    command = commands.add_parser("merge", help="join the parallel fingers of an extracted netlist")
    command.add_argument("netlist")
    command.add_argument("--out", required=True)
    command.set_defaults(run=merge_fingers)

    study = commands.add_parser("study").add_subparsers(dest="study", required=True)
    command = study.add_parser("pdwa")
    command.add_argument("--runs", type=int, default=100)
    command.add_argument("--short", action="store_true")
    command.add_argument("--jobs", type=int, default=1)
    command.add_argument("--out-dir", default="doc")
    command.add_argument("--loop", default=LOOP)
    command.add_argument("--out-of-band-gain", type=float)
    command.add_argument("--mismatch", type=float)
    command.add_argument("--unitcap", default=UNITCAP)
    command.add_argument("--modulator", default=MODULATOR)
    command.set_defaults(run=study_pdwa)

    check = commands.add_parser("check").add_subparsers(dest="check", required=True)
    command = check.add_parser("implant", help="nsdm and psdm enclosure of diff and tap")
    command.add_argument("gds", nargs="+")
    command.add_argument("--cell", help="cell to check, needed when a file holds several top cells")
    command.set_defaults(run=check_implant)

    arguments = parser.parse_args(argv)
    try:
        status = arguments.run(arguments)
    except (kit.KitError, tomlfile.DesignFileError, ntf.LoopDesignError, modulator.ModelError,
            spectrum.MeasurementError, gmid.GmidError, ngspice.SimulationError, settling.SettlingError,
            ota_requirements.RequirementError, ota_noise.NoiseError, ota_design.DesignError, ota_search.SearchError,
            ota_sizing.SizingError, ota_topology.TopologyError, switch_sizing.SwitchError,
            mos.LayoutError, ota_layout.LayoutError, parasitics.ParasiticsError, pdwa_netlist.NetlistError,
            pdwa_description.DescriptionError, pdwa_cells.CellError, pdwa_sizing.SizingError,
            pdwa_search.SearchError, pdwa_delay.DelayError, pdwa_function.FunctionError,
            ValueError) as error:
        print(f"ticas: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())

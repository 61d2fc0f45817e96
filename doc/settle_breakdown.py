"""Parts of the first integrator's settling: the settle bench on variants of its circuit.

Run from the project root after `make views` and `signoff extract signoff/ticas.toml dac_array`:
    python3 doc/settle_breakdown.py [--jobs N]
It prints a Markdown table for doc/ota.md. Each variant changes one thing of the
settle bench's circuit and runs both signs of the step at tt and at ss 125 C.
"""

import argparse
import dataclasses
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import common, settle  # noqa: E402
from ticas import gmid, modulator, ngspice, settling, tomlfile  # noqa: E402
from ticas.ota import design as ota_design  # noqa: E402
from ticas.ota import macro, sizing, topology  # noqa: E402
from ticas.switches import netlist as switch_netlist  # noqa: E402

CORNERS = ("tt", "ss_hot")
ARRAY = Path("build/extracted/dac_array.spice")
EXTRACTED = Path("build/extracted/ota_merged.spice")
SCHEMATIC = Path("cells/ota.spice")
SWITCHES = Path("cells/switches.spice")

# the folded branch above the pair half: 1.25 times the pair half's current
BRANCH_RATIO = 1.25
SMALL_STEP = 0.1


def committed_variables(design):
    """The search variables of the committed design, from the best trial of its trace."""
    trace = ota_design.read_trace(Path("design") / ota_design.TRACE)[design["topology"]]
    return min(trace, key=lambda trial: trial[1])[0]


def ota_text(design, requirements, tables, branch_ratio=None):
    """The schematic OTA, with the folded branch's current changed if asked."""
    if branch_ratio is None:
        return SCHEMATIC.read_text()
    values = {**sizing.first_cut(design["topology"], requirements, tables), **committed_variables(design)}
    values["branch_ratio"] = branch_ratio
    return topology.netlist(sizing.design(design["topology"], values, tables))


def stepped(requirements, fraction):
    """The requirements with the step scaled, the code and its selection kept."""
    step = requirements.step
    level = requirements.full_scale_v * float(modulator.output(step.code))
    input_v = level + fraction * (step.input_v - level)
    return dataclasses.replace(requirements, step=dataclasses.replace(step, input_v=input_v,
                                                                      step_v=fraction * step.step_v))


def simulate(folder, header, cells, design, requirements):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells)
    deck = settle.deck((folder / "header.spice").resolve(), (folder / "cells.spice").resolve(), design, requirements)
    ngspice.run(deck, folder, "settle.sp")


def tail(folder, name):
    """Time constant and start of the exponential tail, from where the error stays under 2%
    of the step to where it leaves 0.02% for the last time."""
    time, value = settling.read_waveform(folder / f"{name}_held.txt")
    before = float(np.interp(settle.EDGE_NS - 0.05, time, value))
    settled = float(np.interp(settle.EDGE_NS + settling.HELD_NS, time, value))
    error = (value - settled) / (settled - before)
    after = time >= settle.EDGE_NS
    time, error = time[after] - settle.EDGE_NS, error[after]
    first = np.nonzero(np.abs(error) > 0.02)[0]
    last = np.nonzero(np.abs(error) > 2e-4)[0]
    if not first.size or not last.size or last[-1] - first[-1] < 10:
        raise settling.SettlingError(f"{name}: no exponential tail between 2% and 0.02% of the step")
    window = slice(first[-1] + 1, last[-1] + 1)
    if np.any(np.sign(error[window]) != np.sign(error[window][0])):
        raise settling.SettlingError(f"{name}: the tail crosses the settled value")
    slope, start = np.polyfit(time[window], np.log(np.abs(error[window])), 1)
    return -1 / slope, float(np.exp(start))


def figures(folder):
    found = {}
    for name in settle.SIGNS:
        result, step = settle.measure_sign(folder, name)
        tau, start = tail(folder, name)
        found[name] = (result.settle_ns, result.error_end_pct, tau, start)
    return found


def excursion(folder, band_v):
    """Largest move of the output after the phi2 edge, the last time it leaves a band around
    its value at the end of the held phase, and its distance from that value when phi2 opens."""
    found = {}
    for name in settle.SIGNS:
        time, value = settling.read_waveform(folder / f"{name}_held.txt")
        settled = float(np.interp(settle.EDGE_NS + settling.HELD_NS, time, value))
        after = (time >= settle.EDGE_NS) & (time <= settle.EDGE_NS + settling.HELD_NS)
        moved = np.abs(value[after] - settled)
        outside = np.nonzero(moved > band_v)[0]
        last = time[after][outside[-1]] - settle.EDGE_NS if outside.size else 0.0
        left = abs(float(np.interp(settle.EDGE_NS + settling.PHI2_HIGH_NS, time, value)) - settled)
        found[name] = (float(moved.max()), float(last), left)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="settle_breakdown")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", default="build/breakdown")
    parser.add_argument("--only", nargs="*", help="variants to run, by the start of their name")
    arguments = parser.parse_args(argv)
    for path in (ARRAY, EXTRACTED):
        if not path.is_file():
            sys.exit(f"{path} is missing; run make views and signoff extract signoff/ticas.toml dac_array first")

    design = tomlfile.read(common.OTA)
    requirements = settle.requirements()
    corners = {corner.name: corner for corner in gmid.corners()}
    tables = {name: gmid.table(corner) for name, corner in corners.items()}
    array, switches = ARRAY.read_text(), SWITCHES.read_text()

    variants = {
        "bench (extracted OTA)": lambda corner: (EXTRACTED.read_text(), requirements),
        "schematic OTA": lambda corner: (ota_text(design, requirements, tables), requirements),
        "step a tenth": lambda corner: (ota_text(design, requirements, tables), stepped(requirements, SMALL_STEP)),
        "branch 1.25 times the pair half": lambda corner: (ota_text(design, requirements, tables, BRANCH_RATIO), requirements),
        "linear model of the OTA": lambda corner: (model_text(corner), requirements),
        "ideal switches": lambda corner: (ota_text(design, requirements, tables), requirements),
        "small signal (linear model, ideal switches, step a tenth)":
            lambda corner: (model_text(corner), stepped(requirements, SMALL_STEP)),
        "no step": lambda corner: (ota_text(design, requirements, tables), stepped(requirements, 0.0)),
        "no step, ideal switches": lambda corner: (ota_text(design, requirements, tables), stepped(requirements, 0.0)),
    }

    def header(corner):
        found = corners[corner]
        return (ngspice.model_header(found.process, temp=found.temp_c, res=found.res, cap=found.cap)
                + f".param vdd={found.vdd:g}\n")

    # the linear models, fitted once a corner before the runs share them
    models = {}
    for corner in CORNERS:
        folder = Path(arguments.work) / f"fit_{corner}"
        measured = macro.measure(design, header(corner), EXTRACTED.read_text(), folder / "open_loop")
        model = macro.fit(design, header(corner), measured, folder)
        print(f"{corner}: {model}", file=sys.stderr)
        models[corner] = macro.netlist(model)

    def model_text(corner):
        return models[corner]

    def job(item):
        name, corner = item
        ota, needs = variants[name](corner)
        cells = ota + array + (macro.ideal_switches(requirements.units) if "ideal switches" in name else switches)
        folder = Path(arguments.work) / f"{corner}_{name.split()[0]}_{len(name)}"
        try:
            simulate(folder, header(corner), cells, design, needs)
            if name.startswith("no step"):
                return item, excursion(folder, 1e-3 * abs(requirements.step.step_v))
            return item, figures(folder)
        except (ngspice.SimulationError, settling.SettlingError, macro.MacroError) as error:
            return item, str(error).splitlines()[0]

    # a telescopic stage has no folded branch
    if design["topology"] != "folded":
        variants = {name: made for name, made in variants.items() if not name.startswith("branch")}
    if arguments.only:
        variants = {name: made for name, made in variants.items()
                    if any(name.startswith(start) for start in arguments.only)}
    items = [(name, corner) for name in variants for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = dict(pool.map(job, items))

    print("| Variant | tt: settling (ns) | tt: window (%) | tt: tail τ (ns) | tt: tail start (%) "
          "| ss 125 °C: settling (ns) | ss 125 °C: window (%) | ss 125 °C: tail τ (ns) | ss 125 °C: tail start (%) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for name in variants:
        cells = []
        for corner in CORNERS:
            found = results[(name, corner)]
            if isinstance(found, str):
                cells += [found, "", "", ""]
            elif name.startswith("no step"):
                step = abs(requirements.step.step_v)
                moved = max(entry[0] for entry in found.values())
                last = max(entry[1] for entry in found.values())
                left = max(entry[2] for entry in found.values())
                cells += [f"{last:.3f}", f"{100 * left / step:.4f}", "", f"{100 * moved / step:.0f} (largest move)"]
            else:
                # the worse sign's figures
                worse = max(found.values(), key=lambda entry: entry[0])
                cells += [f"{worse[0]:.3f}", f"{max(entry[1] for entry in found.values()):.4f}",
                          f"{worse[2]:.3f}", f"{100 * worse[3]:.0f}"]
        print(f"| {name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()

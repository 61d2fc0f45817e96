"""Seeded search of the selection logic's sizes on a slice of its timed paths.

The slice holds the whole encoder and one column of the shifter, with its
selection latch and sel drivers, and the phi1 clock drivers. With the pointer
at 31 and every thermometer bit toggling, every column of the shifter carries
the same waveform, so one column whose muxes take the previous node on both
legs sees the loads of the whole array. What the slice leaves out (the adder
on the code bits, the other latches and the registers on the phi1 clocks) is put
back as capacitors from the kit's gate and junction capacitance. The delay
bench runs the whole block and checks what the search predicts.

The search keeps one ngspice process per corner for all trials and changes
the searched widths with alterparam.
"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from scipy import optimize

from .. import ngspice
from . import delay, description, function, netlist, sizing

# searched group: the variants it scales
GROUPS = {
    "shift_mux": ("shift_mux",),
    "shift_buffer": ("shift_buffer",),
    "encoder": ("encoder_inv", "encoder_nand2", "encoder_nor2"),
    "sel_pre": ("sel_pre",),
    "sel_driver": ("sel_driver",),
    "clock_driver": ("clock_driver",),
}
SCALES = (0.25, 4.0)
MIN_WIDTH_UM = 0.42

# the delay row with its margin, at the slow corners
MARGIN = 0.1
SLOW = "ss"

# differential evolution: trials = POPULATION * len(GROUPS) * (GENERATIONS + 1)
SEED = 1
POPULATION = 3
GENERATIONS = 5

# The slice runs at a coarser step than the delay bench over the same windows. On the
# first-cut sizes at ss -40 C, with one step over the whole run, the whole block's delays
# moved by 3% from a 20 ps step to 50 ps.
STEP_PS = 50

# A point that misses a bound costs more than any area: every searched scale at its top
# gives 1369 um2 on the first cut of the committed OTA's loads.
INFEASIBLE = 1e4

TRACE = "pdwa_logic_trace.csv"


class SearchError(Exception):
    pass


class Stop(Exception):
    """Raised inside a trial once the budget of a replay is spent."""


@dataclass(frozen=True)
class Limits:
    total_ns: float         # the delay row less its margin
    shifter_ns: float       # phi1 after the flash's reserve
    sel_ns: float           # 90% of that: the code's arrival to the last sel


BOUNDS = ("total_ns", "shifter_ns", "sel_ns")


def delay_row(limits_file, source):
    """The selection_delay row's bound from the specification."""
    rows = [entry for entry in limits_file.get("spec", []) if isinstance(entry, dict)
            and entry.get("name") == "selection_delay"]
    if len(rows) != 1:
        raise SearchError(f"{source} has {len(rows)} selection_delay rows, expected one")
    return rows[0].get("max")


def limits(total_max_ns):
    if isinstance(total_max_ns, bool) or not isinstance(total_max_ns, (int, float)) \
            or not math.isfinite(total_max_ns) or total_max_ns <= 0:
        raise SearchError(f"selection_delay max is not a positive number: {total_max_ns!r}")
    phi1_left = function.PHI1_HIGH_NS - function.VALID_NS
    return Limits(total_max_ns / (1 + MARGIN), phi1_left, phi1_left * (1 - MARGIN))


# sizes

def scaled(first, scales):
    """The first-cut sizes with each searched group's widths scaled, on the grid, never under the minimum."""
    if set(scales) != set(GROUPS):
        raise SearchError(f"scales for {sorted(scales)}, expected {sorted(GROUPS)}")
    sizes = {**first, "cells": {variant: dict(widths) for variant, widths in first["cells"].items()}}
    for group, scale in scales.items():
        if isinstance(scale, bool) or not isinstance(scale, (int, float)) or not scale > 0:
            raise SearchError(f"scale of {group} is not a positive number: {scale!r}")
        for variant in GROUPS[group]:
            for key, width in first["cells"][variant].items():
                sizes["cells"][variant][key] = max(MIN_WIDTH_UM, sizing.grid(width * scale))
    return sizes


def area_um2(sizes):
    """Gate area of every transistor of the block."""
    length = sizes["length_um"]
    total = 0.0
    for item in description.instances():
        widths = sizes["cells"][item.variant]
        for _, polarity, *_ in item.kind.devices:
            total += widths[sizing.POLARITIES[polarity] + "_w_um"] * length
    return total


# slice

SHIFT_ON, SHIFT_OFF = "shift_on", "shift_off"
SEL = "sel"
LATCH = "latch"
CLOCK_DRIVERS = ("clock1b", "clock1")


def slice_instances():
    """Encoder, one shifter column with its latch and drivers, and the phi1 clock drivers."""
    found = description.encoder()
    source = description.therm(0)
    for stage in range(description.STAGES):
        out = f"m{stage}"
        found.append(description.instance(f"shift{stage}", "shift_mux", a=source, b=source, s=SHIFT_ON,
                                          sb=SHIFT_OFF, y=out))
        if stage in description.BUFFERED_STAGES:
            found.append(description.instance(f"buffer{stage}", "shift_buffer", a=out, y=f"b{stage}"))
            out = f"b{stage}"
        source = out
    found += [description.instance(LATCH, "latch", d=source, q="latched", en="ck1", enb="ck1b"),
              description.instance("selpre", "sel_pre", a="latched", y="selb"),
              description.instance("seldrive", "sel_driver", a="selb", y=SEL),
              description.instance("clock1b", "clock_driver", a="phi1", y="ck1b"),
              description.instance("clock1", "clock_driver", a="ck1b", y="ck1")]
    return found, source


def outside_loads(sizes, caps):
    """fF on each net of the slice that the rest of the block loads: the adder on the code
    bits, and the other latches and the registers on the phi1 clocks."""
    found = description.instances()
    encoder = {item.name for item in description.encoder()}
    column = next(item for item in found if item.name == "latch0")
    outside = [item for item in found if item.name not in encoder and item is not column
               and item.name not in CLOCK_DRIVERS]
    nets = sizing.pins_by_net(outside)
    widths = {variant: {"nfet": entry["nfet_w_um"], "pfet": entry["pfet_w_um"]}
              for variant, entry in sizes["cells"].items()}
    outputs = {net for item in description.encoder() for net in item.outputs}
    loads = {}
    for net in sorted(outputs | {"ck1", "ck1b"}):
        value = sizing.net_ff(net, nets, widths, caps, {})
        if value > 0:
            loads[net] = value
    return loads


def slice_deck(header, sizes, load_ff, loads):
    found, shifted = slice_instances()
    searched = {variant for group in GROUPS.values() for variant in group}
    ports = {description.therm(index): function.THERM[index] for index in range(description.UNITS)}
    lines = ["* Pseudo DWA selection logic, slice of the timed paths for the sizing search",
             f'.include "{header}"']
    for variant in sorted(searched):
        for device, width in netlist.widths(sizes, variant).items():
            lines.append(f".param {netlist.parameter(variant, device)}={width:g}")
    for variant in description.VARIANTS:
        if any(item.variant == variant for item in found):
            lines += netlist.subcircuit(variant, sizes, parametric=searched)
    lines += ["Vdd vdd 0 {vdd}", f"V{SHIFT_ON} {SHIFT_ON} 0 {{vdd}}", f"V{SHIFT_OFF} {SHIFT_OFF} 0 0"]
    lines += function.sources(function.Stimulus(delay.CODES))
    lines += delay.time_grid(STEP_PS, delay.windows())
    for item in found:
        nets = " ".join(ports.get(net, net) for _, net in item.pins)
        lines.append(f"X{item.name} {nets} vdd 0 pdwa_{item.variant}")
    lines.append(f"Cload {SEL} 0 {load_ff:g}f")
    lines += [f"Crest_{net} {net} 0 {value:.3f}f" for net, value in loads.items()]
    lines += [".save " + " ".join(f"v({net})" for net in slice_probes(shifted)),
              f".options {delay.OPTIONS}", ".end"]
    return "\n".join(lines) + "\n"


def slice_probes(shifted):
    return delay.inputs() + tuple(f"code{bit}" for bit in range(description.POINTER_BITS)) + (shifted, SEL)


def slice_nets(shifted):
    return {"encoder": tuple(f"code{bit}" for bit in range(description.POINTER_BITS)),
            "shifter": (shifted,), "sel": (SEL,), "pointer": ()}


# evaluation

class Corner:
    """One ngspice process of one corner for every trial."""

    def __init__(self, corner, sizes, load_ff, loads, folder):
        self.corner = corner
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        header = self.folder / "header.spice"
        header.write_text(ngspice.model_header(corner.process, temp=corner.temp_c, res=corner.res, cap=corner.cap)
                          + f".param vdd={corner.vdd:g}\n")
        _, self.shifted = slice_instances()
        self.session = ngspice.Session(slice_deck(header, sizes, load_ff, loads), self.folder, "slice.sp")

    def close(self):
        self.session.close()

    def evaluate(self, sizes):
        names = slice_probes(self.shifted)
        trace_file = self.folder / "slice.txt"
        trace_file.unlink(missing_ok=True)
        searched = sorted({variant for group in GROUPS.values() for variant in group})
        alter = [f"alterparam {netlist.parameter(variant, device)}={width:g}"
                 for variant in searched for device, width in netlist.widths(sizes, variant).items()]
        step = STEP_PS
        self.session.command(alter + ["reset"] + function.WRDATA
                             + [f"tran {step:g}p {delay.stop_ns():g}n 0 {delay.MAX_STEP_NS:g}n",
                                "wrdata slice.txt " + " ".join(f"v({name})" for name in names)])
        trace = function.read_trace(trace_file, names)
        return delay.measure(trace, self.corner.vdd, slice_nets(self.shifted))


class Evaluator(ngspice.Corners):
    def __init__(self, corners, sizes, load_ff, caps, folder, jobs=2):
        loads = outside_loads(sizes, caps)
        super().__init__(corners, lambda corner: Corner(corner, sizes, load_ff, loads, Path(folder) / corner.name),
                         jobs)


def shortfall(limits_, figures):
    """Sum over corners of how far each bound is missed, in parts of the bound."""
    total = 0.0
    for found in figures.values():
        for name in BOUNDS:
            total += max(0.0, getattr(found, name) / getattr(limits_, name) - 1)
    return total


def misses(limits_, figures):
    found = []
    for corner, figure in figures.items():
        for name in BOUNDS:
            value, bound = getattr(figure, name), getattr(limits_, name)
            if value > bound:
                found.append(f"{name} {value:.3f} over {bound:.3f} at {corner}")
    return found


def cost(sizes, limits_, figures):
    missed = shortfall(limits_, figures)
    return area_um2(sizes) if missed == 0 else INFEASIBLE * (1 + missed)


@dataclass
class Result:
    scales: dict
    sizes: dict
    figures: dict
    cost: float
    feasible: bool
    history: list           # (scales, cost) of each trial in order


def trials(population=POPULATION, generations=GENERATIONS):
    return population * len(GROUPS) * (generations + 1)


def _search(first, limits_, corners, load_ff, caps, folder, seed, population, generations, jobs, history,
            budget=None, log=None):
    names = list(GROUPS)
    with Evaluator(corners, first, load_ff, caps, folder, jobs) as evaluator:
        def trial(at):
            if budget is not None and len(history) >= budget:
                raise Stop()
            # six digits, as the design file keeps them, so the committed scales give the committed widths
            scales = {name: float(f"{math.exp(value):.6g}") for name, value in zip(names, at)}
            sizes = scaled(first, scales)
            score = cost(sizes, limits_, evaluator.evaluate(sizes))
            history.append((scales, score))
            if log:
                log(f"trial {len(history)}: cost {score:.5g}, "
                    + ", ".join(f"{name} {value:.4g}" for name, value in scales.items()))
            return score

        bounds = [tuple(math.log(value) for value in SCALES)] * len(names)
        optimize.differential_evolution(trial, bounds, seed=seed, popsize=population, maxiter=generations,
                                        tol=0, atol=0, polish=False, init="latinhypercube",
                                        updating="immediate", workers=1)
        best, score = min(history, key=lambda entry: entry[1])
        return best, score, evaluator.evaluate(scaled(first, best))


def run(first, limits_, corners, load_ff, caps, folder, seed=SEED, population=POPULATION,
        generations=GENERATIONS, jobs=2, log=None):
    """Differential evolution in the logarithm of the scales, a fixed number of generations."""
    history = []
    best, score, figures = _search(first, limits_, corners, load_ff, caps, folder, seed, population,
                                   generations, jobs, history, log=log)
    return Result(best, scaled(first, best), figures, score, score < INFEASIBLE, history)


def replay(first, limits_, corners, load_ff, caps, folder, count, seed=SEED, jobs=2):
    """The first count trials of the search, for a comparison with its trace."""
    history = []
    try:
        _search(first, limits_, corners, load_ff, caps, folder, seed, POPULATION, GENERATIONS, jobs,
                history, budget=count)
    except Stop:
        pass
    return history


# design file

def size(first, limits_, corners, caps, folder, seed=SEED, jobs=2, log=None):
    """Search at the slow corners, then the slice's figures of the searched sizes and of the
    first cut at every corner; returns the design file's contents and the search's history."""
    slow = [corner for corner in corners if corner.process == SLOW]
    load_ff = first["sel_load_ff"]
    result = run(first, limits_, slow, load_ff, caps, f"{folder}/search", seed, jobs=jobs, log=log)
    require_feasible(result, limits_)
    with Evaluator(corners, result.sizes, load_ff, caps, f"{folder}/corners", jobs) as evaluator:
        predicted = evaluator.evaluate(result.sizes)
        first_predicted = evaluator.evaluate(first)
    return design(first, result, limits_, predicted, first_predicted, seed), result.history


def require_feasible(result, limits_):
    if not result.feasible:
        raise SearchError(f"no size met every bound in the search's {len(result.history)} trials; "
                          "the best missed: " + "; ".join(misses(limits_, result.figures)))


def best_before(history, share):
    """Least cost among the first share of the trials, to show how far the search still moved."""
    count = max(1, int(len(history) * share))
    return min(score for _, score in history[:count])


def rounded(figures):
    return {corner: {"encoder_ns": round(found.encoder_ns, 4), "shifter_ns": round(found.shifter_ns, 4),
                     "sel_ns": round(found.sel_ns, 4), "sel_settle_ns": round(found.sel_settle_ns, 4),
                     "total_ns": round(found.total_ns, 4)}
            for corner, found in figures.items()}


def design(first, result, limits_, predicted, first_predicted, seed):
    """The sizes to commit, with the search's report; an infeasible result raises.

    predicted and first_predicted are the slice's figures at every corner, of the
    searched sizes and of the logical-effort first cut.
    """
    require_feasible(result, limits_)
    return {**result.sizes,
            "search": {"method": "differential evolution", "seed": seed, "trials": len(result.history),
                       "population": POPULATION, "generations": GENERATIONS,
                       "corners": sorted(result.figures), "scales": dict(result.scales),
                       "area_um2": round(area_um2(result.sizes), 3),
                       "area_nine_tenths_um2": round(best_before(result.history, 0.9), 3),
                       "first_area_um2": round(area_um2(first), 3),
                       "bounds": {name: round(getattr(limits_, name), 4) for name in BOUNDS},
                       "predicted": rounded(predicted), "first_cut": rounded(first_predicted)}}


# trace

def write_trace(path, history, seed):
    path = Path(path)
    with open(path, "w", newline="") as handle:
        handle.write(f"# search trace, written by ticas size logic with seed {seed} and {len(history)} trials\n")
        writer = csv.writer(handle)
        writer.writerow(["trial"] + list(GROUPS) + ["cost"])
        for number, (scales, score) in enumerate(history, start=1):
            writer.writerow([number] + [repr(scales[name]) for name in GROUPS] + [repr(score)])


def read_trace(path):
    """(scales, cost) of each trial; a missing file, column or number raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SearchError(f"cannot read search trace {path}: {error.strerror}") from None
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    if not rows or rows[0] != ["trial"] + list(GROUPS) + ["cost"]:
        raise SearchError(f"search trace {path} has columns {rows[0] if rows else []}")
    found = []
    for number, row in enumerate(rows[1:], start=1):
        try:
            values = [float(value) for value in row[1:]]
        except ValueError:
            raise SearchError(f"search trace {path} row {number} does not parse: {row}") from None
        if len(values) != len(GROUPS) + 1 or row[0] != str(number) \
                or not all(math.isfinite(value) for value in values):
            raise SearchError(f"search trace {path} row {number} is not trial {number} with "
                              f"{len(GROUPS)} finite scales and a cost: {row}")
        found.append((dict(zip(GROUPS, values[:-1])), values[-1]))
    if not found:
        raise SearchError(f"search trace {path} holds no trial")
    return found


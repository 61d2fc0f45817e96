"""Seeded search of the OTA sizes against every corner, with ngspice kept open per corner."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from .. import gmid, ngspice, settling
from ..switches import sizing as switch_sizing
from . import decks, sizing, topology
from . import requirements as needs

EDGE_NS = 10.0

# The search holds phi2 for 30 ns, as the settling bench does.
HELD_NS = 30

# Looser than the settling bench (reltol 1e-6, 10 ps): on the lumped deck these read the
# settling time within 0.01 ns and the window error within 0.0001 %, at half the cost.
RELTOL = 1e-4
MAX_STEP_PS = 20

# The lumped deck leaves out the extracted array's and the OTA's wiring and the switch
# cell's logic, so the search times its figures from a phi2 edge this much earlier. It is
# the settling bench's time less the lumped deck's own at ss 125 C, measured on the design
# that the search gives (the OTA's datasheet, Search).
MODEL_ALLOWANCE_NS = 0.35

INFEASIBLE = 1e3

# Differential evolution: the population is this many points a variable. From a start,
# the first point is the start and the others lie in a box around it, SPREAD wide in the
# logarithm of a width or current, a fifth of the range of a ratio and one length either
# side, because a population spread over the whole space found two feasible points in
# 250 trials of the folded stage.
POPULATION = 3
MUTATION = (0.5, 1.0)
RECOMBINATION = 0.7
SPREAD = 0.4

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Figures:
    gain_vv: float
    output_cm_v: float
    power_mw: float
    ugf_mhz: float
    phase_margin_deg: float
    gm_pair_ms: float
    id_pair_ua: float
    settle_ns: float
    error_end_pct: float
    tau_ns: float


# search space

@dataclass(frozen=True)
class Variable:
    """A continuous variable between low and high, searched in its logarithm when log is
    set, or a choice among lengths, searched by index."""
    name: str
    low: float = 0.0
    high: float = 0.0
    log: bool = True
    choices: tuple = ()

    def bounds(self):
        if self.choices:
            return (0.0, len(self.choices) - 1.0)
        return (math.log(self.low), math.log(self.high)) if self.log else (self.low, self.high)

    def value(self, coordinate):
        if self.choices:
            return self.choices[int(round(coordinate))]
        return math.exp(coordinate) if self.log else coordinate

    def coordinate(self, value):
        if self.choices:
            if value not in self.choices:
                raise SearchError(f"{self.name}: {value!r} is not among {self.choices}")
            return float(self.choices.index(value))
        low, high = self.bounds()
        found = math.log(value) if self.log else value
        return min(max(found, low), high)


def _lengths(tables, device, shortest=0.0, longest=1.0):
    """Lengths of the gm/Id tables for a device, within a range."""
    return tuple(length for length in tables["tt"].lengths(device) if shortest <= length <= longest)


def space(name, start, tables):
    """The variables of one topology around the first cut."""
    devices = sizing.CHOICES[name].devices
    found = [Variable("i_pair", 0.3 * start["i_pair"], 1.5 * start["i_pair"]),
             Variable("w_pair", 0.3 * start["w_pair"], 3.0 * start["w_pair"]),
             Variable("w_ncas", 0.2 * start["w_ncas"], 3.0 * start["w_ncas"]),
             Variable("pcas_scale", 0.2, 2.0),
             Variable("w_sum", start["sum_floor_um"], max(3.0 * start["w_sum"], 1.5 * start["sum_floor_um"])),
             Variable("l_pair", choices=_lengths(tables, devices["pair"][0], longest=0.5)),
             Variable("l_ncas", choices=_lengths(tables, devices["ncas"][0])),
             Variable("l_pcas", choices=_lengths(tables, devices["pcas"][0])),
             Variable("l_source", choices=_lengths(tables, devices["source"][0], shortest=0.25)),
             Variable("l_sink", choices=_lengths(tables, devices["bias_n"][0], shortest=0.5, longest=2.0))]
    if name == "folded":
        found.insert(1, Variable("branch_ratio", 0.3, 1.2, log=False))
    return found


def starting_values(name, start, design):
    """The first cut's values of the searched variables."""
    lengths = {key: design["device"][group]["l"] for key, group in sizing.LENGTH_GROUPS.items()}
    return {**{key: start[key] for key in ("i_pair", "w_pair", "w_ncas", "w_sum")},
            "pcas_scale": 1.0, **lengths, **({"branch_ratio": start["branch_ratio"]} if name == "folded" else {})}


# trials

class Budget(Exception):
    pass


@dataclass
class Outcome:
    values: dict
    score: float
    extra: object
    history: list


def minimize(objective, variables, trials, seed, start=None, log=None):
    """Differential evolution of objective(values) -> (score, extra), stopped after a number
    of trials. The trials run one after another in an order that the seed alone sets."""
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise SearchError(f"the budget must be a positive number of trials, got {trials!r}")
    history, best = [], {}

    def values_at(point):
        return {variable.name: variable.value(coordinate) for variable, coordinate in zip(variables, point)}

    def trial(point):
        if len(history) >= trials:
            raise Budget
        values = values_at(point)
        score, extra = objective(values)
        if not math.isfinite(score):
            raise SearchError(f"trial {len(history) + 1} gave a score of {score!r}")
        history.append((values, score))
        if not best or score < best["score"]:
            best.update(values=values, score=score, extra=extra)
        if log:
            log(len(history), values, score)
        return score

    bounds = [variable.bounds() for variable in variables]
    integrality = [bool(variable.choices) for variable in variables]
    init = "latinhypercube" if start is None else population(variables, start, seed)
    try:
        optimize.differential_evolution(
            trial, bounds, seed=seed, popsize=POPULATION, mutation=MUTATION, recombination=RECOMBINATION,
            init=init, integrality=integrality, polish=False, updating="deferred", maxiter=1_000_000,
            tol=0, atol=0)
    except Budget:
        pass
    return Outcome(best["values"], best["score"], best["extra"], history)


def population(variables, start, seed):
    """The first population: the start, then a Latin hypercube in a box around it."""
    centre = np.array([variable.coordinate(start[variable.name]) for variable in variables])
    half = np.array([1.5 if variable.choices else SPREAD if variable.log
                     else 0.1 * (variable.high - variable.low) for variable in variables])
    low, high = np.array([variable.bounds() for variable in variables]).T
    size = POPULATION * len(variables)
    sample = stats.qmc.LatinHypercube(d=len(variables), seed=seed).random(size - 1)
    points = np.clip(centre - half + 2 * half * sample, low, high)
    return np.vstack([centre, points])


def moved_in_last_tenth(history):
    """How far the best score fell over the last tenth of the trials, as a fraction of the final best."""
    scores = np.minimum.accumulate([score for _, score in history])
    before = scores[max(0, int(math.ceil(0.9 * len(scores))) - 1)]
    return float((before - scores[-1]) / scores[-1])


# the corners

def _inner(instance, model):
    return f"@m.xota.x{instance.lower()}.m{model.lower()}"


def _parameters(design):
    values = topology.parameters(design)
    switch = design["switches"]["sum"]
    values.update({"w_sum": switch["w_um"], "nf_sum": switch["nf"], "vicm": design["input_cm_v"],
                   "ibias_a": design["ibias_ua"] * 1e-6})
    return values


def _param_lines(values):
    return [f".param {name}={value:g}" for name, value in values.items()]


def tail_tau(time, value, edge_ns, settled_v, step_v):
    """Time constant of the exponential tail, from where the error stays under 2% of the
    step to where it leaves 0.02% for the last time."""
    after = time >= edge_ns
    time, error = time[after] - edge_ns, (value[after] - settled_v) / step_v
    first = np.flatnonzero(np.abs(error) > 0.02)
    last = np.flatnonzero(np.abs(error) > 2e-4)
    if not first.size or not last.size or last[-1] - first[-1] < 10:
        raise SearchError("no exponential tail between 2% and 0.02% of the step")
    window = slice(first[-1] + 1, last[-1] + 1)
    if np.any(np.sign(error[window]) != np.sign(error[window][0])):
        raise SearchError("the tail crosses the settled value")
    slope, _ = np.polyfit(time[window], np.log(np.abs(error[window])), 1)
    return -1 / slope


class Corner:
    """Two ngspice processes of one corner: the gain deck and the lumped charge transfer."""

    def __init__(self, corner, requirements, design, folder, bottom_ff):
        self.corner = corner
        self.folder = Path(folder)
        header = ngspice.model_header(corner.process, temp=corner.temp_c, res=corner.res, cap=corner.cap)
        netlist = topology.netlist(design, parametric=True)
        values = _parameters(design)
        load_ff = needs.feedback(requirements, corner.cap, 300.0, 100.0, 100.0)[1]
        common = [header, f".param vdd={corner.vdd:g}", f".param load={load_ff * 1e-15:g}"]
        common += _param_lines(values) + [netlist]

        pair = design["device"]["pair"]["model"]
        self.probe = _inner("Mpair_p", pair)
        gain_deck = common + [f"Vdd {decks.SUPPLY} 0 {{vdd}}"] + decks.gain_circuit() + [".end"]
        settle_deck = (common + decks.search_settle_circuit(requirements, design["switches"], bottom_ff,
                                                             EDGE_NS, HELD_NS + 1)
                       + [settling.options(RELTOL), ".end"])
        self.decks = {"gain": "\n".join(gain_deck), "settle": "\n".join(settle_deck)}
        self.failures = []
        self._open()

    def _open(self):
        self.gain = ngspice.Session(self.decks["gain"], self.folder / "gain", "gain.sp")
        self.settle = ngspice.Session(self.decks["settle"], self.folder / "settle", "settle.sp")

    def close(self):
        self.gain.close()
        self.settle.close()

    def evaluate(self, design):
        """The figures of a design; a point that ngspice cannot simulate misses every row,
        and the processes start again for the next."""
        try:
            return self._evaluate(design)
        except ngspice.SimulationError as error:
            self.failures.append(str(error).splitlines()[0])
            self.close()
            self._open()
            return Figures(gain_vv=0.0, output_cm_v=0.0, power_mw=math.inf, ugf_mhz=0.0, phase_margin_deg=0.0,
                           gm_pair_ms=0.0, id_pair_ua=0.0, settle_ns=float(HELD_NS), error_end_pct=100.0,
                           tau_ns=math.nan)

    def _alter(self, values):
        # every trial's analyses are a new plot; the old ones are dropped, or a process
        # slows down and grows by about 2 MB a trial
        return (["destroy all"] + [f"alterparam {name}={value:g}" for name, value in values.items()]
                + ["reset"])

    def _evaluate(self, design):
        values = _parameters(design)
        vdd = self.corner.vdd
        printed = self.gain.command(
            self._alter(values)
            + ["op", f"let power_mw = -i(vdd)*{vdd:g}*1000",
               f"let gm_pair_ms = {self.probe}[gm]*1000", f"let id_pair_ua = abs({self.probe}[id])*1e6",
               "let output_cm_v = (v(outp) + v(outn))/2",
               "print power_mw gm_pair_ms id_pair_ua output_cm_v",
               "ac dec 20 10 10g"] + decks.gain_measures()[:3])
        found = {name: float(value) for name, value in FIGURE.findall(printed)}

        # a point without gain has no unity-gain crossing to measure, and misses the gain row
        if found.get("gain_vv", 0.0) > 1.0:
            printed += self.gain.command(decks.gain_measures()[3:])
        else:
            printed += "\nugf_hz = 0\nphase_deg = -180\n"
        wanted = {"power_mw", "gm_pair_ms", "id_pair_ua", "output_cm_v", "gain_vv", "ugf_hz", "phase_deg"}
        found = {name: float(value) for name, value in FIGURE.findall(printed) if name in wanted}
        missing = wanted - set(found)
        if missing:
            raise SearchError(f"{self.corner.name}: the gain deck printed no {', '.join(sorted(missing))}")

        held = self.folder / "settle" / "held.txt"
        held.unlink(missing_ok=True)
        self.settle.command(self._alter(values)
                            + decks.settle_control(EDGE_NS, HELD_NS, MAX_STEP_PS))
        time, value = settling.read_waveform(held)
        before = float(np.interp(EDGE_NS - 0.05, time, value))
        edge = EDGE_NS - MODEL_ALLOWANCE_NS
        settled = float(np.interp(edge + HELD_NS, time, value))

        # A point that does not settle inside the held phase misses both settling rows by
        # the whole of it.
        try:
            measured = settling.measure(time, value, time, value, edge, settled - before, HELD_NS)
            settle_ns, error_end_pct = measured.settle_ns, measured.error_end_pct
        except settling.SettlingError:
            settle_ns, error_end_pct = float(HELD_NS), 100.0
        try:
            tau = tail_tau(time, value, EDGE_NS, settled, settled - before)
        except SearchError:
            tau = math.nan
        return Figures(gain_vv=found["gain_vv"], output_cm_v=found["output_cm_v"], power_mw=found["power_mw"],
                       ugf_mhz=found["ugf_hz"] / 1e6, phase_margin_deg=180 + found["phase_deg"],
                       gm_pair_ms=found["gm_pair_ms"], id_pair_ua=found["id_pair_ua"], settle_ns=settle_ns,
                       error_end_pct=error_end_pct, tau_ns=float(tau))


class Evaluator(ngspice.Corners):
    def __init__(self, requirements, design, tables, folder, jobs=1):
        def open_corner(corner):
            table = tables[corner.name]
            return Corner(corner, requirements, design, Path(folder) / corner.name,
                          switch_sizing.bottom_plate_ff(design["switches"], table))

        super().__init__(gmid.corners(), open_corner, jobs)


def shortfall(requirements, figures):
    """Sum over corners of how far each binding row misses its target with the margin.

    The tail's time constant counts as a row too. A slow tail of a small amplitude can pass
    the lumped deck's read and still miss on the bench: the first telescopic stage that the
    search chose had an 8.7 ns tail at ss 125 C and met both settling targets in the lumped
    deck, and the settling bench read 12.5 ns and 0.36% there. A tail that cannot be fitted
    misses by one.
    """
    tau_target = needs.tau_target_ns(requirements)
    total = 0.0
    for found in figures.values():
        total += max(0.0, found.tau_ns / tau_target - 1) if math.isfinite(found.tau_ns) else 1.0
        total += max(0.0, requirements.gain_target / max(found.gain_vv, 1e-9) - 1)
        total += max(0.0, found.settle_ns / requirements.settle_target_ns - 1)
        total += max(0.0, found.error_end_pct / requirements.window_target_pct - 1)
        total += max(0.0, abs(found.output_cm_v - needs.OUTPUT_CM_V) / needs.OUTPUT_CM_RANGE_V - 1)
    return total


def cost(requirements, figures):
    worst_power = max(found.power_mw for found in figures.values())
    missed = shortfall(requirements, figures)
    return worst_power if missed == 0 else INFEASIBLE * (1 + missed)


@dataclass
class Result:
    variables: dict
    design: dict
    figures: dict
    cost: float
    trials: int
    feasible: bool
    history: list
    failures: int = 0           # corner runs that ngspice could not finish


def run(name, requirements, tables, folder, trials, seed=1, jobs=1, log=None):
    """Differential evolution of one topology from its first cut, cut off after a number of trials."""
    start = sizing.first_cut(name, requirements, tables)
    base = sizing.design(name, start, tables)
    start["w_ncas"] = base["device"]["ncas"]["w"]
    variables = space(name, start, tables)
    fixed = {key: value for key, value in start.items() if key not in {variable.name for variable in variables}}

    with Evaluator(requirements, base, tables, folder, jobs) as evaluator:
        def objective(values):
            design = sizing.design(name, {**fixed, **values}, tables)
            figures = evaluator.evaluate(design)
            return cost(requirements, figures), (design, figures)

        def report(number, values, score):
            if log:
                log(f"{name} trial {number}: cost {score:.4g}, "
                    + ", ".join(f"{key} {value:.4g}" for key, value in values.items()))

        outcome = minimize(objective, variables, trials, seed, starting_values(name, start, base), report)
        failures = sum(len(corner.failures) for corner in evaluator.corners)
    design, figures = outcome.extra
    return Result({**fixed, **outcome.values}, design, figures, outcome.score, len(outcome.history),
                  outcome.score < INFEASIBLE, outcome.history, failures)

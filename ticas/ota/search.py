"""Seeded search of the OTA sizes against every corner, with ngspice kept open per corner."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import gmid, ngspice, settling
from ..switches import sizing as switch_sizing
from . import decks, sizing, topology
from . import requirements as needs

EDGE_NS = 10.0

# The search holds phi2 for 30 ns rather than the bench's 60. On the lumped deck of the
# committed design that moved the window error by at most 0.001% of the step and the
# settling time by at most 0.005 ns, at every corner.
HELD_NS = 30

# Looser than the settling bench (reltol 1e-6, 10 ps): on the lumped deck these read the
# settling time within 0.01 ns and the window error within 0.0001 %, at half the cost.
RELTOL = 1e-4
MAX_STEP_PS = 20

# The lumped deck leaves out the extracted array's parasitics and the switch cell's
# transistors. On the first sized design the settling bench read the settling time 0.12 to
# 0.65 ns later than this deck (ss 125 C the most) and the window error 2.2 times higher at
# ss 125 C, so the search times its figures from a phi2 edge this much earlier. That design's
# common-mode feedback rang, which widened the gap; on the committed design it is 0.29 ns.
MODEL_ALLOWANCE_NS = 0.7

VARIABLES = ("i_pair", "branch_ratio", "w_pair", "w_ncas", "w_sum")
STEP = math.log(1.25)
SMALLEST_STEP = math.log(1.02)
INFEASIBLE = 1e3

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


class Corner:
    """Two ngspice processes of one corner: the gain deck and the lumped charge transfer."""

    def __init__(self, corner, requirements, design, folder, reference_ohm, bottom_ff):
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
        settle_deck = (common + decks.search_settle_circuit(requirements, design["switches"], reference_ohm,
                                                             bottom_ff, EDGE_NS, HELD_NS + 1)
                       + [settling.options(RELTOL), ".end"])
        self.gain = ngspice.Session("\n".join(gain_deck), self.folder / "gain", "gain.sp")
        self.settle = ngspice.Session("\n".join(settle_deck), self.folder / "settle", "settle.sp")

    def close(self):
        self.gain.close()
        self.settle.close()

    def _alter(self, values):
        return [f"alterparam {name}={value:g}" for name, value in values.items()] + ["reset"]

    def evaluate(self, design):
        values = _parameters(design)
        vdd = self.corner.vdd
        printed = self.gain.command(
            self._alter(values)
            + ["op", f"let power_mw = -i(vdd)*{vdd:g}*1000",
               f"let gm_pair_ms = {self.probe}[gm]*1000", f"let id_pair_ua = abs({self.probe}[id])*1e6",
               "let output_cm_v = (v(outp) + v(outn))/2",
               "print power_mw gm_pair_ms id_pair_ua output_cm_v",
               "ac dec 20 10 10g"] + decks.gain_measures())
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
        measured = settling.measure(time, value, time, value, edge,
                                    float(np.interp(edge + HELD_NS, time, value)) - before, HELD_NS)
        return Figures(gain_vv=found["gain_vv"], output_cm_v=found["output_cm_v"], power_mw=found["power_mw"],
                       ugf_mhz=found["ugf_hz"] / 1e6, phase_margin_deg=180 + found["phase_deg"], gm_pair_ms=found["gm_pair_ms"],
                       id_pair_ua=found["id_pair_ua"], settle_ns=measured.settle_ns,
                       error_end_pct=measured.error_end_pct)


class Evaluator(ngspice.Corners):
    def __init__(self, requirements, design, tables, folder, jobs=1):
        def open_corner(corner):
            table = tables[corner.name]
            return Corner(corner, requirements, design, Path(folder) / corner.name,
                          decks.reference_ohm(table, design["switches"]),
                          switch_sizing.bottom_plate_ff(design["switches"], table))

        super().__init__(gmid.corners(), open_corner, jobs)


def shortfall(requirements, figures):
    """Sum over corners of how far each binding row misses its target with the margin."""
    total = 0.0
    for found in figures.values():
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


def run(name, requirements, tables, folder, trials, seed=1, jobs=1, log=None):
    """Compass search in the logarithm of the variables, cut off after a number of trials."""
    start = sizing.first_cut(name, requirements, tables)
    names = [key for key in VARIABLES if not (name == "telescopic" and key == "branch_ratio")]
    base = sizing.design(name, start, tables)
    start["w_ncas"] = base["device"]["ncas"]["w"]
    point = {key: math.log(start[key]) for key in names}
    fixed = {key: value for key, value in start.items() if key not in names}
    generator = np.random.default_rng(seed)
    history = []

    def variables(at):
        return {**fixed, **{key: math.exp(value) for key, value in at.items()}}

    with Evaluator(requirements, base, tables, folder, jobs) as evaluator:
        def trial(at):
            values = variables(at)
            design = sizing.design(name, values, tables)
            figures = evaluator.evaluate(design)
            score = cost(requirements, figures)
            history.append((values, score))
            if log:
                log(f"{name} trial {len(history)}: cost {score:.4g}, "
                    + ", ".join(f"{key} {values[key]:.4g}" for key in names))
            return design, figures, score

        best_design, best_figures, best = trial(point)
        step = STEP
        while len(history) < trials and step >= SMALLEST_STEP:
            improved = False
            for key in generator.permutation(names):
                for direction in (-1, 1):
                    if len(history) >= trials:
                        break
                    candidate = dict(point)
                    candidate[key] += direction * step
                    design, figures, score = trial(candidate)
                    if score < best:
                        point, best, best_design, best_figures = candidate, score, design, figures
                        improved = True
                        break
            if not improved:
                step /= 2
    return Result(variables(point), best_design, best_figures, best, len(history), best < INFEASIBLE,
                  history)

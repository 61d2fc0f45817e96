"""The OTA design file: both topologies searched, the better one kept with its figures."""

import dataclasses
import math

from ..switches import sizing as switch_sizing
from . import requirements as needs
from . import search, sizing, topology

SEED = 1
TRIALS = 40


class DesignError(Exception):
    pass


def halved(design):
    """The same design with half the input pair, at the same bias (the planted fault's device)."""
    copy = {**design, "device": {**design["device"]}}
    pair = dict(design["device"]["pair"])
    nf = max(1, pair["nf"] // 2)
    pair["w"] = round(pair["w"] / 2, 4)
    pair["nf"] = nf
    copy["device"]["pair"] = pair
    return copy


def _figures(found):
    return {corner: {key: round(value, 6) for key, value in dataclasses.asdict(figures).items()}
            for corner, figures in found.items()}


def _misses(requirements, figures):
    misses = []
    for corner, found in figures.items():
        if found.gain_vv < requirements.gain_target:
            misses.append(f"ota_gain at {corner}: {found.gain_vv:.4g} V/V, target {requirements.gain_target:.4g}")
        if found.settle_ns > requirements.settle_target_ns:
            misses.append(f"settling at {corner}: {found.settle_ns:.4g} ns, target {requirements.settle_target_ns:.4g}")
        if found.error_end_pct > requirements.window_target_pct:
            misses.append(f"settling_window at {corner}: {found.error_end_pct:.4g} %, "
                          f"target {requirements.window_target_pct:.4g}")
        if abs(found.output_cm_v - needs.OUTPUT_CM_V) > needs.OUTPUT_CM_RANGE_V:
            misses.append(f"output common mode at {corner}: {found.output_cm_v:.3f} V, "
                          f"target {needs.OUTPUT_CM_V} ± {needs.OUTPUT_CM_RANGE_V} V")
    return misses


def sensitivities(requirements, figures):
    """How far the worst corner of each binding row lands past its bound, as a ratio (1 = on it)."""
    return {"ota_gain": max(requirements.gain_min / found.gain_vv for found in figures.values()),
            "settling": max(found.settle_ns / requirements.settle_max_ns for found in figures.values()),
            "settling_window": max(found.error_end_pct / requirements.window_max_pct
                                   for found in figures.values())}


def most_sensitive(sensitivity):
    """The row that lands furthest past its bound."""
    if not sensitivity:
        raise DesignError("no row in the sensitivity report")
    garbled = [row for row, value in sensitivity.items() if not math.isfinite(value)]
    if garbled:
        raise DesignError(f"sensitivity of {', '.join(garbled)} is not a finite number")
    return max(sensitivity, key=sensitivity.get)


def _pair_point(chosen, table):
    """The input pair's device, length, current and gm/Id at its design density."""
    device, length = sizing.CHOICES[chosen["topology"]].devices["pair"]
    current_a = chosen["currents"]["pair_ua"] * 1e-6
    gm_id = table.gm_id_at(device, length, current_a / chosen["device"]["pair"]["w"], sizing.VDS)
    return device, length, current_a, gm_id


def hand(chosen, tables):
    """gm, Id and power at ss 125 C from the equations, for the report and its test."""
    table = tables[sizing.WORST]
    _, _, current_a, gm_id = _pair_point(chosen, table)
    supply_a = chosen["currents"]["supply_ua"] * 1e-6
    return {"corner": sizing.WORST, "gm_id": round(gm_id, 4), "gm_pair_ms": round(gm_id * current_a * 1e3, 6),
            "id_pair_ua": round(current_a * 1e6, 4), "power_mw": round(supply_a * table.corner.vdd * 1e3, 6)}


def loading(requirements, chosen, table):
    """Feedback factor and load at a corner, with the pair's gate and the switches' capacitance."""
    device, length, _, gm_id = _pair_point(chosen, table)
    input_ff = chosen["device"]["pair"]["w"] * table.lookup(device, length, gm_id, sizing.VDS).cgg_per_um * 1e15
    switch_ff = switch_sizing.summing_node_ff(chosen["switches"], table)
    return needs.feedback(requirements, table.corner.cap, input_ff, switch_ff, 0.0)


def size(requirements, tables, folder, trials=TRIALS, seed=SEED, jobs=1, log=None):
    """Search both topologies and return the design file's contents."""
    results = {}
    for name in topology.TOPOLOGIES:
        results[name] = search.run(name, requirements, tables, f"{folder}/{name}", trials, seed, jobs, log)
    feasible = {name: result for name, result in results.items() if result.feasible}
    if not feasible:
        best = min(results.values(), key=lambda result: result.cost)
        raise DesignError(f"no OTA topology met every row with the {needs.MARGIN:.0%} margin in {trials} "
                          f"trials; the {best.design['topology']} stage came closest and missed: "
                          + "; ".join(_misses(requirements, best.figures)))
    chosen = min(feasible.values(), key=lambda result: result.cost)
    design = chosen.design

    with search.Evaluator(requirements, design, tables, f"{folder}/halved", jobs) as evaluator:
        faulty = evaluator.evaluate(halved(design))

    topologies = {}
    for name, result in results.items():
        worst = max(result.figures.values(), key=lambda found: found.power_mw)
        entry = {"feasible": result.feasible, "trials": result.trials, "power_mw": round(worst.power_mw, 4)}
        if not result.feasible:
            entry["misses"] = _misses(requirements, result.figures)
        topologies[name] = entry

    sensitivity = {row: round(value, 4) for row, value in sensitivities(requirements, faulty).items()}
    tau = needs.tau_target_ns(requirements)
    beta, load = loading(requirements, design, tables[sizing.WORST])
    return {**design, "seed": seed, "trials": trials,
            "requirement": {"gain_vv": requirements.gain_target, "settle_ns": requirements.settle_target_ns,
                            "window_pct": requirements.window_target_pct, "tau_ns": round(tau, 6),
                            "beta_ss_hot": round(beta, 6), "load_ff_ss_hot": round(load, 3),
                            "previous_code": requirements.pair.previous_code,
                            "new_code": requirements.pair.new_code,
                            "input_v": round(requirements.pair.input_v, 6),
                            "step_v": round(requirements.pair.new_step_v, 6)},
            "hand": hand(design, tables),
            "topologies": topologies,
            "predicted": _figures(chosen.figures),
            "halved": {**_figures(faulty), "sensitivity": sensitivity,
                       "most_sensitive_row": most_sensitive(sensitivity)}}

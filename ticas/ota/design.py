"""The OTA design file: both topologies searched, the better one kept with its figures."""

import csv
import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ngspice, unitcap
from ..switches import sizing as switch_sizing
from . import noise as ota_noise
from . import requirements as needs
from . import search, sizing, topology

SEED = 1
TRIALS = 800
TRACE = "ota_trace.csv"

# every topology's variables; a topology without one leaves its field empty
VARIABLES = ("i_pair", "branch_ratio", "w_pair", "w_ncas", "pcas_scale", "w_sum",
             "l_pair", "l_ncas", "l_pcas", "l_source", "l_sink")
TRACE_COLUMNS = ("topology", "trial", *VARIABLES, "cost")

# replayed trials agree with the trace to a millionth
TRACE_TOLERANCE = 1e-6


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
    """Each corner's figures; a tail time constant that could not be fitted is left out."""
    return {corner: {key: round(value, 6) for key, value in dataclasses.asdict(figures).items()
                     if math.isfinite(value)}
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
        tau_target = needs.tau_target_ns(requirements)
        if not found.tau_ns <= tau_target:
            misses.append(f"settling tail at {corner}: τ {found.tau_ns:.4g} ns, target {tau_target:.4g}")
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
    pair = chosen["device"]["pair"]
    device, length = pair["model"].removeprefix(sizing.KIT), pair["l"]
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


def unit_asked(design, requirements, tables, modulator, folder):
    """The largest excess noise factor of the design's schematic over the corners, and the
    unit width that ticas size unitcap gives for it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "ota.spice"
    netlist.write_text(topology.netlist(design))
    largest = 0.0
    for name, table in tables.items():
        corner = table.corner
        network = ota_noise.network(requirements, design, table)
        header = ngspice.model_header(corner.process, temp=corner.temp_c, res=corner.res, cap=corner.cap)
        log = ngspice.run(ota_noise.deck(network, design, header, netlist.resolve(), corner.vdd), folder / name,
                          "noise.sp")
        largest = max(largest, ota_noise.figures(log, network.referral)["excess"])
    return largest, unitcap.size(modulator, measured=(largest, "the schematic"))["width_um"]


def size(requirements, tables, folder, trials=TRIALS, seed=SEED, jobs=1, log=None, modulator=None):
    """Search both topologies and return the design file's contents with each search's history."""
    # the topologies search side by side, each with its own processes
    with ThreadPoolExecutor(max_workers=len(topology.TOPOLOGIES)) as pool:
        running = {name: pool.submit(search.run, name, requirements, tables, f"{folder}/{name}", trials, seed,
                                     jobs, log)
                   for name in topology.TOPOLOGIES}
        results = {name: future.result() for name, future in running.items()}
    # The unit is sized from the OTA's measured noise, so a topology whose own noise asks
    # another unit than the one it was sized for is no design at this unit: the unit, and
    # the OTA with it, would move. Moving the unit is the thermal trade's to choose.
    asked = {name: unit_asked(result.design, requirements, tables, modulator, f"{folder}/{name}_noise")
             for name, result in results.items() if result.feasible and modulator is not None}
    feasible = {name: result for name, result in results.items()
                if result.feasible and asked.get(name, (0.0, requirements.unit_w_um))[1] == requirements.unit_w_um}
    if not feasible and asked:
        raise DesignError("every topology that met the rows asks another unit for its noise: "
                          + "; ".join(f"{name}: excess {excess:.3g}, {width:g} um against {requirements.unit_w_um:g} um"
                                      for name, (excess, width) in asked.items()))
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
        entry = {"feasible": result.feasible, "trials": result.trials, "power_mw": round(worst.power_mw, 4),
                 "moved_last_tenth_pct": round(100 * search.moved_in_last_tenth(result.history), 4),
                 "unsimulated_corner_runs": result.failures,
                 "power_mw_by_corner": {corner: round(found.power_mw, 4) for corner, found in result.figures.items()}}
        if not result.feasible:
            entry["misses"] = _misses(requirements, result.figures)
        if name in asked:
            entry["schematic_excess"] = round(asked[name][0], 4)
            entry["unit_asked_um"] = asked[name][1]
        topologies[name] = entry

    sensitivity = {row: round(value, 4) for row, value in sensitivities(requirements, faulty).items()}
    tau = needs.tau_target_ns(requirements)
    beta, load = loading(requirements, design, tables[sizing.WORST])
    contents = {**design, "seed": seed, "trials": trials, "model_allowance_ns": search.MODEL_ALLOWANCE_NS,
                "requirement": {"gain_vv": requirements.gain_target, "settle_ns": requirements.settle_target_ns,
                                "window_pct": requirements.window_target_pct, "tau_ns": round(tau, 6),
                                "beta_ss_hot": round(beta, 6), "load_ff_ss_hot": round(load, 3),
                                "code": requirements.step.code,
                                "pointer": requirements.step.pointer,
                                "input_v": round(requirements.step.input_v, 6),
                                "step_v": round(requirements.step.step_v, 6)},
                "hand": hand(design, tables),
                "topologies": topologies,
                "predicted": _figures(chosen.figures),
                "halved": {**_figures(faulty), "sensitivity": sensitivity,
                           "most_sensitive_row": most_sensitive(sensitivity)}}
    return contents, {name: result.history for name, result in results.items()}


# search trace

def trace_title(seed, trials):
    return f"# OTA search trace, written by ticas size ota with seed {seed} and {trials} trials a topology"


def write_trace(path, histories, seed, trials):
    """One row a trial in search order, written with repr so that every digit survives."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(trace_title(seed, trials) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(TRACE_COLUMNS)
        for name, history in histories.items():
            for number, (values, score) in enumerate(history, 1):
                writer.writerow([name, number, *(repr(float(values[key])) if key in values else ""
                                                 for key in VARIABLES), repr(float(score))])


def read_trace(path):
    """Each topology's trials as (variables, cost), in order."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DesignError(f"{path} is missing") from None
    if not lines or not lines[0].startswith("# "):
        raise DesignError(f"{path} does not begin with the line naming its generator")
    rows = csv.reader(lines[1:])
    if next(rows, None) != list(TRACE_COLUMNS):
        raise DesignError(f"{path}: the columns are not {', '.join(TRACE_COLUMNS)}")

    trace = {}
    for line, row in enumerate(rows, 3):
        if len(row) != len(TRACE_COLUMNS):
            raise DesignError(f"{path} line {line}: {len(row)} fields, expected {len(TRACE_COLUMNS)}")
        name, number, *fields = row
        try:
            number = int(number)
            score = float(fields[-1])
            values = {key: float(value) for key, value in zip(VARIABLES, fields[:-1]) if value != ""}
        except ValueError:
            raise DesignError(f"{path} line {line}: not a number in {','.join(row)}") from None
        if not all(math.isfinite(value) for value in [score, *values.values()]):
            raise DesignError(f"{path} line {line}: non-finite value in {','.join(row)}")
        history = trace.setdefault(name, [])
        if number != len(history) + 1:
            raise DesignError(f"{path} line {line}: {name} trial {number} follows trial {len(history)}")
        history.append((values, score))
    return trace


def trace_differences(trace, histories, count, tolerance=TRACE_TOLERANCE):
    """Where the first trials of each topology's search leave the trace."""
    found = []
    for name in topology.TOPOLOGIES:
        if name not in trace or name not in histories:
            found.append(f"{name}: {'no trace' if name not in trace else 'no search'}")
            continue
        expected, replayed = trace[name][:count], histories[name][:count]
        if len(expected) < count or len(replayed) < count:
            found.append(f"{name}: {len(expected)} traced and {len(replayed)} replayed trials, {count} wanted")
        for number, ((values, score), (again, again_score)) in enumerate(zip(expected, replayed), 1):
            if set(values) != set(again):
                found.append(f"{name} trial {number}: variables {sorted(set(values) ^ set(again))} differ")
                continue
            pairs = [(key, values[key], again[key]) for key in values] + [("cost", score, again_score)]
            for key, value, other in pairs:
                if not math.isclose(value, other, rel_tol=tolerance, abs_tol=0.0):
                    found.append(f"{name} trial {number} {key}: {value!r} traced, {other!r} replayed")
    return found

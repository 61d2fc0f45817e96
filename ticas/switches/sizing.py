"""Widths of the first-integrator switches from the gm/Id switch tables."""

import math

from .. import gmid

# signal levels at 1.62 V
INPUT_CM_V = 0.81
INPUT_SWING_V = 0.25
REFP_V = 1.31
REFN_V = 0.31
TOP_SWING_V = 0.05

# time-constant budgets
# The reference and sum switches are in series with the charge transfer, whose
# closed-loop time constant is 0.87 ns. The reference switches are cheap, so they take
# 0.05 ns, and the sum switch, which loads the summing node, takes 0.1 ns.
# The input switch's resistance moves with the signal, and for a -0.5 dBFS tone near
# fB/3 its tracking lag gives a third harmonic of about -90 dB at ss -40 C with 0.1 ns,
# so it gets 0.05 ns (near -96 dB).
# Input and reset together then need 0.15 ns, a fifth of the 7.51 ns / ln(1e4) that the
# sampling in φ1 allows.
TAU_REFERENCE_NS = 0.05
TAU_INPUT_NS = 0.05
TAU_RESET_NS = 0.1
TAU_SUM_NS = 0.1
BUDGETS_NS = {"reference": TAU_REFERENCE_NS, "input": TAU_INPUT_NS,
              "reset": TAU_RESET_NS, "sum": TAU_SUM_NS}

MARGIN = 0.2
GRID_UM = 0.5
MAX_WIDTH_UM = 2000.0
FINGER_UM = 5.0

# switch kind: switch table, budget
DEVICES = {"input": "tg_01v8_lvt", "refp": "pfet_01v8", "refn": "nfet_01v8",
           "reset": "nfet_01v8", "sum": "nfet_01v8"}
BUDGET_NAMES = {"input": "input", "refp": "reference", "refn": "reference",
                "reset": "reset", "sum": "sum"}
KINDS = tuple(DEVICES)

# Logic gate widths at the switch width they were timed with at ss -40 C, about
# 0.1 ns from clock to the switch gate's midpoint. A wider switch scales its gate up.
LOGIC_NFET = "nfet_01v8"
LOGIC_PFET = "pfet_01v8"
LOGIC_LENGTH_UM = 0.15
LOGIC_GRID_UM = 0.01
GATES = {"nand": {"nfet_w_um": 2.0, "pfet_w_um": 4.0, "timed_load_um": 22.0},
         "nor": {"nfet_w_um": 1.0, "pfet_w_um": 3.0, "timed_load_um": 5.0},
         "inverter": {"nfet_w_um": 1.0, "pfet_w_um": 2.0, "timed_load_um": 10.0}}

FEMTO = 1e15
NANO = 1e9


class SwitchError(Exception):
    pass


# inputs

def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SwitchError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SwitchError(f"{name} must be a positive integer, got {value!r}")
    return value


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SwitchError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def budgets_ns(budgets=None):
    if budgets is not None and not isinstance(budgets, dict):
        raise SwitchError(f"budgets must be a table of ns by name, got {budgets!r}")
    merged = dict(BUDGETS_NS)
    for name, value in (budgets or {}).items():
        if name not in BUDGETS_NS:
            raise SwitchError(f"unknown budget {name!r}, expected {', '.join(BUDGETS_NS)}")
        merged[name] = _positive(value, f"budget {name}")
    return merged


def _tables(tables):
    found = list(tables.values()) if isinstance(tables, dict) else list(tables)
    if not found:
        raise SwitchError("no corner tables to check against")
    names = [table.corner.name for table in found]
    if len(set(names)) != len(names):
        raise SwitchError(f"corner tables repeat: {', '.join(names)}")
    return found


def corner_tables(cache=gmid.CACHE, limits=gmid.LIMITS):
    return [gmid.table(corner, cache=cache, limits=limits) for corner in gmid.corners(limits)]


def entry(sizes, kind):
    if not isinstance(sizes, dict) or not isinstance(sizes.get(kind), dict):
        raise SwitchError(f"sizes have no {kind} switch")
    found = sizes[kind]
    device = found.get("device")
    if not isinstance(device, str) or not device:
        raise SwitchError(f"{kind} switch has no device, got {device!r}")
    width = _positive(found.get("w_um"), f"{kind} switch width w_um")
    fingers = _count(found.get("nf"), f"{kind} switch finger count nf")
    lengths = found.get("l_um")
    parts = gmid.TRANSMISSION_GATES.get(device, (device,))
    if not isinstance(lengths, list) or len(lengths) != len(parts):
        raise SwitchError(f"{kind} switch needs l_um as a list of {len(parts)} lengths, got {lengths!r}")
    lengths = [_positive(length, f"{kind} switch length l_um") for length in lengths]
    return {"device": device, "parts": parts, "w_um": width, "l_um": lengths, "nf": fingers}


def logic_entry(sizes, gate):
    logic = sizes.get("logic") if isinstance(sizes, dict) else None
    if not isinstance(logic, dict) or not isinstance(logic.get(gate), dict):
        raise SwitchError(f"sizes have no logic {gate}")
    found = {"nfet": logic.get("nfet"), "pfet": logic.get("pfet")}
    for part, device in found.items():
        if not isinstance(device, str) or not device:
            raise SwitchError(f"logic has no {part} device, got {device!r}")
    found["l_um"] = _positive(logic.get("l_um"), "logic length l_um")
    for key in ("nfet_w_um", "pfet_w_um"):
        found[key] = _positive(logic[gate].get(key), f"logic {gate} {key}")
    return found


# levels and loads

def _span(centre, swing):
    # The table is linear between its 10 mV points, so those points and the ends
    # of the range hold its maximum.
    low, high = centre - swing, centre + swing
    step = gmid.LEVEL_STEP
    inner = [index * step for index in range(math.floor(low / step) + 1, math.ceil(high / step))
             if low < index * step < high]
    return [low] + [round(level, 6) for level in inner] + [high]


def levels_v(kind, input_cm_v):
    input_cm_v = _finite(input_cm_v, "input common mode input_cm_v")
    if kind == "input":
        return _span(INPUT_CM_V, INPUT_SWING_V)
    if kind == "refp":
        return [REFP_V]
    if kind == "refn":
        return [REFN_V]
    if kind in ("reset", "sum"):
        return _span(input_cm_v, TOP_SWING_V)
    raise SwitchError(f"unknown switch kind {kind!r}, expected {', '.join(KINDS)}")


def load_ff(kind, unit_ff, units, integration_ff=None):
    unit_ff = _positive(unit_ff, "unit capacitance unit_ff")
    sampled = unit_ff * _count(units, "units")
    integration = sampled if integration_ff is None else _positive(integration_ff, "integration_ff")
    if kind in ("input", "refp", "refn"):
        return unit_ff
    if kind == "reset":
        return sampled
    if kind == "sum":
        return sampled * integration / (sampled + integration)
    raise SwitchError(f"unknown switch kind {kind!r}, expected {', '.join(KINDS)}")


# resistance

def _resistance(table, kind, device, level):
    try:
        return table.switch_resistance(device, level)
    except gmid.GmidError as error:
        raise SwitchError(f"{kind} switch at corner {table.corner.name}, {level:g} V: {error}") from None


def worst(values):
    """The largest (value, label) pair; a NaN raises."""
    found = None
    for value, label in values:
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise SwitchError(f"no usable value at {label}, got {value!r}")
        if found is None or value > found[0]:
            found = (value, label)
    if found is None:
        raise SwitchError("nothing to compare")
    return found


def _worst_resistance(table, kind, device, levels):
    return worst((_resistance(table, kind, device, level), level) for level in levels)


def _table_lengths(tables, kind, device):
    found = {tuple(_switch_length(table, kind, device)) for table in tables}
    if len(found) != 1:
        raise SwitchError(f"{kind} switch {device} has different lengths across corners: {sorted(found)}")
    return list(found.pop())


def _switch_length(table, kind, device):
    try:
        return table.switch_length_um(device)
    except gmid.GmidError as error:
        raise SwitchError(f"{kind} switch at corner {table.corner.name}: {error}") from None


# check

def check(sizes, unit_ff, units, input_cm_v, tables, budgets=None, integration_ff=None):
    """Worst R*C over each switch's range, per switch kind and corner."""
    tables = _tables(tables)
    limits = budgets_ns(budgets)
    results = {}
    for kind in KINDS:
        found = entry(sizes, kind)
        lengths = _table_lengths(tables, kind, found["device"])
        if any(abs(length - table_length) > gmid.TOLERANCE
               for length, table_length in zip(found["l_um"], lengths)):
            raise SwitchError(f"{kind} switch lengths {found['l_um']} um differ from the "
                              f"{lengths} um that the {found['device']} table holds")
        load = load_ff(kind, unit_ff, units, integration_ff)
        levels = levels_v(kind, input_cm_v)
        results[kind] = {}
        for table in tables:
            resistance, level = _worst_resistance(table, kind, found["device"], levels)
            results[kind][table.corner.name] = {
                "rc_ns": resistance / found["w_um"] * load / FEMTO * NANO,
                "level_v": level,
                "budget_ns": limits[BUDGET_NAMES[kind]]}
    return results


def require(results):
    """Raise for the first switch kind over budget, naming its worst corner."""
    for kind, corners in results.items():
        _, corner = worst((found["rc_ns"] / found["budget_ns"], corner) for corner, found in corners.items())
        found = corners[corner]
        if not found["rc_ns"] <= found["budget_ns"]:
            raise SwitchError(f"{kind} switch at corner {corner}: R*C {found['rc_ns']:.4g} ns at "
                              f"{found['level_v']:g} V is over its {found['budget_ns']:g} ns budget")


def worst_corners(results):
    return {kind: dict(zip(("rc_ns", "corner"),
                           worst((found["rc_ns"], corner) for corner, found in corners.items())))
            for kind, corners in results.items()}


# sizing

def fingers(width_um):
    return max(1, math.ceil(width_um / FINGER_UM - 1e-9))


def _switch(device, width_um, lengths):
    return {"device": device, "w_um": width_um, "l_um": lengths, "nf": fingers(width_um)}


def _width(kind, device, load, budget, levels, tables, margin):
    need, corner, level = 0.0, None, None
    for table in tables:
        resistance, at = _worst_resistance(table, kind, device, levels)
        width = resistance * load / FEMTO * NANO / budget
        if width > need:
            need, corner, level = width, table.corner.name, at
    width = math.ceil(need * (1 + margin) / GRID_UM - 1e-9) * GRID_UM
    if width > MAX_WIDTH_UM:
        raise SwitchError(f"{kind} switch at corner {corner}, {level:g} V needs {width:g} um "
                          f"for its {budget:g} ns budget, beyond the {MAX_WIDTH_UM:g} um cap")
    return width


def _logic_width(width_um, scale):
    return math.ceil(width_um * scale / LOGIC_GRID_UM - 1e-9) * LOGIC_GRID_UM


def logic(refp_w_um, refn_w_um):
    nand_scale = max(1.0, refp_w_um / GATES["nand"]["timed_load_um"])
    nor_scale = max(1.0, refn_w_um / GATES["nor"]["timed_load_um"])
    sizes = {"nfet": LOGIC_NFET, "pfet": LOGIC_PFET, "l_um": LOGIC_LENGTH_UM}
    for gate, scale in (("nand", nand_scale), ("nor", nor_scale)):
        sizes[gate] = {key: round(_logic_width(GATES[gate][key], scale), 2)
                       for key in ("nfet_w_um", "pfet_w_um")}
    inverter_load = sum(sizes[gate][key] for gate in ("nand", "nor") for key in ("nfet_w_um", "pfet_w_um"))
    inverter_scale = max(1.0, inverter_load / GATES["inverter"]["timed_load_um"])
    sizes["inverter"] = {key: round(_logic_width(GATES["inverter"][key], inverter_scale), 2)
                         for key in ("nfet_w_um", "pfet_w_um")}
    return sizes


def size(unit_ff, units, input_cm_v, sum_width_um, tables, budgets=None, integration_ff=None,
         margin=MARGIN, top_device=DEVICES["sum"]):
    """Widths of every switch; the top-plate switches are top_device, at the OTA's input level."""
    if top_device not in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
        raise SwitchError(f"top-plate switch device {top_device!r} is not a single 1.8 V fet")
    devices = {**DEVICES, "reset": top_device, "sum": top_device}
    tables = _tables(tables)
    limits = budgets_ns(budgets)
    sum_width_um = _positive(sum_width_um, "sum switch width sum_width_um")
    margin = _finite(margin, "margin")
    if margin < 0:
        raise SwitchError(f"margin must not be negative, got {margin:g}")

    sizes = {}
    for kind, device in devices.items():
        lengths = _table_lengths(tables, kind, device)
        if kind == "sum":
            width = sum_width_um
        else:
            width = _width(kind, device, load_ff(kind, unit_ff, units, integration_ff),
                           limits[BUDGET_NAMES[kind]], levels_v(kind, input_cm_v), tables, margin)
        sizes[kind] = _switch(device, width, lengths)
    sizes["logic"] = logic(sizes["refp"]["w_um"], sizes["refn"]["w_um"])

    require(check(sizes, unit_ff, units, input_cm_v, tables, limits, integration_ff))
    return sizes


# capacitance

def _per_um(table, device, length_um):
    try:
        sweep = table.sweep(device, length_um, table.vds[0])
    except gmid.GmidError as error:
        raise SwitchError(f"no capacitance of {device} at L = {length_um:g} um: {error}") from None
    return {"on_gate": float(sweep["cgg"][-1]), "off_overlap": float(sweep["cgd"][0]),
            "junction": float(sweep["cdb"][-1])}


def capacitance(sizes, table):
    """Gate and junction capacitance of each switch kind, in fF.

    Taken at the table's lowest Vds, so the junctions are a little above their
    value at the signal levels.
    """
    found = {}
    for kind in KINDS:
        switch = entry(sizes, kind)
        totals = {"on_gate": 0.0, "off_overlap": 0.0, "junction": 0.0}
        for device, length in zip(switch["parts"], switch["l_um"]):
            for name, value in _per_um(table, device, length).items():
                totals[name] += value * switch["w_um"] * FEMTO
        found[kind] = {f"{name}_ff": value for name, value in totals.items()}
    return found


def bottom_plate_ff(sizes, table):
    """Capacitance that the switches hang on one unit's bottom plate in phi2, in fF.

    The input gate is off; of the two reference switches one is on, and half of
    its channel is counted on the plate.
    """
    found = capacitance(sizes, table)
    off = found["input"]["off_overlap_ff"] + found["input"]["junction_ff"]
    references = sum(found[kind]["junction_ff"] + found[kind]["off_overlap_ff"] for kind in ("refp", "refn"))
    channel = max(found["refp"]["on_gate_ff"], found["refn"]["on_gate_ff"]) / 2
    return off + references + channel


def summing_node_ff(sizes, table):
    """Switch capacitance on one side's summing node during φ2.

    The sum switch is on, with its channel and both junctions on the node. The reset
    switch is off and adds its overlap and one junction.
    """
    found = capacitance(sizes, table)
    closed, opened = found["sum"], found["reset"]
    return (closed["on_gate_ff"] + 2 * closed["junction_ff"]
            + opened["off_overlap_ff"] + opened["junction_ff"])

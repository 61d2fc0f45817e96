"""First cut of the OTA from gm/Id tables, and the sizes that the search's variables give."""

import math
from dataclasses import dataclass

import numpy as np

from ..switches import sizing as switch_sizing
from . import requirements as needs
from . import topology

KIT = "sky130_fd_pr__"
IBIAS_A = 20e-6
VDS = 0.4
WORST = "ss_hot"       # slowest corner, high capacitance
COLD = "ss_cold"       # weakest switches
FINGER_GRID_UM = 0.01
MIN_WIDTH_UM = 0.42


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Choice:
    """Device and length of each group, and the fixed ratios of one topology."""
    devices: dict
    input_cm_v: float           # None: from the pair's Vgs at ss -40 C
    switch: tuple
    pair_gm_id: float           # at the worst corner
    branch_ratio: float         # folded branch current over pair current
    cmfb_fraction: float        # share of the top current sources under CMFB
                                # (the sink and tail mirrors differ by up to a third of the branch
                                # current over corners, and the feedback must make that up)
    fold_v: float               # drain-source voltage kept under the cascodes


# The pfet pair of the folded stage takes its input near 0.3 V, so the summing-node
# switches are nfets with 1.6 V of gate drive. The pfet's gm/Id has a hump near 12/V
# at 125 C, so the pair is cut at 10/V there. At L = 0.15 um the pair's own output
# resistance held the gain near 165 V/V at ff 125 C; 0.18 um nearly doubles it.
FOLDED = Choice(
    devices={"pair": ("pfet_01v8", 0.18), "tail": ("pfet_01v8", 0.5), "source": ("pfet_01v8", 0.5),
             "source_cmfb": ("pfet_01v8", 0.5), "bias_p": ("pfet_01v8", 0.5),
             "cmfb_load": ("pfet_01v8", 0.5), "sink": ("nfet_01v8", 1.0), "bias_n": ("nfet_01v8", 1.0),
             "cmfb_tail": ("nfet_01v8", 1.0), "ncas": ("nfet_01v8", 0.5),
             "pcas": ("pfet_01v8_lvt", 0.35), "bias_ncas": ("nfet_01v8", 1.0),
             "bias_pcas": ("pfet_01v8_lvt", 1.0), "cmfb_pair": ("nfet_01v8_lvt", 0.35)},
    input_cm_v=0.3, switch=("nfet_01v8", 0.15), pair_gm_id=10.0, branch_ratio=0.75,
    cmfb_fraction=0.75, fold_v=0.3)

# The nfet pair of the telescopic stage needs about 1 V of input common mode at
# ss -40 C, where only a pfet_01v8_lvt switch conducts, and a wide one.
TELESCOPIC = Choice(
    devices={"pair": ("nfet_01v8_lvt", 0.35), "tail": ("nfet_01v8", 1.0), "source": ("pfet_01v8", 0.5),
             "source_cmfb": ("pfet_01v8", 0.5), "bias_p": ("pfet_01v8", 0.5),
             "cmfb_load": ("pfet_01v8", 0.5), "bias_n": ("nfet_01v8", 1.0),
             "cmfb_tail": ("nfet_01v8", 1.0), "ncas": ("nfet_01v8", 0.5),
             "pcas": ("pfet_01v8_lvt", 0.35), "bias_ncas": ("nfet_01v8", 1.0),
             "bias_pcas": ("pfet_01v8_lvt", 1.0), "cmfb_pair": ("nfet_01v8_lvt", 0.35)},
    input_cm_v=None, switch=("pfet_01v8_lvt", 0.35), pair_gm_id=12.0, branch_ratio=1.0,
    cmfb_fraction=0.75, fold_v=0.2)

CHOICES = {"folded": FOLDED, "telescopic": TELESCOPIC}

# A searched length and the groups that take it. A mirror's devices share their diode's
# length, so the sources, the tail of the folded stage and the trim sources go with the
# pfet bias diode and the feedback load, and the sinks with the nfet reference diode.
LENGTH_GROUPS = {"l_pair": "pair", "l_ncas": "ncas", "l_pcas": "pcas", "l_source": "source", "l_sink": "bias_n"}
LENGTH_FAMILIES = {
    "folded": {"l_pair": ("pair",), "l_ncas": ("ncas",), "l_pcas": ("pcas",),
               "l_source": ("source", "source_cmfb", "bias_p", "cmfb_load", "tail"),
               "l_sink": ("bias_n", "sink", "cmfb_tail")},
    "telescopic": {"l_pair": ("pair",), "l_ncas": ("ncas",), "l_pcas": ("pcas",),
                   "l_source": ("source", "source_cmfb", "bias_p", "cmfb_load"),
                   "l_sink": ("bias_n", "tail", "cmfb_tail")},
}


def lengths(name, variables):
    """Device and length of each group, with the searched lengths in variables."""
    devices = dict(CHOICES[name].devices)
    for key, groups in LENGTH_FAMILIES[name].items():
        if variables.get(key) is not None:
            for group in groups:
                devices[group] = (devices[group][0], variables[key])
    return devices

# gm/Id of the mirrors and cascodes at tt
MIRROR_GM_ID = {"n": 12.0, "p": 10.0}
CASCODE_GM_ID = 12.0

# The trim sources mirror the feedback's diode at this ratio. At 31 the feedback rang for
# 20 ns after a 30 mV common-mode step at ss 125 C; at 4 it settles within 10 ns.
CMFB_RATIO = 4.0

# feedback pair width per uA of its tail
CMFB_PAIR_UM_PER_UA = 20.0 / 30.0

# the sum switch's pole is kept this far beyond the closed loop
SWITCH_POLE_RATIO = 20.0


def _fingered(model, length, width):
    if not math.isfinite(width) or width < MIN_WIDTH_UM:
        raise SizingError(f"{model} at L = {length:g} um needs a width of {width:.3g} um, "
                          f"under the {MIN_WIDTH_UM} um the kit allows")
    nf = topology.fingers(width)
    finger = max(MIN_WIDTH_UM, round(width / nf / FINGER_GRID_UM) * FINGER_GRID_UM)
    return {"model": KIT + model, "w": round(nf * finger, 4), "l": length, "nf": nf}


def _density(table, device, length, gm_id):
    return table.lookup(device, length, gm_id, VDS).id_per_um


def _diode_width(table, device, length, vgs, current):
    """Width at which a diode-connected device carries current at a gate-source voltage."""
    sweep = table.sweep(device, length, max(table.vds))
    id_per_um = float(np.exp(np.interp(vgs, sweep["vgs"], np.log(np.maximum(sweep["id"], 1e-30)))))
    return current / id_per_um


def input_cm(choice, tables):
    if choice.input_cm_v is not None:
        return choice.input_cm_v
    device, length = choice.devices["pair"]
    vgs = tables[COLD].lookup(device, length, choice.pair_gm_id, VDS).vgs
    return round(vgs + choice.fold_v, 2)


def switches(name, requirements, tables, sum_width_um):
    """Every switch of the integrator at this topology's input level; raises over a budget."""
    choice = CHOICES[name]
    return switch_sizing.size(needs.unit_ff(requirements.unit_w_um, requirements.unit_l_um, "high"),
                              requirements.units, input_cm(choice, tables), sum_width_um,
                              list(tables.values()), top_device=choice.switch[0])


def smallest_sum_um(name, requirements, tables):
    """Narrowest sum switch on the switch grid that keeps its time-constant budget."""
    probe = switches(name, requirements, tables, 1000.0)
    probe["sum"] = {**probe["sum"], "w_um": 1.0, "nf": 1}
    found = switch_sizing.check(probe, needs.unit_ff(requirements.unit_w_um, requirements.unit_l_um, "high"),
                                requirements.units, input_cm(CHOICES[name], tables), list(tables.values()))
    worst = max(entry["rc_ns"] / entry["budget_ns"] for entry in found["sum"].values())
    return math.ceil(worst / switch_sizing.GRID_UM) * switch_sizing.GRID_UM


def first_cut(name, requirements, tables):
    """Currents and widths from the equations, at the worst corner's load."""
    choice = CHOICES[name]
    device, length = choice.devices["pair"]
    worst = tables[WORST]
    pair = worst.lookup(device, length, choice.pair_gm_id, VDS)
    level = input_cm(choice, tables)
    cap = "high"

    # the sum switch's pole sits SWITCH_POLE_RATIO beyond the closed loop
    tau = needs.tau_target_ns(requirements)
    series_ff = requirements.cs_ff(cap) * requirements.cint_ff(cap) / (
        requirements.cs_ff(cap) + requirements.cint_ff(cap))
    ohm = tau / SWITCH_POLE_RATIO * 1e-9 / (series_ff * 1e-15)
    resistance = max(table.switch_resistance(choice.switch[0], level) for table in tables.values())
    width_sum = max(resistance / ohm, smallest_sum_um(name, requirements, tables))
    sizes = switches(name, requirements, tables, width_sum)
    switch_ff = switch_sizing.summing_node_ff(sizes, worst)

    # the feedback factor needs the pair's capacitance, so iterate
    input_ff, gm_ms, i_pair, width_pair = 300.0, 0.0, 0.0, 0.0
    for _ in range(4):
        gm_ms = needs.gm_target_ms(requirements, cap, input_ff, switch_ff, output_ff=100.0)
        i_pair = gm_ms * 1e-3 / choice.pair_gm_id
        width_pair = i_pair / pair.id_per_um
        input_ff = width_pair * pair.cgg_per_um * 1e15
    beta, _ = needs.feedback(requirements, cap, input_ff, switch_ff, 100.0)

    return {"i_pair": i_pair, "branch_ratio": choice.branch_ratio, "w_pair": width_pair,
            "w_ncas": None, "w_sum": width_sum,
            "gm_ms": gm_ms, "beta": beta, "input_cm_v": level,
            "sum_floor_um": smallest_sum_um(name, requirements, tables), "switches": sizes}


def design(name, variables, tables):
    """Sizes of every group from the search variables; mirrors and bias diodes follow."""
    choice = CHOICES[name]
    typical = tables["tt"]
    devices = lengths(name, variables)
    i_pair = variables["i_pair"]
    i_branch = variables["branch_ratio"] * i_pair
    fraction = choice.cmfb_fraction
    if name == "telescopic":
        i_branch = i_pair
    i_cmfb = fraction * i_branch / CMFB_RATIO
    density_n = _density(typical, *devices["bias_n"], MIRROR_GM_ID["n"])
    density_p = _density(typical, *devices["bias_p"], MIRROR_GM_ID["p"])
    ncas = typical.lookup(*devices["ncas"], CASCODE_GM_ID, VDS)
    pcas = typical.lookup(*devices["pcas"], CASCODE_GM_ID, VDS)
    width_ncas = variables["w_ncas"] or i_branch / ncas.id_per_um

    widths = {"pair": variables["w_pair"], "ncas": width_ncas,
              "pcas": variables.get("pcas_scale", 1.0) * i_branch / pcas.id_per_um,
              "bias_n": IBIAS_A / density_n, "bias_p": IBIAS_A / density_p,
              "source": (1 - fraction) * i_branch / density_p,
              "source_cmfb": fraction * i_branch / density_p,
              "cmfb_tail": i_cmfb / density_n, "cmfb_load": i_cmfb / density_p,
              "cmfb_pair": CMFB_PAIR_UM_PER_UA * i_cmfb * 1e6}
    if name == "folded":
        widths["tail"] = 2 * i_pair / density_p
        widths["sink"] = (i_pair + i_branch) / density_n
    else:
        widths["tail"] = 2 * i_pair / density_n

    # Each cascode's gate diode leaves fold_v across the device under it. The telescopic
    # stage's nfet diode sits on the tail node, so there fold_v is the pair's.
    widths["bias_ncas"] = _diode_width(typical, *devices["bias_ncas"], choice.fold_v + ncas.vgs, IBIAS_A)
    widths["bias_pcas"] = _diode_width(typical, *devices["bias_pcas"], choice.fold_v + pcas.vgs, IBIAS_A)

    groups = {}
    for group in topology.GROUPS[name]:
        model, length = devices[group]
        groups[group] = _fingered(model, length, widths[group])
    sizes = {kind: dict(entry) for kind, entry in variables["switches"].items()}
    width_sum = max(variables["sum_floor_um"],
                    round(variables["w_sum"] / switch_sizing.GRID_UM) * switch_sizing.GRID_UM)
    sizes["sum"].update(w_um=width_sum, nf=max(1, math.ceil(width_sum / switch_sizing.FINGER_UM)))
    supply = 2 * i_pair + 2 * i_cmfb + 4 * IBIAS_A + (2 * i_branch if name == "folded" else 0)
    currents = {"pair_ua": i_pair * 1e6, "branch_ua": i_branch * 1e6, "cmfb_ua": i_cmfb * 1e6,
                "supply_ua": supply * 1e6}
    return {"topology": name, "input_cm_v": variables["input_cm_v"], "ibias_ua": IBIAS_A * 1e6,
            "currents": {key: round(value, 3) for key, value in currents.items()},
            "device": groups, "switches": sizes}

"""First sizes of the selection logic by logical effort, against the loads it drives."""

import math

from .. import gmid
from . import cells, description

LENGTH_UM = 0.15
DEVICES = {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}
POLARITIES = {"n": "nfet", "p": "pfet"}
UNIT_NFET_UM = 0.42
GRID_UM = 0.01
EFFORT = 4.0
TYPICAL = "tt"
ROUNDS = 50
FEMTO = 1e15

# multiples of the unit widths, nfet and pfet
# Series stacks are doubled. A transmission gate counts as a stack of two with the gate that drives it. The
# latch and the flop end in a plain inverter, so they stay at the unit. The shifter's
# gates mostly drive the junctions of the next stage, which grow with their own
# width, so a wider gate buys little and they keep the mux widths.
STACKS = {"inv": (1, 1), "nand2": (2, 1), "nor2": (1, 2), "xor2": (2, 2), "mux2": (2, 2),
          "encoder_inv": (1, 1), "encoder_nand2": (2, 1), "encoder_nor2": (1, 2),
          "latch": (1, 1), "flop": (1, 1), "shift_mux": (2, 2)}

# inverters sized back from their loads
DRIVERS = ("shift_buffer", "sel_pre", "sel_driver", "pointer_pre", "pointer_driver", "clock_driver")


class SizingError(Exception):
    pass


def sel_load_ff(sizes, source="design/pdwa_logic.toml"):
    value = sizes.get("sel_load_ff") if isinstance(sizes, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"sel_load_ff in {source} is not a positive number: {value!r}")
    return float(value)


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def largest(values):
    """The largest (value, label) pair; a NaN or an empty list raises."""
    found = None
    for value, label in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise SizingError(f"no usable value at {label}, got {value!r}")
        if found is None or value > found[0]:
            found = (value, label)
    if found is None:
        raise SizingError("nothing to compare")
    return found


def grid(width_um):
    return round(round(width_um / GRID_UM) * GRID_UM, 2)


# device figures

def _tables(tables):
    found = list(tables.values()) if isinstance(tables, dict) else list(tables)
    if not found:
        raise SizingError("no corner tables to size with")
    return found


def per_um(tables, device, length_um, quantity):
    """A capacitance per um of width in fF, the largest over the corners.

    Taken with the gate at vdd and at the table's lowest Vds (0.1 V), where the gate
    capacitance is at its largest and the junction is reverse biased by only 0.1 V.
    The largest corner is used because it is a load.
    """
    values = []
    for table in _tables(tables):
        try:
            sweep = table.sweep(device, length_um, table.vds[0])
        except gmid.GmidError as error:
            raise SizingError(f"no {quantity} of {device} at L = {length_um:g} um, "
                              f"corner {table.corner.name}: {error}") from None
        values.append((float(sweep[quantity][-1]) * FEMTO, table.corner.name))
    value, corner = largest(values)
    if not value > 0:
        raise SizingError(f"{quantity} of {device} at L = {length_um:g} um is {value:g} fF/um at corner {corner}")
    return value


def capacitance(tables, length_um=LENGTH_UM):
    """Gate and junction capacitance per um of each polarity, in fF."""
    return {"gate": {polarity: per_um(tables, device, length_um, "cgg") for polarity, device in DEVICES.items()},
            "junction": {polarity: per_um(tables, device, length_um, "cdb")
                         for polarity, device in DEVICES.items()}}


def pfet_ratio(tables, length_um=LENGTH_UM):
    """nfet over pfet on-current per um at the typical corner."""
    typical = [table for table in _tables(tables) if table.corner.process == TYPICAL]
    if len(typical) != 1:
        raise SizingError(f"need exactly one {TYPICAL} corner for the pfet ratio, found {len(typical)}")
    table = typical[0]

    # gate at vdd, Vds at the table's largest (0.8 V), near where an inverter's output crosses
    current = {}
    for polarity, device in DEVICES.items():
        try:
            sweep = table.sweep(device, length_um, table.vds[-1])
        except gmid.GmidError as error:
            raise SizingError(f"no on-current of {device} at L = {length_um:g} um: {error}") from None
        current[polarity] = _positive(float(sweep["id"][-1]), f"on-current of {device} at corner {table.corner.name}")
    return current["nfet"] / current["pfet"]


def unit(ratio):
    return {"nfet": UNIT_NFET_UM, "pfet": grid(UNIT_NFET_UM * _positive(ratio, "pfet ratio"))}


def input_ff(widths, caps):
    return sum(widths[polarity] * caps["gate"][polarity] for polarity in DEVICES)


# sel load

def sel_gates(design, source):
    """Gate widths behind each sel in the switch cell, in um, with their devices and length."""
    switches = design.get("switches") if isinstance(design, dict) else None
    logic = switches.get("logic") if isinstance(switches, dict) else None
    if not isinstance(logic, dict):
        raise SizingError(f"{source} has no [switches.logic] table, so the sel load is not known")
    found = {"l_um": _positive(logic.get("l_um"), f"switches.logic.l_um in {source}")}
    for polarity in DEVICES:
        device = logic.get(polarity)
        if not isinstance(device, str) or not device:
            raise SizingError(f"switches.logic.{polarity} in {source} is not a device name: {device!r}")
        found[polarity] = device

    # sel drives the select inverter and the near input (n1, p1) of the P side's NAND and NOR
    for polarity in DEVICES:
        found[f"{polarity}_um"] = 0.0
    for gate in ("inverter", "nand", "nor"):
        if not isinstance(logic.get(gate), dict):
            raise SizingError(f"{source} has no [switches.logic.{gate}] table")
        for polarity in DEVICES:
            key = f"{polarity}_w_um"
            found[f"{polarity}_um"] += _positive(logic[gate].get(key), f"switches.logic.{gate}.{key} in {source}")
    return found


def sel_ff(gates, tables):
    return sum(gates[f"{polarity}_um"] * per_um(tables, gates[polarity], gates["l_um"], "cgg")
               for polarity in DEVICES)


# loads on the block's nets

def pins_by_net(found):
    nets = {}
    for item in found:
        for pin, net in item.pins:
            nets.setdefault(net, []).append((item, pin))
    return nets


def pin_ff(item, pin, widths, caps):
    """What one pin puts on its net: the gates on it and the channel ends of pass devices."""
    size = widths[item.variant]
    total = 0.0
    for _, polarity, drain, gate, source in item.kind.devices:
        polarity = POLARITIES[polarity]
        ends = (drain == pin) + (source == pin)
        total += size[polarity] * ((gate == pin) * caps["gate"][polarity] + ends * caps["junction"][polarity])
    return total


def net_ff(net, nets, widths, caps, external, driver=None):
    """Capacitance that a driver sees on its net, its own junctions left out.

    A mux's a leg is taken as the conducting one and followed to the next gate.
    Every column of the shifter is alike, so the other leg would give the same.
    """
    total = external.get(net, 0.0)
    for item, pin in nets.get(net, ()):
        if item is driver:
            continue
        total += pin_ff(item, pin, widths, caps)
        if item.kind is cells.MUX2 and pin == "a":
            total += net_ff(item.net("y"), nets, widths, caps, external)
    return total


def driver_widths(load_ff, unit_widths, caps):
    """Inverter that drives load_ff at the stage effort, never below the unit."""
    scale = max(1.0, _positive(load_ff, "driver load") / EFFORT / input_ff(unit_widths, caps))
    return {polarity: grid(width * scale) for polarity, width in unit_widths.items()}


# sizing

def size(design, tables, source="design/ota.toml"):
    tables = _tables(tables)
    for variant in description.VARIANTS:
        if variant not in STACKS and variant not in DRIVERS:
            raise SizingError(f"variant {variant} has no sizing rule")

    caps = capacitance(tables)
    unit_widths = unit(pfet_ratio(tables))
    gates = sel_gates(design, source)
    sel_load = round(sel_ff(gates, tables), 2)

    widths = {variant: {"nfet": grid(UNIT_NFET_UM * stack[0]), "pfet": grid(unit_widths["pfet"] * stack[1])}
              for variant, stack in STACKS.items()}
    widths.update({variant: dict(unit_widths) for variant in DRIVERS})

    # Drivers that load one another (the second clock inverter hangs on the first)
    # are sized in rounds from the unit up until no width moves.
    found = description.instances()
    nets = pins_by_net(found)
    external = {description.sel(index): sel_load for index in range(description.UNITS)}
    for _ in range(ROUNDS):
        loads = {variant: largest((net_ff(net, nets, widths, caps, external, item), net)
                                  for item in found if item.variant == variant for net in item.outputs)[0]
                 for variant in DRIVERS}
        sized = {variant: driver_widths(loads[variant], unit_widths, caps) for variant in DRIVERS}
        if all(sized[variant] == widths[variant] for variant in DRIVERS):
            break
        widths.update(sized)
    else:
        raise SizingError(f"driver widths did not settle in {ROUNDS} rounds")

    figures = {"nfet_gate_ff_per_um": caps["gate"]["nfet"], "pfet_gate_ff_per_um": caps["gate"]["pfet"],
               "nfet_junction_ff_per_um": caps["junction"]["nfet"],
               "pfet_junction_ff_per_um": caps["junction"]["pfet"],
               "unit_inverter_ff": input_ff(unit_widths, caps),
               "sel_nfet_gate_um": gates["nfet_um"], "sel_pfet_gate_um": gates["pfet_um"]}
    figures.update({f"{variant}_ff": loads[variant] for variant in DRIVERS})
    return {"length_um": LENGTH_UM, "nfet": DEVICES["nfet"], "pfet": DEVICES["pfet"], "sel_load_ff": sel_load,
            "loads": {key: round(value, 3) for key, value in figures.items()},
            "cells": {variant: {"nfet_w_um": widths[variant]["nfet"], "pfet_w_um": widths[variant]["pfet"]}
                      for variant in description.VARIANTS}}

"""Schematic of the selection logic: one subcircuit per leaf cell variant, then the block."""

import math

from .. import gmid
from . import cells, description

DEVICES = {"n": ("nfet", "vss"), "p": ("pfet", "vdd")}


class NetlistError(Exception):
    pass


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise NetlistError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _model(sizes, polarity):
    model = sizes.get(polarity)
    if not isinstance(model, str) or not model.startswith(polarity):
        raise NetlistError(f"sizes need a {polarity} device name starting with {polarity!r}, got {model!r}")
    return gmid.PREFIX + model


def widths(sizes, variant):
    """nfet and pfet width of a variant, in um."""
    table = sizes.get("cells") if isinstance(sizes, dict) else None
    if not isinstance(table, dict) or not isinstance(table.get(variant), dict):
        raise NetlistError(f"sizes have no [cells.{variant}] table")
    entry = table[variant]
    return {polarity: _positive(entry.get(f"{polarity}_w_um"), f"cells.{variant}.{polarity}_w_um")
            for polarity in ("nfet", "pfet")}


def parameter(variant, polarity):
    """Name of a width parameter in a parametric netlist."""
    return f"w_{variant}_{polarity}"


def subcircuit(variant, sizes, parametric=()):
    """A variant's subcircuit; the widths of variants in parametric are parameters."""
    kind = cells.kind(description.VARIANTS[variant])
    width = widths(sizes, variant)
    if variant in parametric:
        width = {device: f"{{{parameter(variant, device)}}}" for device in width}
    length = _positive(sizes.get("length_um"), "length_um")
    lines = [f".subckt pdwa_{variant} {' '.join(kind.pins)} vdd vss"]
    for name, polarity, drain, gate, source in kind.devices:
        device, body = DEVICES[polarity]
        lines.append(f"X{name} {drain} {gate} {source} {body} {_model(sizes, device)} "
                     f"w={_text(width[device])} l={length:g}")
    lines.append(f".ends pdwa_{variant}")
    return lines


def _text(value):
    return value if isinstance(value, str) else f"{value:g}"


def netlist(sizes, source="design/pdwa_logic.toml"):
    if not isinstance(sizes, dict):
        raise NetlistError(f"sizes must be a table, got {sizes!r}")
    found = description.instances()
    description.check(found)
    used = [variant for variant in description.VARIANTS if any(item.variant == variant for item in found)]

    lines = [f"* pdwa_logic, written by ticas netlist pdwa_logic from {source}"]
    for variant in used:
        lines += subcircuit(variant, sizes) + [""]

    ports = description.port_order()
    lines.append(".subckt pdwa_logic")
    for start in range(0, len(ports), 8):
        lines.append("+ " + " ".join(ports[start:start + 8]))
    for item in found:
        nets = " ".join(net for _, net in item.pins)
        lines.append(f"X{item.name} {nets} vdd vss pdwa_{item.variant}")
    lines.append(".ends pdwa_logic")
    return "\n".join(lines) + "\n"

"""Wiring capacitance of a net in an extracted netlist, and the join of its parallel fingers."""

import math
import re
from collections import defaultdict

# a net's pieces in a resistive extraction are NET__suffix
PIECE = re.compile(r"__.*$")
VALUE = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ParasiticsError(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix; None when it is not one."""
    match = VALUE.match(text)
    suffix = match.group(2).lower() if match else None
    if suffix not in SCALE:
        return None
    value = float(match.group(1)) * SCALE[suffix]
    return value if math.isfinite(value) else None


def _farads(text, line):
    value = number(text)
    if value is None:
        raise ParasiticsError(f"capacitor value {text!r} not read in: {line}")
    if value < 0:
        raise ParasiticsError(f"negative capacitor value {text!r} in: {line}")
    return value


def capacitors(text):
    """Every capacitor of the netlist as (net, net, F), with pieces joined to their net."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise ParasiticsError(f"capacitor line not read: {line}")
        a, b = (PIECE.sub("", node) for node in fields[1:3])
        found.append((a, b, _farads(fields[3], line)))
    return found


def cell_text(text, cell=None):
    """The lines of one subcircuit; a netlist of several needs the cell named."""
    bodies, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1:
            current = fields[1]
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(line)
    if cell is not None:
        if cell not in bodies:
            raise ParasiticsError(f"no subcircuit {cell!r} in the netlist")
        return "\n".join(bodies[cell])
    if len(bodies) > 1:
        raise ParasiticsError(f"the netlist holds {len(bodies)} subcircuits ({', '.join(bodies)}), name the cell")
    return text


def wiring_ff(text, net, cell=None):
    """Capacitance from the net to each other net in fF; the net's own pieces are left out."""
    table = defaultdict(float)
    seen = False
    for a, b, farads in capacitors(cell_text(text, cell)):
        if net not in (a, b):
            continue
        seen = True
        other = b if a == net else a
        if other != net:
            table[other] += farads * 1e15
    if not seen:
        raise ParasiticsError(f"no capacitance on net {net!r}")
    return dict(table)


def _parameters(fields, line_number, line):
    found = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals or number(value) is None:
            raise ParasiticsError(f"line {line_number}: parameter not read: {line}")
        found[name.lower()] = value
    if "m" in found or "mult" in found:
        raise ParasiticsError(f"line {line_number}: instance already multiplied: {line}")
    return found


def merge_parallel(text):
    """Join instances of one subcircuit on the same nets with the same parameters into one with m.

    Magic writes every finger as an instance of its own. The joined instance also
    sets the kit's mult, which scales its mismatch as the joined gate area.
    """
    counts, names, lines = {}, {}, []
    cells, opened = [0], 0
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields and fields[0].startswith("+") and lines and isinstance(lines[-1], tuple):
            raise ParasiticsError(f"line {line_number}: an instance continued on a further line is not joined: {line}")

        # subcircuit scope
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            opened += 1
            cells.append(opened)
        elif keyword == ".ends":
            if len(cells) == 1:
                raise ParasiticsError(f"line {line_number}: .ends without a subcircuit: {line}")
            cells.pop()

        if not fields or fields[0][0] not in "Xx":
            lines.append(line)
            continue
        if len(fields) < 7 or any("=" in field for field in fields[1:6]):
            raise ParasiticsError(f"line {line_number}: instance not read: {line}")
        _parameters(fields[6:], line_number, line)
        key = (cells[-1], *fields[1:])
        if key not in counts:
            counts[key] = 0
            names[key] = fields[0]
            lines.append(key)
        counts[key] += 1

    if len(cells) > 1:
        raise ParasiticsError("a subcircuit has no .ends")
    if not counts:
        raise ParasiticsError("no instance in the netlist")

    merged = []
    for line in lines:
        if isinstance(line, tuple):
            merged.append(f"{names[line]} {' '.join(line[1:])} m={counts[line]} mult={counts[line]}")
        else:
            merged.append(line)
    return "\n".join(merged) + "\n"

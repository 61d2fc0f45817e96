"""Leaf cells of the selection logic as transistor lists.

A cell kind names its inputs, outputs and devices. A device is (name, kind,
drain, gate, source), kind "n" or "p", on the cell's pins, vdd, vss and the
cell's own inner nets. Every device of a cell takes the cell's nfet or pfet
width, so a size is two widths.
"""

from dataclasses import dataclass


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    inputs: tuple
    outputs: tuple
    devices: tuple

    @property
    def pins(self):
        return self.inputs + self.outputs

    @property
    def inner(self):
        named = set(self.pins) | {"vdd", "vss"}
        found = []
        for _, _, *terminals in self.devices:
            found += [net for net in terminals if net not in named and net not in found]
        return tuple(found)


def _gate(output, source, gate_n, gate_p, name):
    """Transmission gate from source to output, on while gate_n is high and gate_p low."""
    return ((f"{name}n", "n", output, gate_n, source), (f"{name}p", "p", output, gate_p, source))


INVERTER = Kind(("a",), ("y",), (
    ("n", "n", "y", "a", "vss"),
    ("p", "p", "y", "a", "vdd")))

NAND2 = Kind(("a", "b"), ("y",), (
    ("n1", "n", "y", "a", "stack"),
    ("n2", "n", "stack", "b", "vss"),
    ("p1", "p", "y", "a", "vdd"),
    ("p2", "p", "y", "b", "vdd")))

NOR2 = Kind(("a", "b"), ("y",), (
    ("n1", "n", "y", "a", "vss"),
    ("n2", "n", "y", "b", "vss"),
    ("p1", "p", "y", "a", "stack"),
    ("p2", "p", "stack", "b", "vdd")))

# static XOR with its own input inverters: the pull-down conducts for equal
# inputs, the pull-up for unequal ones
XOR2 = Kind(("a", "b"), ("y",), (
    ("na", "n", "ab", "a", "vss"),
    ("pa", "p", "ab", "a", "vdd"),
    ("nb", "n", "bb", "b", "vss"),
    ("pb", "p", "bb", "b", "vdd"),
    ("n1", "n", "y", "a", "low1"),
    ("n2", "n", "low1", "b", "vss"),
    ("n3", "n", "y", "ab", "low2"),
    ("n4", "n", "low2", "bb", "vss"),
    ("p1", "p", "y", "ab", "high1"),
    ("p2", "p", "high1", "b", "vdd"),
    ("p3", "p", "y", "a", "high2"),
    ("p4", "p", "high2", "bb", "vdd")))

# y = b while s is high, a while it is low; s and sb come from outside
MUX2 = Kind(("a", "b", "s", "sb"), ("y",),
            _gate("y", "a", "sb", "s", "ta") + _gate("y", "b", "s", "sb", "tb"))

# transparent while en is high; q is also the node that holds the state
LATCH = Kind(("d", "en", "enb"), ("q",),
             _gate("x", "d", "en", "enb", "ti")
             + (("n1", "n", "xb", "x", "vss"), ("p1", "p", "xb", "x", "vdd"),
                ("n2", "n", "q", "xb", "vss"), ("p2", "p", "q", "xb", "vdd"))
             + _gate("x", "q", "enb", "en", "tf"))

# two latches, the first open while cka is high and the second while ckb is high
FLOP = Kind(("d", "cka", "ckab", "ckb", "ckbb"), ("q",),
            _gate("x1", "d", "cka", "ckab", "ti1")
            + (("n1", "n", "xb1", "x1", "vss"), ("p1", "p", "xb1", "x1", "vdd"),
               ("n2", "n", "m", "xb1", "vss"), ("p2", "p", "m", "xb1", "vdd"))
            + _gate("x1", "m", "ckab", "cka", "tf1")
            + _gate("x2", "m", "ckb", "ckbb", "ti2")
            + (("n3", "n", "xb2", "x2", "vss"), ("p3", "p", "xb2", "x2", "vdd"),
               ("n4", "n", "q", "xb2", "vss"), ("p4", "p", "q", "xb2", "vdd"))
            + _gate("x2", "q", "ckbb", "ckb", "tf2"))

KINDS = {"inv": INVERTER, "nand2": NAND2, "nor2": NOR2, "xor2": XOR2, "mux2": MUX2,
         "latch": LATCH, "flop": FLOP}


def kind(name):
    try:
        return KINDS[name]
    except KeyError:
        raise CellError(f"unknown leaf cell kind {name!r}, expected one of {', '.join(KINDS)}") from None

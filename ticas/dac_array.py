"""Placement plan and schematic of the first-integrator DAC array."""

from dataclasses import dataclass

ROWS = 8
COLUMNS = 8

# Sides alternate in a mirror-symmetric column pattern, so both centroids sit on the
# array's vertical axis. P columns join their top plates at the top edge, N at the bottom.
COLUMN_SIDES = "PNPNNPNP"

# One spare position per side becomes an inner dummy, at the column end away from that
# side's summing bus so that the column strap stays in one piece.
INNER_DUMMIES = {(0, 2): "P", (7, 3): "N"}

PORT_SIDES = {"P": "p", "N": "n"}


@dataclass(frozen=True)
class Unit:
    side: str          # "P", "N" or "" for a dummy
    index: int         # element number within its side, -1 for a dummy
    row: int           # -1 and ROWS are the dummy ring
    column: int

    @property
    def bottom(self):
        if not self.side:
            return "vss"
        return f"bot{PORT_SIDES[self.side]}[{self.index}]"

    @property
    def top(self):
        if not self.side:
            return "vss"
        return f"top{PORT_SIDES[self.side]}"

    @property
    def name(self):
        if not self.side:
            return f"XD_{self.row + 1}_{self.column + 1}"
        return f"XC{self.side}{self.index}"


def units():
    placed = []
    counters = {"P": 0, "N": 0}
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            ring = row in (-1, ROWS) or column in (-1, COLUMNS)
            if ring or (row, column) in INNER_DUMMIES:
                placed.append(Unit("", -1, row, column))
                continue
            side = COLUMN_SIDES[column]
            placed.append(Unit(side, counters[side], row, column))
            counters[side] += 1
    return placed


def active(side):
    return sorted((unit for unit in units() if unit.side == side), key=lambda unit: unit.index)


def ports(units_per_side):
    names = ["topp", "topn"]
    names += [f"botp[{index}]" for index in range(units_per_side)]
    names += [f"botn[{index}]" for index in range(units_per_side)]
    return names + ["vss"]


def netlist(unitcap):
    width = unitcap["width_um"]
    length = unitcap["length_um"]
    per_side = unitcap["units_per_side"]
    placed = units()
    for side in "PN":
        count = sum(1 for unit in placed if unit.side == side)
        if count != per_side:
            raise ValueError(f"plan holds {count} units on side {side}, unitcap asks for {per_side}")

    lines = ["* dac_array, written by ticas netlist dac_array from design/unitcap.toml",
             ".subckt dac_array"]
    port_names = ports(per_side)
    for start in range(0, len(port_names), 8):
        lines.append("+ " + " ".join(port_names[start:start + 8]))
    order = {"P": 0, "N": 1, "": 2}
    for unit in sorted(placed, key=lambda unit: (order[unit.side], unit.index, unit.row, unit.column)):
        lines.append(f"{unit.name} {unit.top} {unit.bottom} sky130_fd_pr__cap_mim_m3_1 "
                     f"W={width:g} L={length:g} MF=1")
    lines.append(".ends dac_array")
    return "\n".join(lines) + "\n"

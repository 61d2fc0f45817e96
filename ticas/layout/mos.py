"""gdstk generator of kit transistors: two-finger units, rows of them and their tie rings."""

from dataclasses import dataclass, field

import gdstk

from .drawing import Drawing, snap

# A unit is an island with one or two fingers, contacted on every column. Gates go
# down to met2 tracks under their row, sources and drains up to met2 tracks over it,
# and a tie stripe runs between rows.

# Kit rules (um)
LICON = 0.17
LICON_PITCH = 0.34              # licon.2
CONTACT_TO_GATE = 0.055         # licon.11
DIFF_AROUND_CONTACT = 0.06      # licon.5c
LI_PAST_CONTACT = 0.08          # li.5
MCON = 0.17
MCON_PITCH = 0.36               # ct.2
VIA = 0.15
VIA2 = 0.2
DIFF_SPACE = 0.27               # difftap.3
IMPLANT_AROUND = 0.125          # nsd.5a, psd.5a
END_CAP = 0.13                  # poly.8

# Drawn dimensions (um)
COLUMN = 0.26                   # met1 over a source or drain column, wide enough for a via
TRACK = 0.3
TRACK_PITCH = 0.6
STRIPE = 0.8                    # met1 and met2 of a tie stripe
TAP = 0.41                      # 0.12 of tap each side of a licon (licon.7)
RING_GAP = 0.5                  # ring side to the first island
TIE_PITCH = 2.0                 # contacts along a tie; denser ones only add nodes to the extracted supply

# Gate contact below the diffusion, relative to its lower edge. The licon keeps
# 0.24 from the diffusion (licon.9 with psd.5a asks 0.235).
STRAP = (-0.46, -0.16)
GATE_CONTACT = (-0.41, -0.24)
GATE_PAD_TOP = -0.18         # met1 over the gate contact, 0.06 past its mcon (m1.5)
NPC = (-0.51, -0.14)

KINDS = {
    "sky130_fd_pr__nfet_01v8": ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
    "sky130_fd_pr__pfet_01v8": ("p", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", True),
}
RAIL = {"n": "vss", "p": "vdd"}
IMPLANT = {"n": "nsdm", "p": "psdm"}
TIE_IMPLANT = {"n": "psdm", "p": "nsdm"}


class LayoutError(Exception):
    pass


def kind(model):
    if model not in KINDS:
        raise LayoutError(f"no drawing for device {model!r}; drawn: {', '.join(KINDS)}")
    return KINDS[model]


@dataclass(frozen=True)
class Unit:
    fingers: int                # 1 or 2
    width: float                # finger width
    length: float
    columns: tuple              # net of each source or drain column, left to right
    gate: str
    device: str = ""            # instance name; empty for a dummy

    def __post_init__(self):
        if self.fingers not in (1, 2) or len(self.columns) != self.fingers + 1:
            raise LayoutError(f"unit of {self.device or 'dummy'}: {self.fingers} fingers "
                              f"with {len(self.columns)} columns")
        if self.width < 2 * DIFF_AROUND_CONTACT + LICON:
            raise LayoutError(f"unit of {self.device or 'dummy'}: finger width {self.width} um "
                              f"holds no contact")


def column_pitch(length):
    return length + 2 * CONTACT_TO_GATE + LICON


def unit_width(fingers, length):
    return 2 * (DIFF_AROUND_CONTACT + LICON) + fingers * column_pitch(length) - LICON


def column_x(unit, index):
    return DIFF_AROUND_CONTACT + LICON / 2 + index * column_pitch(unit.length)


def gate_x(unit, index):
    x0 = column_x(unit, index) + LICON / 2 + CONTACT_TO_GATE
    return x0, x0 + unit.length


def gate_contact_x(unit):
    if unit.fingers == 2:
        return column_x(unit, 1)
    x0, x1 = gate_x(unit, 0)
    return (x0 + x1) / 2


def contacts(width):
    count = int((width - 2 * DIFF_AROUND_CONTACT - LICON) / LICON_PITCH + 1e-9) + 1
    span = (count - 1) * LICON_PITCH + LICON
    start = snap((width - span) / 2 - 0.0024)      # down to the grid, never up
    return start, count, span


@dataclass
class Reach:
    """Where a column or gate stub ends: on a track (with a via) or in a tie stripe."""
    end: float
    via: float = None


def via1(drawing, x, y):
    drawing.box("via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def via2(drawing, x, y):
    drawing.box("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)


def draw_unit(drawing, unit, x, y, columns_reach, gate_reach):
    """Draw one island with its lower left corner at (x, y); the reaches are in absolute y."""
    width = unit_width(unit.fingers, unit.length)
    drawing.box("diff", x, y, x + width, y + unit.width)

    # source and drain columns
    start, count, span = contacts(unit.width)
    mcons = int((span - MCON) / MCON_PITCH + 1e-9) + 1
    mcon_start = start + (span - (mcons - 1) * MCON_PITCH - MCON) / 2
    for index, net in enumerate(unit.columns):
        cx = x + column_x(unit, index)
        for k in range(count):
            cy = y + start + k * LICON_PITCH
            drawing.box("licon1", cx - LICON / 2, cy, cx + LICON / 2, cy + LICON)
        drawing.box("li1", cx - LICON / 2, y + start - LI_PAST_CONTACT,
                    cx + LICON / 2, y + start + span + LI_PAST_CONTACT)
        for k in range(mcons):
            my = y + snap(mcon_start + k * MCON_PITCH)
            drawing.box("mcon", cx - MCON / 2, my, cx + MCON / 2, my + MCON)
        reach = columns_reach[net]
        drawing.box("met1", cx - COLUMN / 2, y + snap(mcon_start) - 0.06, cx + COLUMN / 2, reach.end)
        if reach.via is not None:
            via1(drawing, cx, reach.via)

    # gate fingers, joined below the diffusion
    for index in range(unit.fingers):
        x0, x1 = gate_x(unit, index)
        drawing.box("poly", x + x0, y + STRAP[0], x + x1, y + unit.width + END_CAP)
    gx = x + gate_contact_x(unit)
    if unit.fingers == 2:
        drawing.box("poly", x + gate_x(unit, 0)[0], y + STRAP[0], x + gate_x(unit, 1)[1], y + STRAP[1])
    else:
        half = max(unit.length, LICON + 0.16) / 2      # licon.8a on both sides
        drawing.box("poly", gx - half, y + STRAP[0], gx + half, y + STRAP[1])
    drawing.box("licon1", gx - LICON / 2, y + GATE_CONTACT[0], gx + LICON / 2, y + GATE_CONTACT[1])
    drawing.box("li1", gx - 0.185, y + GATE_CONTACT[0], gx + 0.185, y + GATE_CONTACT[1])
    drawing.box("mcon", gx - MCON / 2, y + GATE_CONTACT[0], gx + MCON / 2, y + GATE_CONTACT[1])
    reach = gate_reach[unit.gate]
    drawing.box("met1", gx - COLUMN / 2, reach.end, gx + COLUMN / 2, y + GATE_PAD_TOP)
    if reach.via is not None:
        via1(drawing, gx, reach.via)


def spread(low, high, size, margin):
    """Lower edges of cuts of one size at TIE_PITCH, centred between low and high."""
    count = int((high - low - margin - size) / TIE_PITCH) + 1
    first = snap(low + (high - low - (count - 1) * TIE_PITCH - size) / 2)
    return [first + k * TIE_PITCH for k in range(count)]


def tie_stripe(drawing, x0, x1, yc):
    """Horizontal tie: tap, li1, met1 and met2, joined by contacts and vias."""
    drawing.box("tap", x0, yc - TAP / 2, x1, yc + TAP / 2)
    drawing.box("li1", x0, yc - 0.145, x1, yc + 0.145)
    for cx in spread(x0, x1, LICON, 0.24):
        drawing.box("licon1", cx, yc - LICON / 2, cx + LICON, yc + LICON / 2)
    for cx in spread(x0, x1, MCON, 0.2):
        drawing.box("mcon", cx, yc - MCON / 2, cx + MCON, yc + MCON / 2)
    drawing.box("met1", x0, yc - STRIPE / 2, x1, yc + STRIPE / 2)
    drawing.box("met2", x0, yc - STRIPE / 2, x1, yc + STRIPE / 2)
    for cx in spread(x0, x1, VIA, 0.3):
        via1(drawing, cx + VIA / 2, yc - 0.2)
        via1(drawing, cx + VIA / 2, yc + 0.2)


def tie_side(drawing, x0, y0, y1):
    """Vertical side of a tie ring, tap and li1 only, between two stripes."""
    drawing.box("tap", x0, y0, x0 + TAP, y1)
    drawing.box("li1", x0 + 0.06, y0, x0 + TAP - 0.06, y1)
    inner0, inner1 = y0 + TAP / 2 + 0.2, y1 - TAP / 2 - 0.2
    for cy in spread(inner0, inner1, LICON, 0.0):
        drawing.box("licon1", x0 + 0.12, cy, x0 + 0.12 + LICON, cy + LICON)


@dataclass
class Track:
    net: str
    y: float
    x0: float                   # extent of its vias
    x1: float

    def draw(self, drawing, x0=None, x1=None):
        left = min(self.x0 - VIA / 2 - 0.1, x0 if x0 is not None else self.x0)
        right = max(self.x1 + VIA / 2 + 0.1, x1 if x1 is not None else self.x1)
        drawing.box("met2", left, self.y - TRACK / 2, right, self.y + TRACK / 2)


@dataclass
class Group:
    """Rows of units inside one tie ring; the rows' units carry absolute x."""
    model: str
    rows: list                  # each a list of (x, Unit), left to right
    track_order: list = None    # per row: (gate nets, column nets), bottom track first
    rail: str = None            # net of the ties, the dummies and the stripes
    tracks: list = field(default_factory=list)
    stripes: list = field(default_factory=list)    # (y centre, x0, x1) of met2
    box: tuple = None           # outer edge of the ring
    row_y: list = field(default_factory=list)      # lower edge of each row's diffusion

    def __post_init__(self):
        if self.rail is None:
            self.rail = RAIL[kind(self.model)[0]]

    def nets(self, row):
        gates = {unit.gate for _, unit in row} - {self.rail}
        columns = {net for _, unit in row for net in unit.columns} - {self.rail}
        return sorted(gates), sorted(columns)


def draw_group(drawing, group, y_bottom):
    """Draw the group upward from y_bottom; returns the y of the ring's top edge."""
    channel, low_threshold = kind(group.model)
    rail = group.rail
    inner0 = min(row[0][0] for row in group.rows)
    inner1 = max(row[-1][0] + unit_width(row[-1][1].fingers, row[-1][1].length) for row in group.rows)
    ring0, ring1 = inner0 - RING_GAP - TAP, inner1 + RING_GAP + TAP

    stripe_y = [y_bottom + STRIPE / 2]
    for index, row in enumerate(group.rows):
        gates, columns = group.track_order[index] if group.track_order else group.nets(row)
        tallest = max(unit.width for _, unit in row)
        ys = stripe_y[-1]
        diff_y = ys + (1.75 + TRACK_PITCH * (len(gates) - 1) if gates else 1.05)
        group.row_y.append(diff_y)
        gate_y = {net: diff_y - 1.0 - TRACK_PITCH * (len(gates) - 1 - k) for k, net in enumerate(gates)}
        column_y = {net: diff_y + tallest + 0.55 + TRACK_PITCH * k for k, net in enumerate(columns)}
        top = max(column_y.values()) + 0.76 if columns else diff_y + tallest + 0.8
        stripe_y.append(top)

        gate_reach = {net: Reach(y - 0.16, y) for net, y in gate_y.items()}
        gate_reach[rail] = Reach(ys + STRIPE / 2 - 0.1)
        column_reach = {net: Reach(y + 0.16, y) for net, y in column_y.items()}
        column_reach[rail] = Reach(top - STRIPE / 2 + 0.1)

        vias = {}
        for x, unit in row:
            draw_unit(drawing, unit, x, diff_y, column_reach, gate_reach)
            for index_column, net in enumerate(unit.columns):
                vias.setdefault(net, []).append(x + column_x(unit, index_column))
            vias.setdefault(unit.gate, []).append(x + gate_contact_x(unit))
        for net, y in list(gate_y.items()) + list(column_y.items()):
            group.tracks.append(Track(net, y, min(vias[net]), max(vias[net])))

        # row implant, gate contact implant, and the low-threshold layer
        first, last = row[0][0], row[-1][0] + unit_width(row[-1][1].fingers, row[-1][1].length)
        drawing.box(IMPLANT[channel], first - IMPLANT_AROUND, diff_y - IMPLANT_AROUND,
                    last + IMPLANT_AROUND, diff_y + tallest + IMPLANT_AROUND)
        drawing.box("npc", first, diff_y + NPC[0], last, diff_y + NPC[1])
        if low_threshold:
            drawing.box("lvtn", ring0 + TAP + 0.1, ys + TAP / 2 + 0.1,
                        ring1 - TAP - 0.1, top - TAP / 2 - 0.1)

    # tie ring
    for yc in stripe_y:
        tie_stripe(drawing, ring0, ring1, yc)
        drawing.box(TIE_IMPLANT[channel], ring0 - IMPLANT_AROUND, yc - TAP / 2 - IMPLANT_AROUND,
                    ring1 + IMPLANT_AROUND, yc + TAP / 2 + IMPLANT_AROUND)
        group.stripes.append((yc, ring0, ring1))
    for x0 in (ring0, ring1 - TAP):
        for low, high in zip(stripe_y, stripe_y[1:]):
            tie_side(drawing, x0, low, high)
        drawing.box(TIE_IMPLANT[channel], x0 - IMPLANT_AROUND, stripe_y[0],
                    x0 + TAP + IMPLANT_AROUND, stripe_y[-1])
    group.box = (ring0, y_bottom, ring1, stripe_y[-1] + STRIPE / 2)
    return group.box[3]


def dummy(model, width, length, rail=None):
    rail = rail or RAIL[kind(model)[0]]
    return Unit(2, width, length, (rail, rail, rail), rail)


def place(units, x0=0.0):
    """Units left to right from x0, one island spacing apart."""
    placed, x = [], x0
    for unit in units:
        placed.append((x, unit))
        x += unit_width(unit.fingers, unit.length) + DIFF_SPACE
    return placed


def finger_width(width, fingers):
    """Finger width on the grid, so the drawn total is within half a grid step a finger."""
    return snap(width / fingers)


def units_of(width, length, fingers, drain, gate, source, name):
    """Two-finger units sharing the outer source columns; an odd finger count adds a one-finger unit."""
    each = finger_width(width, fingers)
    units = [Unit(2, each, length, (source, drain, source), gate, name)] * (fingers // 2)
    if fingers % 2:
        units.append(Unit(1, each, length, (source, drain), gate, name))
    return units


def single(model, width, length, fingers, layer_map, name="device"):
    """One transistor with dummies and its tie ring, pins d g s b on met2."""
    channel, _ = kind(model)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    drawing = Drawing(library.new_cell(name), layer_map)
    units = units_of(width, length, fingers, "d", "g", "s", "M1")
    tallest = max(unit.width for unit in units)
    row = [dummy(model, tallest, length, "b")] + units + [dummy(model, tallest, length, "b")]
    group = Group(model, [place(row)], rail="b")
    draw_group(drawing, group, 0.0)
    ring0, y0, ring1, y1 = group.box
    for track in group.tracks:
        track.draw(drawing, ring0 - 2.0)
        drawing.pin("met2", track.net, ring0 - 2.0, track.y - TRACK / 2, ring0 - 1.4, track.y + TRACK / 2)
    yc = group.stripes[0][0]
    drawing.pin("met2", "b", ring0 + 0.5, yc - STRIPE / 2, ring0 + 1.5, yc + STRIPE / 2)
    if channel == "p":
        drawing.box("nwell", ring0 - 0.4, y0 - 0.2, ring1 + 0.4, y1 + 0.2)
    netlist = (f"* {name}, written by ticas.layout.mos.single\n.subckt {name} d g s b\n"
               f"XM1 d g s b {model} w={width:g} l={length:g} nf={fingers}\n.ends {name}\n")
    return library, netlist

"""gdstk generator of the first-integrator DAC array."""

from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import dac_array, kit
from .layout.drawing import Drawing

# Spacings in um. Values above the kit's minimum carry the rule that sets them.
PLATE_ENCLOSURE = 0.2           # met3 around capm, capm.3 asks 0.14
COLUMN_GAP = 1.6                # capm to capm, so a plate is 1.4 from its neighbour's capm (capm.11, 1.34 in Magic)
SHIELD_GAP = 1.4                # capm to the channel shield (capm.11, capm.2b_a)
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
TRACKS = 4
SHIELD_OVERHANG = 0.5           # shield past the outer tracks, so a wire's fringe ends on vss
BUS_WIDTH = 2.0
BUS_CHANNEL_EXTRA = 2.0         # keeps the met5 bus 1.55 um inside its shield
RAIL_WIDTH = 2.0
PIN_LENGTH = 1.5
LINK_WIDTH = 2.0
PATCH_INSET = 0.3
VIA2 = 0.2
VIA3 = 0.2
VIA3_PITCH = 0.7
VIA3_INSET = 0.3                # patch edge to the first top-plate via3
VIA4 = 0.8
VIA4_LANDING = 0.6              # half side of the met4 landing, via4.4 asks 0.19 around the cut

# Bottom-plate tab, outside capm, that carries the via2 of an active unit or the via3
# that ties a dummy's top plate to its own plate. via2 keeps 0.35 um from capm (capm.8).
TAB = (0.2, 1.2, -0.7)          # x0, x1 from capm's left edge, bottom y
TAB_VIA = (0.6, -0.55)          # lower-left corner of the 0.2 um cut
STUB = (0.5, 0.9)               # met2 stub x0, x1
BRIDGE = (3.0, 4.0)             # a dummy plate's met3 tie to the shield


@dataclass
class Geometry:
    column_pitch: float
    row_y: dict
    channel: dict               # row -> (bottom, top) of the shield below that row

    def x(self, column):
        return column * self.column_pitch


def geometry(side):
    wire_channel = 2 * SHIELD_OVERHANG + (TRACKS - 1) * TRACK_PITCH + TRACK_WIDTH
    bus_channel = wire_channel + BUS_CHANNEL_EXTRA
    row_y = {-1: 0.0}
    channel = {}
    for row in range(0, dac_array.ROWS + 1):
        height = bus_channel if row in (0, dac_array.ROWS) else wire_channel
        shield_bottom = row_y[row - 1] + side + SHIELD_GAP
        channel[row] = (shield_bottom, shield_bottom + height)
        row_y[row] = shield_bottom + height + SHIELD_GAP
    return Geometry(side + COLUMN_GAP, row_y, channel)


def draw_unit(drawing, x, y, side, dummy):
    drawing.box("capm", x, y, x + side, y + side)
    drawing.box("met3", x - PLATE_ENCLOSURE, y - PLATE_ENCLOSURE,
                x + side + PLATE_ENCLOSURE, y + side + PLATE_ENCLOSURE)
    drawing.box("met3", x + TAB[0], y + TAB[2], x + TAB[1], y)
    drawing.box("met4", x + PATCH_INSET, y + PATCH_INSET, x + side - PATCH_INSET, y + side - PATCH_INSET)

    # top-plate contacts
    count = int((side - 2 * PATCH_INSET - 2 * VIA3_INSET - VIA3) // VIA3_PITCH) + 1
    start = (side - (count - 1) * VIA3_PITCH - VIA3) / 2
    for i in range(count):
        for j in range(count):
            vx = x + start + i * VIA3_PITCH
            vy = y + start + j * VIA3_PITCH
            drawing.box("via3", vx, vy, vx + VIA3, vy + VIA3)

    cut_x, cut_y = x + TAB_VIA[0], y + TAB_VIA[1]
    if dummy:
        drawing.box("via3", cut_x, cut_y, cut_x + VIA3, cut_y + VIA3)
        drawing.box("met4", cut_x - 0.1, cut_y - 0.1, cut_x + VIA3 + 0.1, y + PATCH_INSET + 0.1)
    else:
        drawing.box("via2", cut_x, cut_y, cut_x + VIA2, cut_y + VIA2)


def build(unitcap, layer_map):
    side = unitcap["width_um"]
    if unitcap["length_um"] != side:
        raise ValueError("the array is drawn for square units only")
    shape = geometry(side)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("dac_array")
    drawing = Drawing(cell, layer_map)

    placed = dac_array.units()
    left = shape.x(-1) - SHIELD_GAP - RAIL_WIDTH
    right = shape.x(dac_array.COLUMNS) + side + SHIELD_GAP + RAIL_WIDTH
    pin_left = left - PIN_LENGTH - 1.0
    pin_right = right + PIN_LENGTH + 1.0

    for unit in placed:
        x, y = shape.x(unit.column), shape.row_y[unit.row]
        draw_unit(drawing, x, y, side, not unit.side)

    # channel shields and vss rails
    for row, (bottom, top) in shape.channel.items():
        drawing.box("met3", left, bottom, right, top)
    low = shape.channel[0][0]
    high = shape.channel[dac_array.ROWS][1]
    drawing.box("met3", left, low, left + RAIL_WIDTH, high)
    drawing.box("met3", right - RAIL_WIDTH, low, right, high)
    drawing.pin("met3", "vss", left, low, left + RAIL_WIDTH, low + RAIL_WIDTH)

    # dummy plates to the nearest shield
    for unit in placed:
        if unit.side:
            continue
        x, y = shape.x(unit.column), shape.row_y[unit.row]
        if unit.row == -1:
            drawing.box("met3", x + BRIDGE[0], y + side, x + BRIDGE[1], shape.channel[0][0])
        else:
            drawing.box("met3", x + BRIDGE[0], shape.channel[unit.row][1], x + BRIDGE[1], y)

    # bottom plates: stub down to a track, then out to the nearer edge
    half = dac_array.COLUMNS // 2
    for unit in placed:
        if not unit.side:
            continue
        x, y = shape.x(unit.column), shape.row_y[unit.row]
        going_left = unit.column < half
        track = unit.column if going_left else dac_array.COLUMNS - 1 - unit.column
        shield_top = shape.channel[unit.row][1]
        centre = shield_top - SHIELD_OVERHANG - TRACK_WIDTH / 2 - track * TRACK_PITCH
        wire_bottom, wire_top = centre - TRACK_WIDTH / 2, centre + TRACK_WIDTH / 2
        cut_x, cut_y = x + TAB_VIA[0], y + TAB_VIA[1]
        drawing.box("met2", x + STUB[0], wire_bottom, x + STUB[1], cut_y + VIA2 + 0.1)
        if going_left:
            drawing.box("met2", pin_left, wire_bottom, x + STUB[1], wire_top)
            drawing.pin("met2", unit.bottom, pin_left, wire_bottom, pin_left + PIN_LENGTH, wire_top)
        else:
            drawing.box("met2", x + STUB[0], wire_bottom, pin_right, wire_top)
            drawing.pin("met2", unit.bottom, pin_right - PIN_LENGTH, wire_bottom, pin_right, wire_top)

    # top plates: column straps of met4, joined on a met5 bus in the bus channel
    for unit in placed:
        if not unit.side:
            continue
        x, y = shape.x(unit.column), shape.row_y[unit.row]
        link_x0 = x + side / 2 - LINK_WIDTH / 2
        below = sum(shape.channel[unit.row]) / 2
        above = sum(shape.channel[unit.row + 1]) / 2
        drawing.box("met4", link_x0, below, link_x0 + LINK_WIDTH, y + PATCH_INSET + 0.1)
        drawing.box("met4", link_x0, y + side - PATCH_INSET - 0.1, link_x0 + LINK_WIDTH, above)

    buses = {"P": dac_array.ROWS, "N": 0}
    for side_name, row in buses.items():
        centre = sum(shape.channel[row]) / 2
        columns = [column for column, name in enumerate(dac_array.COLUMN_SIDES) if name == side_name]
        for column in columns:
            cx = shape.x(column) + side / 2
            drawing.box("met4", cx - LINK_WIDTH / 2, centre - VIA4_LANDING, cx + LINK_WIDTH / 2, centre + VIA4_LANDING)
            drawing.box("via4", cx - VIA4 / 2, centre - VIA4 / 2, cx + VIA4 / 2, centre + VIA4 / 2)
        x0 = shape.x(columns[0]) + side / 2 - LINK_WIDTH
        x1 = shape.x(columns[-1]) + side / 2 + LINK_WIDTH
        drawing.box("met5", x0, centre - BUS_WIDTH / 2, x1, centre + BUS_WIDTH / 2)
        name = "top" + dac_array.PORT_SIDES[side_name]
        drawing.pin("met5", name, x0, centre - BUS_WIDTH / 2, x0 + 2 * BUS_WIDTH, centre + BUS_WIDTH / 2)

    return library


def write(unitcap, path, kit_name=None):
    layer_map = kit.layers(kit_name or unitcap.get("kit", "sky130A"))
    library = build(unitcap, layer_map)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))

"""gdstk floorplan of the OTA, from the sizes and wiring that its schematic is written from."""

from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import kit
from ..layout import mos
from ..layout.drawing import Drawing, snap
from . import topology

# n-side nets and their p-side partners; a net not listed is its own mirror image
PARTNERS = {"inp": "inn", "foldn": "foldp", "casn": "casp", "outn": "outp", "highn": "highp", "cmt2": "cmt1"}
MIRROR = {**PARTNERS, **{b: a for a, b in PARTNERS.items()}}
RAILS = ("vss", "vdd")

# ring order from the bottom, by device group; nfet rings first, under the well
FLOORPLAN = ("sink", "bias_n", "cmfb_tail", "bias_ncas", "ncas", "cmfb_pair",
             "pcas", "tail", "source", "source_cmfb", "bias_p", "cmfb_load", "pair", "bias_pcas")

ROW_TARGET = 80.0               # widest row wanted, um
CENTRE_BELOW = 8                # fingers under which a device without partner sits in the centre column
RING_GAP = 1.0
WELL_GAP = 2.0
WELL_PAST_RING = 0.3
TRUNK = 0.4
RAIL_TRUNK = 1.6
TRUNK_SPACE = 0.4
MARGIN = 1.0
PIN = 1.0


class LayoutError(Exception):
    pass


def mirror(net):
    return MIRROR.get(net, net)


@dataclass(frozen=True)
class Device:
    name: str
    group: str
    model: str
    width: float
    length: float
    fingers: int
    drain: str
    gate: str
    source: str

    def unit(self, fingers, width, reverse=False):
        columns = (self.source, self.drain, self.source) if fingers == 2 else (self.source, self.drain)
        return mos.Unit(fingers, width, self.length, columns[::-1] if reverse else columns, self.gate, self.name)


def devices(design):
    """The schematic's devices with the sizes of design/ota.toml."""
    wiring = topology.devices(design.get("topology"))
    sizes = design.get("device")
    if not isinstance(sizes, dict):
        raise LayoutError("the design has no [device] tables")
    found = []
    for name, group, drain, gate, source, body in wiring:
        if group not in sizes:
            raise LayoutError(f"device group {group} missing from the design")
        model, width, length, fingers = topology.size(group, sizes[group])
        channel = mos.kind(model)[0]
        if body != mos.RAIL[channel]:
            raise LayoutError(f"{name}: body on {body}, the layout ties it to {mos.RAIL[channel]}")
        found.append(Device(name, group, model, width, length, fingers, drain, gate, source))
    return found


def partner(device, every):
    image = (mirror(device.drain), mirror(device.gate), mirror(device.source))
    for other in every:
        if (other.drain, other.gate, other.source) == image and other.group == device.group:
            return other
    raise LayoutError(f"{device.name} has no mirror image")


def round_to(count, step):
    return max(step, step * round(count / step))


@dataclass
class Ring:
    model: str
    length: float
    rows: list                  # each a list of (x, Unit)
    order: list                 # per row: (gate nets, column nets)


# The units of a ring sit on a grid that is point symmetric for every device and
# mirror symmetric about x = 0 with each device traded for its partner, so pairs and
# mirrors are common centroid and the two halves are mirror images. Devices without
# a partner and with few fingers stand as one-finger units in a centre column.

def ring(members, every):
    """Grid of one model and length: quadrant cells, mirrored, and the centre column."""
    model, length = members[0].model, members[0].length
    paired, centre, quadrant = [], [], []
    seen = set()
    for device in members:
        if device.name in seen:
            continue
        image = partner(device, every)
        seen |= {device.name, image.name}
        if image is not device:
            fingers = round_to(device.fingers, 4)
            width = mos.finger_width(device.width, fingers)
            cells = fingers // 4
            a, b = device.unit(2, width), image.unit(2, width)
            quadrant += [a if k % 2 == 0 else b for k in range(cells)]
            paired.append((a, b))
        elif device.fingers < CENTRE_BELOW:
            width = mos.finger_width(device.width, device.fingers)
            centre.append((device, width))
        else:
            fingers = round_to(device.fingers, 8)
            quadrant += [device.unit(2, mos.finger_width(device.width, fingers))] * (fingers // 8)

    # mirror image of a unit: its partner's unit, or itself
    images = {}
    for a, b in paired:
        images[a], images[b] = b, a

    def image(unit):
        return images.get(unit, unit)

    # a centre slot is a pair of rows, and an odd count leaves its last finger a slot of its own
    slots_needed = sum(-(-device.fingers // 2) for device, _ in centre)
    pitch = mos.unit_width(2, length) + mos.DIFF_SPACE
    rows = max(2, 2 * slots_needed)
    while True:
        half_rows = rows // 2
        half_columns = -(-len(quadrant) // half_rows)
        if 2 * (half_columns + 2) * pitch <= ROW_TARGET or half_columns <= 1:
            break
        rows += 2

    tallest = max([unit.width for unit in quadrant] + [width for _, width in centre] + [0.5])
    blank = mos.dummy(model, tallest, length)
    cells = quadrant + [blank] * (half_rows * half_columns - len(quadrant))
    grid = [[None] * (2 * half_columns) for _ in range(rows)]
    for index, unit in enumerate(cells):
        r, c = divmod(index, half_columns)
        last_row, last_column = rows - 1 - r, 2 * half_columns - 1 - c
        grid[r][c] = unit
        grid[r][last_column] = image(unit)
        grid[last_row][c] = image(unit)
        grid[last_row][last_column] = unit

    # centre column, from the middle rows outward, each device's units point symmetric
    middle = [None] * rows
    slots = [(rows // 2 - 1 - k, rows // 2 + k) for k in range(rows // 2)]
    slot = 0
    for device, width in centre:
        left = device.fingers
        while left > 0:
            upper, lower = slots[slot]
            middle[upper] = device.unit(1, width)
            if left > 1:
                middle[lower] = device.unit(1, width, reverse=True)
            left -= 2
            slot += 1
    if centre:
        rail = mos.RAIL[mos.kind(model)[0]]
        for r in range(rows):
            middle[r] = middle[r] or mos.Unit(1, tallest, length, (rail, rail), rail)

    placed = []
    for r in range(rows):
        placed.append(place_row(grid[r], middle[r] if centre else None, model, length))

    # tracks of the lower half in the mirrored order of the upper half, so partners share positions
    probe = mos.Group(model, placed)
    order = [probe.nets(row) for row in placed]
    for r in range(rows // 2, rows):
        order[r] = tuple(follow([mirror(net) for net in upper], own)
                         for upper, own in zip(order[rows - 1 - r], order[r]))
    return Ring(model, length, placed, order)


def follow(wanted, own):
    return [net for net in wanted if net in own] + sorted(set(own) - set(wanted))


def place_row(cells, centre, model, length):
    """Units of a row about x = 0, with a dummy at each end."""
    two = mos.unit_width(2, length)
    half = len(cells) // 2
    if centre is not None:
        inner = mos.unit_width(1, length) / 2 + mos.DIFF_SPACE
    else:
        inner = mos.DIFF_SPACE / 2
    tallest = max(unit.width for unit in cells + ([centre] if centre else []))
    left = []
    x = -inner
    for unit in reversed([mos.dummy(model, tallest, length)] + cells[:half]):
        x -= two
        left.append((snap(x), unit))
        x -= mos.DIFF_SPACE
    right = []
    x = inner
    for unit in cells[half:] + [mos.dummy(model, tallest, length)]:
        right.append((snap(x), unit))
        x += two + mos.DIFF_SPACE
    middle = [(snap(-mos.unit_width(1, length) / 2), centre)] if centre is not None else []
    return list(reversed(left)) + middle + right


def rings(design):
    every = devices(design)
    keys = {}
    for device in every:
        keys.setdefault((device.model, device.length), []).append(device)

    def rank(key):
        members = keys[key]
        first = min(FLOORPLAN.index(device.group) if device.group in FLOORPLAN else len(FLOORPLAN)
                    for device in members)
        return (mos.kind(key[0])[0] == "p", first)

    return [ring(keys[key], every) for key in sorted(keys, key=rank)]


def trunk_sides(nets):
    """x offsets from the margin for each side; the right side mirrors the left."""
    left = [net for net in RAILS if net in nets]
    left += sorted(net for net in nets - set(RAILS) if net not in MIRROR or net in PARTNERS)
    offsets, x = {}, 0.0
    for net in left:
        width = RAIL_TRUNK if net in RAILS else TRUNK
        offsets[net] = (x + width / 2, width)
        x += width + TRUNK_SPACE
    return offsets


def build(design, layer_map, name="ota"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    drawing = Drawing(library.new_cell(name), layer_map)

    groups, y = [], 0.0
    well = None
    for plan in rings(design):
        channel = mos.kind(plan.model)[0]
        if channel == "p" and well is None:
            y += WELL_GAP if groups else 0.0
            well = y
        group = mos.Group(plan.model, plan.rows, plan.order)
        y = mos.draw_group(drawing, group, y) + RING_GAP
        groups.append(group)
    boxes = [group.box for group in groups]
    if well is not None:
        pgroups = [group.box for group in groups if mos.kind(group.model)[0] == "p"]
        drawing.box("nwell", min(b[0] for b in pgroups) - WELL_PAST_RING, well - WELL_PAST_RING,
                    max(b[2] for b in pgroups) + WELL_PAST_RING, max(b[3] for b in pgroups) + WELL_PAST_RING)

    # trunks on met3 in both margins
    nets = {track.net for group in groups for track in group.tracks} | {group.rail for group in groups}
    offsets = trunk_sides(nets)
    edge = max(max(abs(b[0]), abs(b[2])) for b in boxes) + MARGIN
    trunk_x = {}
    for net, (offset, width) in offsets.items():
        trunk_x.setdefault(net, []).append((-(edge + offset), width))
        trunk_x.setdefault(mirror(net), []).append((edge + offset, width))
    spans = {}

    for group in groups:
        for track in group.tracks:
            xs = [x for x, _ in trunk_x[track.net]]
            track.draw(drawing, min(xs) - 0.3, max(xs) + 0.3)
            for x in xs:
                mos.via2(drawing, x, track.y)
                spans.setdefault(track.net, []).append(track.y)
        for yc, _, _ in group.stripes:
            xs = [x for x, _ in trunk_x[group.rail]]
            drawing.box("met2", min(xs) - RAIL_TRUNK / 2, yc - mos.STRIPE / 2,
                        max(xs) + RAIL_TRUNK / 2, yc + mos.STRIPE / 2)
            for x in xs:
                for dx in (-0.5, 0.0, 0.5):
                    for dy in (-0.2, 0.2):
                        mos.via2(drawing, x + dx, yc + dy)
            spans.setdefault(group.rail, []).append(yc)

    # trunks span their tracks; a port's trunk runs on to its pin, on the left unless only on the right
    for net, entries in trunk_x.items():
        if net not in spans:
            continue
        low, high = min(spans[net]) - 0.6, max(spans[net]) + 0.6
        if net in topology.PORTS:
            high += PIN
        for x, width in entries:
            drawing.box("met3", x - width / 2, low, x + width / 2, high)
        if net in topology.PORTS:
            x, width = entries[0]
            drawing.pin("met3", net, x - width / 2, high - PIN, x + width / 2, high)
    missing = [port for port in topology.PORTS if port not in spans]
    if missing:
        raise LayoutError(f"ports not drawn: {', '.join(missing)}")
    return library, groups


def write(design, path, kit_name="sky130A"):
    """Build the whole cell first, so a bad design leaves no GDS behind."""
    library, _ = build(design, kit.layers(kit_name))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))

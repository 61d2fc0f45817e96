"""Contacts, vias and strap squares of the OTA's source and drain terminals, from the layout generator.

Run from the project root:
    python3 doc/ota_contacts.py
It draws the committed design/ota.toml as `ticas draw ota` does, counts for each device
group the cuts and the met1 and met2 squares from its fingers to the met3 trunks, and
prints a Markdown table of the series resistance of each terminal with all its fingers
in parallel, from the kit's sheet and contact resistances, and the met3 trunks apart.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ticas import kit, tomlfile  # noqa: E402
from ticas.layout import mos  # noqa: E402
from ticas.ota import layout, topology  # noqa: E402

DESIGN = Path("design/ota.toml")
KIT = "sky130A"

# ngspice rescap names for each figure, and Magic's extraction lines for the same
RESCAP = {"licon_n": "rcn", "licon_p": "rcp", "li1": "rl1", "mcon": "rcl1", "met1": "rm1",
          "via": "rcvia", "met2": "rm2", "via2": "rcvia2", "met3": "rm3"}
MAGIC = {"licon_n": ("contact", "ndc,nsc"), "licon_p": ("contact", "pdc,psc"), "li1": ("resist", "(allli)/locali"),
         "mcon": ("contact", "mcon"), "met1": ("resist", "(allm1)/metal1"), "via": ("contact", "m2c"),
         "met2": ("resist", "(allm2)/metal2"), "via2": ("contact", "m3c"), "met3": ("resist", "(allm3)/metal3")}
MODEL_NRS_UM = 0.14             # the kit wrappers' nrd and nrs default, 0.14/w


def rescap_figures(root):
    path = root / "libs.tech/combined/rescap/res_typical__cap_typical.spice"
    text = path.read_text()
    found = {}
    for key, name in RESCAP.items():
        match = re.search(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            sys.exit(f"{name} not found in {path}")
        found[key] = float(match[1])
    return found, path


def magic_figures(root):
    """The default extraction style's values, in ohms per square or per cut."""
    path = root / "libs.tech/magic/sky130A.tech"
    text = path.read_text()
    block = re.search(r"^\s*variants \(\),\(orig\),\(si\)\s*$(.*?)^\s*variants ", text, re.MULTILINE | re.DOTALL)
    found = {}
    for key, (kind, types) in MAGIC.items():
        match = re.search(rf"^\s*{kind}\s+{re.escape(types)}\s+(\d+)", block[1], re.MULTILINE)
        if not match:
            sys.exit(f"{kind} {types} not found in {path}")
        found[key] = int(match[1]) / 1000
    return found, path


def model_rsh(root, model):
    """The wrapper's rsh expression a*nf/w + b, which with nrs = 0.14/w is the model's own series resistance."""
    path = root / "libs.tech/combined/continuous/models_fet.spice"
    text = path.read_text()
    start = re.search(rf"^\.subckt\s+{model}\s+d g s b", text, re.MULTILINE)
    match = re.compile(r"swx_nrds\s*=\s*\{\s*([0-9.]+)\*nf/w\+([0-9.]+)\s*\}").search(text, start.end())
    return float(match[1]), float(match[2]), path


def ladder(positions, ends, weights):
    """Mean voltage of the feeds of a met2 track per amp, in squares of the track.

    The feeds draw fixed shares of the current (weights) at positions along a track that
    is held at the trunk x of one end or both, so this is the series squares the terminal sees.
    """
    total = 0.0
    if len(ends) == 1:
        distance = [abs(x - ends[0]) for x in positions]
        for a, wa in zip(distance, weights):
            for b, wb in zip(distance, weights):
                total += wa * wb * min(a, b)
    else:
        left, right = min(ends), max(ends)
        span = right - left
        for xa, wa in zip(positions, weights):
            for xb, wb in zip(positions, weights):
                low, high = sorted((xa - left, xb - left))
                total += wa * wb * low * (span - high) / span
    return total / mos.TRACK


def via2_places(library):
    cell = library.top_level()[0]
    number, datatype = kit.layers(KIT)[("via2", "drawing")]
    places = defaultdict(list)
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            places[round((y0 + y1) / 2, 3)].append(round((x0 + x1) / 2, 3))
    return places


def terminals(design):
    """Per (group, instance, terminal): its columns as (x, fingers, width, met1 length, track y or None, row)."""
    wiring = {row[0]: row for row in topology.devices(design["topology"])}
    library, groups = layout.build(design, kit.layers(KIT))
    found = defaultdict(list)
    for group in groups:
        for index, row in enumerate(group.rows):
            diff_y = group.row_y[index]
            top = group.stripes[index + 1][0]
            tracks = {track.net: track.y for track in group.tracks if diff_y < track.y < top}
            for x, unit in row:
                if not unit.device:
                    continue
                instance, name, drain, _, source, _ = wiring[unit.device]
                start, licons, span = mos.contacts(unit.width)
                mcons = int((span - mos.MCON) / mos.MCON_PITCH + 1e-9) + 1
                for column, net in enumerate(unit.columns):
                    terminal = "drain" if net == drain else "source"
                    fingers = 2 if unit.fingers == 2 and column == 1 else 1
                    track = tracks.get(net)
                    end = track + 0.16 if track is not None else top - mos.STRIPE / 2 + 0.1
                    bottom = diff_y + start + (span - (mcons - 1) * mos.MCON_PITCH - mos.MCON) / 2 - 0.06
                    found[name, instance, terminal, net].append(
                        dict(x=x + mos.column_x(unit, column), fingers=fingers, width=unit.width, licons=licons,
                             mcons=mcons, met1=end - bottom, above=end - (diff_y + start + span),
                             span=span, track=track, row=(id(group), index), rail=track is None,
                             stripe=top, ring=group.box))
    return found, via2_places(library), groups


def column_ohms(column, sheet, contact):
    """Licons, and then li1, mcons, the met1 column and its via, of one source or drain column.

    li1 carries a licon's current at most half an mcon pitch to its mcon. The met1 column
    takes the current along the contacts, so that part counts a third of its length.
    """
    li1_squares = mos.MCON_PITCH / 4 / mos.LICON / column["mcons"]
    met1_squares = (column["above"] + column["span"] / 3) / mos.COLUMN
    via = 0.0 if column["rail"] else sheet["via"]
    return (contact / column["licons"],
            sheet["li1"] * li1_squares + sheet["mcon"] / column["mcons"] + sheet["met1"] * met1_squares + via)


def terminal_ohms(columns, places, groups, sheet, channel):
    """Series resistance of one terminal, all fingers in parallel, split by layer."""
    contact = sheet["licon_p"] if channel == "p" else sheet["licon_n"]
    fingers = sum(column["fingers"] for column in columns)
    shares = [column["fingers"] / fingers for column in columns]
    each = [column_ohms(column, sheet, contact) for column in columns]
    parts = dict(licon=sum(share ** 2 * licon for share, (licon, _) in zip(shares, each)),
                 column=sum(share ** 2 * strap for share, (_, strap) in zip(shares, each)))

    # met2 tracks, or the tie stripes of a rail terminal, to the met3 trunks
    rows = defaultdict(list)
    for share, column in zip(shares, columns):
        rows[column["row"], column["track"] if not column["rail"] else column["stripe"]].append((column, share))
    strap, cuts, lengths = 0.0, 0.0, []
    for (_, y), members in rows.items():
        ring0, _, ring1, _ = members[0][0]["ring"]
        if members[0][0]["rail"]:
            # a stripe's via2 sit 0.2 um above and below its centre line
            ends = places[round(y - 0.2, 3)] + places[round(y + 0.2, 3)]
            ends = [min(ends), max(ends)]
            width, per_end = mos.STRIPE, 6
            # met1 and met2 of a stripe in parallel
            squares = ladder([c["x"] for c, _ in members], ends, [s for _, s in members]) * mos.TRACK / width / 2
        else:
            ends = places[round(y, 3)]
            ends = [x for x in ends if abs(x) > ring1]
            width, per_end = mos.TRACK, 1
            squares = ladder([c["x"] for c, _ in members], ends, [s for _, s in members])
        share = sum(s for _, s in members)
        strap += sheet["met2"] * squares
        cuts += share ** 2 * sheet["via2"] / per_end / len(ends)
        lengths.append(max(abs(c["x"] - e) for c, _ in members for e in ends))
    parts.update(strap=strap, via2=cuts)
    return fingers, parts, rows, lengths


def trunks(groups, sheet):
    """met3 trunk of each net: width, the span of its tracks or stripes, and its end-to-end resistance."""
    found = defaultdict(list)
    for group in groups:
        for track in group.tracks:
            found[track.net].append(track.y)
        found[group.rail] += [y for y, _, _ in group.stripes]
    rows = []
    for net, ys in sorted(found.items()):
        width = layout.RAIL_TRUNK if net in layout.RAILS else layout.TRUNK
        span = max(ys) - min(ys) + (layout.PIN if net in topology.PORTS else 0.0)
        sides = 2 if net in layout.RAILS or net not in layout.MIRROR else 1
        rows.append((net, width, span, sides, sheet["met3"] * span / width / sides))
    return rows


def main():
    root = kit.kit_root(KIT)
    sheet, rescap = rescap_figures(root)
    magic, tech = magic_figures(root)
    design = tomlfile.read(DESIGN)
    found, places, groups = terminals(design)
    models = {row[0]: topology.size(row[1], design["device"][row[1]])[0] for row in topology.devices(design["topology"])}

    print(f"Kit figures (ohm per square or per cut): {rescap} (used) and {tech} (Magic's default extraction style)\n")
    print("| figure | " + " | ".join(RESCAP) + " |")
    print("|---|" + "---|" * len(RESCAP))
    print("| ngspice rescap | " + " | ".join(f"{sheet[key]:g}" for key in RESCAP) + " |")
    print("| Magic tech | " + " | ".join(f"{magic[key]:g}" for key in RESCAP) + " |\n")

    print(f"Source and drain terminals of {DESIGN}, drawn by ticas.ota.layout, to the met3 trunks "
          "(ohms, all fingers in parallel). The model column is the kit's own rsh*nrs of the fingers "
          f"in parallel ({root / 'libs.tech/combined/continuous/models_fet.spice'}), which every simulation already holds.\n")
    print("| group | device | terminal | net | fingers | columns | licon/column | mcon/column | via/column | "
          "met1 column (um x 0.26) | met2 to trunk (rows, longest um x width) | via2 | "
          "licon | li1, mcon, met1, via | met2 | via2 | total | model |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    order = {name: index for index, name in enumerate(topology.GROUPS[design["topology"]])}
    for key in sorted(found, key=lambda key: (order[key[0]], key[1], key[2])):
        group, instance, terminal, net = key
        columns = found[key]
        channel = mos.kind(models[instance])[0]
        fingers, parts, rows, lengths = terminal_ohms(columns, places, groups, sheet, channel)
        a, b, _ = model_rsh(root, models[instance])
        width = columns[0]["width"]
        model = (a / width + b) * MODEL_NRS_UM / width / fingers
        licons = sorted({c["licons"] for c in columns})
        mcons = sorted({c["mcons"] for c in columns})
        vias = "0 (stripe)" if columns[0]["rail"] else "1"
        strap = (f"{len(rows)} stripes, {max(lengths):.1f} x 0.8 (met1 and met2)" if columns[0]["rail"]
                 else f"{len(rows)}, {max(lengths):.1f} x {mos.TRACK:g}")
        cut = "6 a stripe end" if columns[0]["rail"] else "1 a track end"
        met1 = max(c["met1"] for c in columns)
        total = sum(parts.values())
        print(f"| {group} | {instance} | {terminal} | {net} | {fingers} | {len(columns)} | "
              f"{'/'.join(map(str, licons))} | {'/'.join(map(str, mcons))} | {vias} | {met1:.2f} | {strap} | {cut} | "
              f"{parts['licon']:.3f} | {parts['column']:.3f} | {parts['strap']:.3f} | {parts['via2']:.3f} | {total:.3f} | {model:.3f} |")

    print("\nmet3 trunks, from the lowest to the highest track or tie stripe of each net (to the pin for a port), "
          "and the end-to-end resistance of its trunks in parallel:\n")
    print("| net | width (um) | span (um) | trunks | end to end (ohm) |")
    print("|---|---|---|---|---|")
    for net, width, span, sides, ohms in trunks(groups, sheet):
        print(f"| {net} | {width:g} | {span:.1f} | {sides} | {ohms:.2f} |")


if __name__ == "__main__":
    main()

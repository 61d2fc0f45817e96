"""Implant enclosure of diffusion and tap (nsd/psd.5a and 5b), which sign-off's DRC does not flag."""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit

# The kit's KLayout deck (sky130A.lydrc, n/psdm.5a and 5b) gives 0.125 um for diff and tap
# alike, but in its FEOL section, which sign-off runs switched off.
ENCLOSURE_UM = 0.125

GDS_HEADER = b"\x00\x06\x00\x02"
IMPLANTS = {"nsdm": "nsd", "psdm": "psd"}
RULES = {"diff": "5a", "tap": "5b"}


class ImplantError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    x_um: float
    y_um: float
    text: str

    def __str__(self):
        return f"{self.rule} {self.layer} at ({self.x_um:.3f}, {self.y_um:.3f}) um: {self.text}"


def _top_cell(layout, path, cell):
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise ImplantError(f"{path} has no cell {cell!r}")
        return found
    tops = layout.top_cells()
    if not tops:
        raise ImplantError(f"{path} holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise ImplantError(f"{path} holds {len(tops)} top cells ({names}), name the one to check")
    return tops[0]


def _read(path, cell):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise ImplantError(f"cannot read {path}: {error.strerror}") from None

    # KLayout guesses the format from the contents, so check for a GDS header first to
    # keep a stray text or OASIS file from being read as something else.
    if header != GDS_HEADER:
        raise ImplantError(f"{path} is not a GDS file")
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    options.warn_level = 0  # a damaged file is reported once, by the error below
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise ImplantError(f"cannot read {path}: {error}") from None
    return layout, _top_cell(layout, path, cell)


def _flat(layout, top, name, table):
    if (name, "drawing") not in table:
        raise kit.KitError(f"layer {name}.drawing is missing from the kit's layer map")
    index = layout.find_layer(*table[(name, "drawing")])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _by_implant(shapes, nsdm, psdm):
    # Touching an implant along an edge does not dope the shape, so only overlap counts.
    groups = {
        "nsdm": shapes.overlapping(nsdm).not_overlapping(psdm),
        "psdm": shapes.overlapping(psdm).not_overlapping(nsdm),
    }
    for polygon in shapes.overlapping(nsdm).overlapping(psdm).each():
        single = db.Region(polygon)
        implant = "nsdm" if (single & nsdm).area() >= (single & psdm).area() else "psdm"
        groups[implant].insert(polygon)
    return groups


def _centre(box, dbu):
    return round(box.center().x * dbu, 4), round(box.center().y * dbu, 4)


def _check_layer(name, shapes, butting, nsdm, psdm, dbu):
    found = []
    implants = nsdm + psdm
    distance = round(ENCLOSURE_UM / dbu)

    # shapes with no implant
    for polygon in shapes.not_overlapping(implants).each():
        found.append(Violation(f"nsd/psd.{RULES[name]}", name, *_centre(polygon.bbox(), dbu),
                               f"no nsdm or psdm over {name}"))

    for implant, group in _by_implant(shapes, nsdm, psdm).items():
        rule = f"{IMPLANTS[implant]}.{RULES[name]}"

        # parts outside every implant
        for polygon in (group - implants).each():
            found.append(Violation(rule, name, *_centre(polygon.bbox(), dbu),
                                   f"{name} reaches outside {implant}"))

        # The union of both implants is measured, as the kit does. An edge where diff butts
        # tap is exempt, because there the implant changes from one kind to the other.
        pairs = implants.enclosing_check(group, distance, False, db.Metrics.Euclidian)
        for pair in pairs.each():
            if db.Edges(pair.second).outside_part(butting).is_empty():
                continue
            found.append(Violation(rule, name, *_centre(pair.bbox(), dbu),
                                   f"{implant} encloses {name} by {pair.distance() * dbu:.3f} um, "
                                   f"{ENCLOSURE_UM} needed"))
    return found


def check(path, cell=None):
    table = kit.layers()
    layout, top = _read(path, cell)
    dbu = layout.dbu
    diff, tap, nsdm, psdm = (_flat(layout, top, name, table) for name in ("diff", "tap", "nsdm", "psdm"))

    # A cell with neither layer, such as one read with a wrong layer map, would pass unseen.
    if diff.is_empty() and tap.is_empty():
        raise ImplantError(f"{path}: cell {top.name} has no diffusion or tap to check")

    margin = round(ENCLOSURE_UM / dbu)

    found = (_check_layer("diff", diff, tap.sized(margin), nsdm, psdm, dbu)
             + _check_layer("tap", tap, diff.sized(margin), nsdm, psdm, dbu))
    return sorted(found, key=lambda violation: (violation.rule, violation.layer, violation.x_um, violation.y_um))

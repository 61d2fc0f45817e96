import re
from collections import Counter
from pathlib import Path

import gdstk
import numpy
import pytest

from ticas import dac_array, dac_layout, kit, tomlfile

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def unitcap():
    return tomlfile.read(ROOT / "design/unitcap.toml")


@pytest.fixture(scope="module")
def layout(unitcap):
    library = dac_layout.build(unitcap, kit.layers("sky130A"))
    return library.top_level()[0]


def test_netlist_instances_and_ports(unitcap):
    text = dac_array.netlist(unitcap)
    header = re.search(r"\.subckt dac_array\n((?:\+.*\n)+)", text).group(1)
    ports = header.replace("+", " ").split()
    assert ports == dac_array.ports(31)

    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 100
    bottoms = Counter(device[2] for device in devices)
    tops = Counter(device[1] for device in devices)
    assert tops == {"topp": 31, "topn": 31, "vss": 38}
    assert all(bottoms[f"bot{side}[{index}]"] == 1 for side in "pn" for index in range(31))
    assert all(device[3] == "sky130_fd_pr__cap_mim_m3_1" and "W=7" in device and "L=7" in device
               for device in devices)
    assert all(device[2] == "vss" for device in devices if device[1] == "vss")


def test_netlist_refuses_a_count_that_the_plan_does_not_hold(unitcap):
    with pytest.raises(ValueError, match="31"):
        dac_array.netlist(dict(unitcap, units_per_side=30))


def test_sides_share_the_centroid():
    centre = ((dac_array.ROWS - 1) / 2, (dac_array.COLUMNS - 1) / 2)
    for side in "PN":
        positions = numpy.array([(unit.row, unit.column) for unit in dac_array.active(side)])
        assert len(positions) == 31
        assert abs(positions[:, 1].mean() - centre[1]) < 0.1
        assert abs(positions[:, 0].mean() - centre[0]) < 0.15


def test_ring_is_whole():
    dummies = {(unit.row, unit.column) for unit in dac_array.units() if not unit.side}
    ring = {(row, column) for row in range(-1, dac_array.ROWS + 1) for column in range(-1, dac_array.COLUMNS + 1)
            if row in (-1, dac_array.ROWS) or column in (-1, dac_array.COLUMNS)}
    assert ring <= dummies
    assert len(dummies - ring) == 2


def local_shapes(cell, x, y, side, margin):
    window = gdstk.rectangle((x - margin, y - margin), (x + side + margin, y + side + margin))
    shapes = []
    for polygon in cell.polygons:
        if polygon.layer == 72:
            continue
        for piece in gdstk.boolean(polygon, window, "and", precision=1e-4):
            points = numpy.round(piece.points - (x, y), 3)
            shapes.append((polygon.layer, polygon.datatype, tuple(sorted(map(tuple, points)))))
    return sorted(shapes)


def test_every_active_unit_has_the_same_surroundings(unitcap, layout):
    # The window reaches past the plate into both gaps to the shields, where a unit's
    # stub and its column strap cross. Everything coupling to a unit's plate lies in it.
    side = unitcap["width_um"]
    shape = dac_layout.geometry(side)
    margin = dac_layout.SHIELD_GAP + 0.5
    seen = {}
    for unit in dac_array.units():
        if unit.side:
            key = local_shapes(layout, shape.x(unit.column), shape.row_y[unit.row], side, margin)
            seen.setdefault(tuple(key), []).append(unit.name)
    assert len(seen) == 1, [names[:3] for names in seen.values()]


def test_every_bottom_port_is_labelled_once(layout):
    labels = Counter(label.text for label in layout.labels)
    expected = dac_array.ports(31)
    assert set(labels) == set(expected)
    assert all(count == 1 for count in labels.values())


@pytest.mark.parametrize("command", ["netlist", "draw"])
def test_views_refuse_a_missing_unitcap(tmp_path, command, capsys):
    from ticas import cli
    out = tmp_path / "view"
    assert cli.main([command, "dac_array", "--unitcap", str(tmp_path / "none.toml"), "--out", str(out)]) == 1
    assert not out.exists()
    assert "missing" in capsys.readouterr().err


def test_layout_refuses_a_rectangular_unit(unitcap):
    with pytest.raises(ValueError, match="square"):
        dac_layout.build(dict(unitcap, length_um=7.5), kit.layers("sky130A"))

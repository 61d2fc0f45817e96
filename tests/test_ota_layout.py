import copy
import subprocess
import sys
from pathlib import Path

import pytest

from ticas import kit, tomlfile
from ticas.layout import mos
from ticas.ota import layout, topology

ROOT = Path(__file__).resolve().parents[1]
GRID = 0.005
PARTNERS = [("Mpair_p", "Mpair_n"), ("Msink_n", "Msink_p"), ("Mncas_n", "Mncas_p"), ("Mpcas_n", "Mpcas_p"),
            ("Msource_n", "Msource_p"), ("Mtrim_n", "Mtrim_p"), ("Mcm_outp", "Mcm_outn"),
            ("Mcm_ref1", "Mcm_ref2"), ("Mcm_tail1", "Mcm_tail2")]


@pytest.fixture(scope="module")
def design():
    return tomlfile.read(ROOT / "design" / "ota.toml")


@pytest.fixture(scope="module")
def units(design):
    return drawn_units(design)


def drawn_units(design):
    """(x, y, unit) of every drawn unit, dummies included, with y the row's lower diffusion edge."""
    _, groups = layout.build(design, kit.layers())
    return [(x, y, unit) for group in groups for row, y in zip(group.rows, group.row_y) for x, unit in row]


def span(unit):
    return mos.unit_width(unit.fingers, unit.length)


def drawn_width(units, device):
    return sum(unit.fingers * unit.width for _, _, unit in units if unit.device == device)


def centroid(units, device):
    weighted = [(unit.fingers * unit.width, x + span(unit) / 2, y) for x, y, unit in units if unit.device == device]
    total = sum(weight for weight, _, _ in weighted)
    return (sum(weight * x for weight, x, _ in weighted) / total,
            sum(weight * y for weight, _, y in weighted) / total)


def images(design):
    """Each device's mirror image: the device on the mirrored drain, gate and source."""
    nets = {name: (drain, gate, source) for name, _, drain, gate, source, _ in topology.devices(design["topology"])}
    by_nets = {value: name for name, value in nets.items()}
    found = {name: by_nets[tuple(map(layout.mirror, value))] for name, value in nets.items()}
    return found | {"": ""}


# symmetry

@pytest.mark.parametrize("first, second", PARTNERS)
def test_partners_share_a_centroid_on_the_axis(units, first, second):
    (x_first, y_first), (x_second, y_second) = centroid(units, first), centroid(units, second)
    assert x_first == pytest.approx(x_second, abs=GRID) and y_first == pytest.approx(y_second, abs=GRID)
    assert x_first == pytest.approx(0, abs=GRID) and x_second == pytest.approx(0, abs=GRID)


def test_halves_are_mirror_images(design, units):
    image = images(design)
    at = {(round(x, 3), round(y, 3)): unit for x, y, unit in units}
    for x, y, unit in units:
        other = at.get((round(-x - span(unit), 3), round(y, 3)))
        assert other is not None, f"nothing opposite {unit.device or 'dummy'} at ({x}, {y})"
        assert other.device == image[unit.device], f"{other.device} opposite {unit.device} at ({x}, {y})"
        assert (other.fingers, other.width, other.length) == (unit.fingers, unit.width, unit.length)


# sizes

def test_drawn_sizes_match_the_design(design, units):
    for name, group, *_ in topology.devices(design["topology"]):
        size = design["device"][group]
        assert drawn_width(units, name) == pytest.approx(size["w"], rel=0.01), name
        assert {unit.length for _, _, unit in units if unit.device == name} == {size["l"]}, name


def test_halved_pair_draws_half_the_width(design, units):
    halved = copy.deepcopy(design)
    halved["device"]["pair"]["w"] /= 2
    width = drawn_width(drawn_units(halved), "Mpair_p")
    assert width == pytest.approx(drawn_width(units, "Mpair_p") / 2, rel=0.01)
    assert width == pytest.approx(design["device"]["pair"]["w"] / 2, rel=0.01)


# bad input

@pytest.mark.parametrize("change, message", [
    (lambda design: design["device"]["pair"].update(w="wide"), "pair: w must be a positive number"),
    (lambda design: design["device"].pop("pair"), "device group pair missing"),
    (lambda design: design.update(topology="mystery"), "unknown OTA topology 'mystery'"),
], ids=["w_text", "no_pair_table", "unknown_topology"])
def test_garbled_design_writes_nothing(design, tmp_path, change, message):
    garbled = copy.deepcopy(design)
    change(garbled)
    path = tmp_path / "ota.gds"
    with pytest.raises((layout.LayoutError, topology.TopologyError), match=message):
        layout.write(garbled, path)
    assert not path.exists()


def test_missing_design_file_through_the_command(tmp_path):
    assert not (ROOT / "tests" / "cases" / "nofile.toml").exists()
    path = tmp_path / "ota.gds"
    result = subprocess.run([sys.executable, "-m", "ticas", "draw", "ota", "--design", "tests/cases/nofile.toml",
                             "--out", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "nofile.toml" in result.stderr
    assert not path.exists()


@pytest.mark.parametrize("group, fingers", [("bias_n", 3), ("bias_n", 1), ("cmfb_load", 3)])
def test_odd_centre_devices_find_rows(design, group, fingers):
    odd = copy.deepcopy(design)
    odd["device"][group]["nf"] = fingers
    units = drawn_units(odd)
    for name, member, *_ in topology.devices(odd["topology"]):
        if member == group:
            assert drawn_width(units, name) == pytest.approx(odd["device"][group]["w"], rel=0.01)

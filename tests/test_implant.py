import os
import random
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ticas.cli import main
from ticas.layout import implant

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
MET1 = (68, 20)

DIFF_BOX = (0, 0, 2, 1)
AROUND = (-0.125, -0.125, 2.125, 1.125)
SHORT_RIGHT = (-0.125, -0.125, 2.12, 1.125)


def write(path, shapes, cells=("top",)):
    library = gdstk.Library()
    for name in cells:
        cell = library.new_cell(name)
        for (layer, datatype), (x0, y0, x1, y1) in shapes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(path)
    return path


def rules(found):
    return sorted({violation.rule for violation in found})


# enclosure of diffusion

def test_n_diff_with_full_enclosure_is_clean(tmp_path):
    assert implant.check(write(tmp_path / "n.gds", [(DIFF, DIFF_BOX), (NSDM, AROUND)])) == []


def test_n_diff_short_on_one_side_fails_nsd_5a(tmp_path):
    found = implant.check(write(tmp_path / "n.gds", [(DIFF, DIFF_BOX), (NSDM, SHORT_RIGHT)]))
    assert len(found) == 1
    violation = found[0]
    assert (violation.rule, violation.layer) == ("nsd.5a", "diff")
    assert 2.0 <= violation.x_um <= 2.12 and 0 <= violation.y_um <= 1
    assert "0.120" in violation.text


def test_flush_implant_fails_on_every_edge(tmp_path):
    found = implant.check(write(tmp_path / "flush.gds", [(DIFF, DIFF_BOX), (NSDM, DIFF_BOX)]))
    assert rules(found) == ["nsd.5a"] and len(found) == 4


def test_p_diff_in_nwell(tmp_path):
    well = (NWELL, (-1, -1, 3, 2))
    clean = write(tmp_path / "p.gds", [well, (DIFF, DIFF_BOX), (PSDM, AROUND)])
    short = write(tmp_path / "p_short.gds", [well, (DIFF, DIFF_BOX), (PSDM, SHORT_RIGHT)])
    assert implant.check(clean) == []
    assert rules(implant.check(short)) == ["psd.5a"]


def test_diff_without_implant_fails(tmp_path):
    found = implant.check(write(tmp_path / "bare.gds", [(DIFF, DIFF_BOX)]))
    assert rules(found) == ["nsd/psd.5a"]
    assert (found[0].x_um, found[0].y_um) == (1.0, 0.5)


def test_diff_partly_outside_its_implant_fails(tmp_path):
    found = implant.check(write(tmp_path / "half.gds", [(DIFF, DIFF_BOX), (NSDM, (-0.125, -0.125, 1, 1.125))]))
    assert rules(found) == ["nsd.5a"]


# enclosure of tap

def test_tap_with_its_implant(tmp_path):
    well = (NWELL, (-1, -1, 3, 2))
    clean = write(tmp_path / "tap.gds", [well, (TAP, DIFF_BOX), (NSDM, AROUND)])
    flush = write(tmp_path / "tap_flush.gds", [(TAP, DIFF_BOX), (PSDM, DIFF_BOX)])
    assert implant.check(clean) == []
    assert rules(implant.check(flush)) == ["psd.5b"]


def test_tap_just_short_of_enclosure_fails_5b(tmp_path):
    clean = write(tmp_path / "tap.gds", [(TAP, DIFF_BOX), (NSDM, AROUND)])
    short = write(tmp_path / "tap_short.gds", [(TAP, DIFF_BOX), (NSDM, SHORT_RIGHT)])
    assert implant.check(clean) == []
    found = implant.check(short)
    assert [(violation.rule, violation.layer) for violation in found] == [("nsd.5b", "tap")]
    assert 2.0 <= found[0].x_um <= 2.12 and "0.120" in found[0].text


# choice of implant by overlap

@pytest.mark.parametrize("layer, rule", [(DIFF, "5a"), (TAP, "5b")], ids=["diff", "tap"])
@pytest.mark.parametrize("major, minor, prefix", [(NSDM, PSDM, "nsd"), (PSDM, NSDM, "psd")],
                         ids=["n_larger", "p_larger"])
def test_larger_overlap_names_the_implant(tmp_path, layer, rule, major, minor, prefix):
    # The short side lies under the smaller implant, but the rule follows the larger one.
    shapes = [(layer, DIFF_BOX), (major, (-0.125, -0.125, 1.5, 1.125)), (minor, (1.5, -0.125, 2.12, 1.125))]
    found = implant.check(write(tmp_path / "split.gds", shapes))
    assert [violation.rule for violation in found] == [f"{prefix}.{rule}"]
    assert found[0].text.startswith(f"{prefix}m encloses")
    assert 2.0 <= found[0].x_um <= 2.12


# butting exemption

def butted_step(checked, checked_implant, neighbour, neighbour_implant, reach):
    # The checked shape's top runs flush with its implant for `reach` from the butted
    # edge at x = 0, then steps down clear of the implant.
    return [(neighbour, (-2, 0, 0, 1)), (neighbour_implant, (-2.125, -0.125, 0, 1.125)),
            (checked, (0, 0, reach, 1)), (checked, (reach, 0, 0.5, 0.5)),
            (checked_implant, (0, -0.125, 0.625, 1))]


BUTTED = {"tap": (TAP, NSDM, DIFF, PSDM, "nsd.5b"), "diff": (DIFF, NSDM, TAP, PSDM, "nsd.5a")}


@pytest.mark.parametrize("checked", sorted(BUTTED))
@pytest.mark.parametrize("reach", [0.12, 0.125])
def test_flush_edge_within_reach_of_butting_is_exempt(tmp_path, checked, reach):
    *layers, _ = BUTTED[checked]
    assert implant.check(write(tmp_path / "butt.gds", butted_step(*layers, reach))) == []


@pytest.mark.parametrize("checked", sorted(BUTTED))
def test_flush_edge_past_reach_of_butting_fails(tmp_path, checked):
    *layers, rule = BUTTED[checked]
    found = implant.check(write(tmp_path / "butt.gds", butted_step(*layers, 0.13)))
    assert [(violation.rule, violation.layer) for violation in found] == [(rule, checked)]
    assert found[0].y_um == 1.0 and "0.000" in found[0].text


def test_diff_butting_tap_is_exempt_at_the_shared_edge(tmp_path):
    shapes = [(NWELL, (-1, -1, 4, 2)), (DIFF, DIFF_BOX), (PSDM, (-0.125, -0.125, 2, 1.125)),
              (TAP, (2, 0, 2.5, 1)), (NSDM, (2, -0.125, 2.625, 1.125))]
    assert implant.check(write(tmp_path / "butt.gds", shapes)) == []


def test_kit_deck_states_the_enclosure():
    deck = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
    for layer in ("diff", "tap"):
        match = re.search(rf"npsdm\.enclosing\({layer},\s*([0-9.]+)", deck.read_text())
        assert float(match.group(1)) == implant.ENCLOSURE_UM


# files that cannot be checked

def test_missing_file_raises(tmp_path):
    with pytest.raises(implant.ImplantError, match="absent.gds"):
        implant.check(tmp_path / "absent.gds")


@pytest.mark.parametrize("prefix", [b"", b"\x00\x06\x00\x02\x02\x58"])
def test_garbled_file_raises(tmp_path, prefix):
    path = tmp_path / "garbled.gds"
    path.write_bytes(prefix + random.Random(1).randbytes(512))
    with pytest.raises(implant.ImplantError, match="garbled.gds"):
        implant.check(path)


def test_several_top_cells_need_a_name(tmp_path):
    path = write(tmp_path / "two.gds", [(DIFF, DIFF_BOX), (NSDM, AROUND)], cells=("one", "two"))
    with pytest.raises(implant.ImplantError, match="2 top cells"):
        implant.check(path)
    assert implant.check(path, cell="two") == []
    with pytest.raises(implant.ImplantError, match="three"):
        implant.check(path, cell="three")


@pytest.mark.parametrize("shapes", [[(MET1, DIFF_BOX)], []], ids=["metal", "empty"])
def test_nothing_to_check_raises(tmp_path, shapes):
    with pytest.raises(implant.ImplantError, match="no diffusion or tap to check"):
        implant.check(write(tmp_path / "bare.gds", shapes))


# command line

def test_command_exit_codes(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", [(DIFF, DIFF_BOX), (NSDM, AROUND)])
    short = write(tmp_path / "short.gds", [(DIFF, DIFF_BOX), (NSDM, SHORT_RIGHT)])

    assert main(["check", "implant", str(clean)]) == 0
    assert capsys.readouterr().out.count("\n") == 1
    assert main(["check", "implant", str(clean), str(short)]) == 1
    assert "nsd.5a" in capsys.readouterr().out
    assert main(["check", "implant", str(short), str(tmp_path / "absent.gds")]) == 2
    assert "absent.gds" in capsys.readouterr().err


def test_command_fails_on_nothing_to_check(tmp_path):
    metal = write(tmp_path / "metal.gds", [(MET1, DIFF_BOX)])
    empty = write(tmp_path / "empty.gds", [])
    result = subprocess.run([sys.executable, "-m", "ticas", "check", "implant", str(metal), str(empty)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "clean" not in result.stdout
    for name in ("metal.gds", "empty.gds"):
        assert re.search(rf"{name}.*no diffusion or tap to check", result.stderr), result.stderr

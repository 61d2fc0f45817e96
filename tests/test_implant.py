import os
import random
import re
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

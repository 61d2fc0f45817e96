import re
from pathlib import Path

import numpy as np
import pytest

from ticas import ngspice
from ticas.layout import parasitics

CASES = Path(__file__).parent / "cases" / "parasitics"
CASE = CASES / "three_nets.spice"


def test_pieces_join_their_net():
    # by hand: a-b 10 fF, a-c 2.5 + 1.5 fF, the 3 fF inside a is not wiring to another net
    assert parasitics.wiring_ff(CASE.read_text(), "a") == pytest.approx({"b": 10.0, "c": 4.0})


def test_ground_is_a_net_of_its_own():
    assert parasitics.wiring_ff(CASE.read_text(), "b") == pytest.approx({"a": 10.0, "0": 4.0})


def test_missing_net_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no capacitance on net 'd'"):
        parasitics.wiring_ff(CASE.read_text(), "d")


@pytest.mark.parametrize("line", ["Cw0 a b ten", "Cw0 a b 1e-15q", "Cw0 a b", "Cw0 a b 1e999", "Cw0 a b 1e999f"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.capacitors(line)


@pytest.mark.parametrize("value", ["-5f", "-1e-21", "-0.001p"])
def test_negative_capacitor_fails(value):
    text = f"Cw0 a b 10f\nCw1 a c {value}\n"
    with pytest.raises(parasitics.ParasiticsError, match="negative"):
        parasitics.capacitors(text)
    with pytest.raises(parasitics.ParasiticsError, match="negative"):
        parasitics.wiring_ff(text, "a")


def test_zero_capacitor_is_read():
    assert parasitics.wiring_ff("Cw0 a b 10f\nCw1 a c 0\n", "a") == pytest.approx({"b": 10.0, "c": 0.0})


# joining parallel fingers

FINGERS = """* three fingers of one device and a fourth of another
.subckt pair d1 d2 g s b
X0 d1 g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.5
X1 d1 g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.5
X2 d2 g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.5
X3 d1 g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.5
C0 d1 0 1f
.ends pair
"""


def instances(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_fingers_on_the_same_nets_join():
    joined = instances(parasitics.merge_parallel(FINGERS))
    assert len(joined) == 2
    assert joined[0].startswith("X0 d1 g s b") and joined[0].endswith("m=3 mult=3")
    assert joined[1].startswith("X2 d2 g s b") and joined[1].endswith("m=1 mult=1")


def test_other_lines_stay():
    assert "C0 d1 0 1f" in parasitics.merge_parallel(FINGERS)


def test_identical_lines_of_two_cells_stay_apart():
    text = parasitics.merge_parallel((CASES / "two_cells.spice").read_text())
    joined = {name: instances(parasitics.cell_text(text, name)) for name in ("left", "right")}
    assert joined == {"left": ["X0 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1 mult=1"],
                      "right": ["X0 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1 mult=1"]}


NESTED = """* a cell defined inside another, with the outer cell's line
.subckt outer d g s
X0 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.5
.subckt inner d g s
X0 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends inner
X1 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends outer
"""


def test_nested_cell_keeps_its_own_device():
    lines = parasitics.merge_parallel(NESTED).splitlines()
    assert lines[2] == "X0 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2"
    assert lines[4] == "X0 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1 mult=1"
    assert instances("\n".join(lines)) == [lines[2], lines[4]]


@pytest.mark.parametrize("text", [".ends pair\n", ".subckt pair d g s\nX0 d g s s model w=1\n",
                                  ".subckt a d\n.ends a\n.ends b\nX0 d g s s model w=1\n"])
def test_unbalanced_cells_fail(text):
    with pytest.raises(parasitics.ParasiticsError, match="ends"):
        parasitics.merge_parallel(text)


@pytest.mark.parametrize("text", ["", "\n\n", "* title alone\n", (CASES / "no_instances.spice").read_text()])
def test_netlist_without_instances_fails(text):
    with pytest.raises(parasitics.ParasiticsError, match="no instance"):
        parasitics.merge_parallel(text)


def test_one_instance_is_enough():
    assert instances(parasitics.merge_parallel("X0 d g s s model w=1\n")) == ["X0 d g s s model w=1 m=1 mult=1"]


@pytest.mark.parametrize("first, second", [("w=5 l=0.5", "w=5 l=0.6"), ("w=5 l=0.6", "w=5 l=0.5"),
                                           ("w=5 l=0.5", "w=4 l=0.5"), ("w=4 l=0.5", "w=5 l=0.5"),
                                           ("ad=0.7 w=5", "ad=1.4 w=5")])
def test_fingers_with_one_parameter_apart_stay_apart(first, second):
    text = f"X0 d g s b sky130_fd_pr__nfet_01v8 {first}\nX1 d g s b sky130_fd_pr__nfet_01v8 {second}\n"
    assert instances(parasitics.merge_parallel(text)) == [
        f"X0 d g s b sky130_fd_pr__nfet_01v8 {first} m=1 mult=1",
        f"X1 d g s b sky130_fd_pr__nfet_01v8 {second} m=1 mult=1"]


@pytest.mark.parametrize("line", ["X0 d g s b model w", "X0 d g s", "X0 d g s b model w=1 l=two",
                                  "X0 d g s b model w=1e999",
                                  "X0 d g s b model w=1 m=2", "X0 d g s b model w=1 l=1\n+ nf=2"])
def test_garbled_instance_fails(line):
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.merge_parallel(line)


def operating_point(text, folder, header):
    deck = "\n".join(["* fingers", header, text, "Vd1 d1 0 0.9", "Vd2 d2 0 0.6", "Vg g 0 0.8",
                      "Xpair d1 d2 g 0 0 pair", ".control", "option numdgt=9", "op", "print i(vd1) i(vd2)",
                      ".endc", ".end"])
    log = ngspice.run(deck + "\n", folder, "op.sp")
    return [float(value) for value in re.findall(r"^i\(vd\d\) = (\S+)", log, re.MULTILINE)]


def test_joined_fingers_draw_the_same_current(tmp_path):
    # second method: ngspice on the fingers as drawn and as joined
    header = ngspice.model_header("tt")
    drawn = operating_point(FINGERS, tmp_path / "drawn", header)
    joined = operating_point(parasitics.merge_parallel(FINGERS), tmp_path / "joined", header)
    assert len(drawn) == 2 and drawn == pytest.approx(joined, rel=1e-6)
    assert drawn[0] == pytest.approx(3 * drawn[1], rel=0.1)


def test_joined_fingers_keep_the_mismatch_of_their_area(tmp_path):
    # Over twelve seeds the joined device's current spreads as much as its three
    # fingers together; with m alone it would spread about 1.7 times as much.
    spreads = []
    for name, text in (("drawn", FINGERS), ("joined", parasitics.merge_parallel(FINGERS))):
        currents = [operating_point(text, tmp_path / f"{name}{seed}",
                                    ngspice.model_header("tt", mismatch=True, seed=seed))[0]
                    for seed in range(1, 13)]
        spreads.append(float(np.std(currents)))
    assert 0.6 < spreads[1] / spreads[0] < 1.45


def test_two_cells_draw_the_same_current_joined(tmp_path):
    # second method: ngspice on the two cells as drawn and as joined
    header = ngspice.model_header("tt")
    results = []
    for name, text in (("drawn", (CASES / "two_cells.spice").read_text()),
                       ("joined", parasitics.merge_parallel((CASES / "two_cells.spice").read_text()))):
        deck = "\n".join(["* two cells", header, text, "Vl dl 0 0.9", "Vr dr 0 0.9", "Vg g 0 0.8",
                          "Xleft dl g 0 left", "Xright dr g 0 right", ".control", "option numdgt=9", "op",
                          "print i(vl) i(vr)", ".endc", ".end"])
        log = ngspice.run(deck + "\n", tmp_path / name, "op.sp")
        results.append([float(value) for value in re.findall(r"^i\(v[lr]\) = (\S+)", log, re.MULTILINE)])
    drawn, joined = results
    assert len(drawn) == 2 and drawn[0] < -1e-6 and drawn[1] == pytest.approx(drawn[0], rel=1e-9)
    assert joined == pytest.approx(drawn, rel=1e-6)


TWO_CELLS = """.subckt left a b
Cw0 a b 10f
.ends left
.subckt right a c
Cw1 a c 4f
.ends right
"""


def test_wiring_of_one_cell_of_several():
    assert parasitics.wiring_ff(TWO_CELLS, "a", cell="left") == pytest.approx({"b": 10.0})
    assert parasitics.wiring_ff(TWO_CELLS, "a", cell="right") == pytest.approx({"c": 4.0})


def test_wiring_of_several_cells_needs_a_cell():
    with pytest.raises(parasitics.ParasiticsError, match="name the cell"):
        parasitics.wiring_ff(TWO_CELLS, "a")
    with pytest.raises(parasitics.ParasiticsError, match="no subcircuit 'middle'"):
        parasitics.wiring_ff(TWO_CELLS, "a", cell="middle")

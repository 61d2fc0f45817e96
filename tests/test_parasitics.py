import re
from pathlib import Path

import numpy as np
import pytest

from ticas import ngspice
from ticas.layout import parasitics

CASE = Path(__file__).parent / "cases" / "parasitics" / "three_nets.spice"


def test_pieces_join_their_net():
    # by hand: a-b 10 fF, a-c 2.5 + 1.5 fF, the 3 fF inside a is not wiring to another net
    assert parasitics.wiring_ff(CASE.read_text(), "a") == pytest.approx({"b": 10.0, "c": 4.0})


def test_ground_is_a_net_of_its_own():
    assert parasitics.wiring_ff(CASE.read_text(), "b") == pytest.approx({"a": 10.0, "0": 4.0})


def test_missing_net_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no capacitance on net 'd'"):
        parasitics.wiring_ff(CASE.read_text(), "d")


@pytest.mark.parametrize("line", ["Cw0 a b ten", "Cw0 a b 1e-15q", "Cw0 a b"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.capacitors(line)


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


@pytest.mark.parametrize("line", ["X0 d g s b model w", "X0 d g s", "X0 d g s b model w=1 l=two",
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

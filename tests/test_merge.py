import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "parasitics"


def merge(netlist, out):
    return subprocess.run([sys.executable, "-m", "ticas", "merge", str(netlist), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def instances(path):
    return [line for line in path.read_text().splitlines() if line[:1] in ("X", "x")]


def merged(netlist, out):
    """Run the command, check that it passed and that its count matches the file it wrote."""
    result = merge(netlist, out)
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"(\S+): (\d+) instances\n", result.stdout)
    assert match and match.group(1) == str(out)
    assert int(match.group(2)) == len(instances(out))
    return instances(out)


def test_fingers_join(tmp_path):
    # blank lines in the input are not instances
    joined = merged(CASES / "fingers.spice", tmp_path / "joined.spice")
    assert joined == ["X0 d1 g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.5 m=3 mult=3",
                      "X2 d2 g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.5 m=1 mult=1"]
    assert "C0 d1 0 1f" in (tmp_path / "joined.spice").read_text()


def test_out_folder_is_made(tmp_path):
    assert len(merged(CASES / "fingers.spice", tmp_path / "extracted" / "joined.spice")) == 2


def test_each_cell_keeps_its_device(tmp_path):
    out = tmp_path / "joined.spice"
    joined = merged(CASES / "two_cells.spice", out)
    assert joined == ["X0 d g s s sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1 mult=1"] * 2
    lines = out.read_text().splitlines()
    assert lines[1:] == [".subckt left d g s", joined[0], ".ends left", ".subckt right d g s", joined[1], ".ends right"]


def test_fingers_of_other_length_stay_apart(tmp_path):
    assert merged(CASES / "lengths_apart.spice", tmp_path / "joined.spice") == [
        "X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.5 m=1 mult=1",
        "X1 d g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=1.4 ps=10.6 w=5 l=0.6 m=1 mult=1"]


def test_one_instance_passes(tmp_path):
    netlist = tmp_path / "one.spice"
    netlist.write_text("* one device\nX0 d g s s sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    assert len(merged(netlist, tmp_path / "joined.spice")) == 1


@pytest.mark.parametrize("text, message", [
    ("", "no instance"), ("\n\n", "no instance"), ("* title alone\n", "no instance"),
    ((CASES / "no_instances.spice").read_text(), "no instance"),
    ("X0 d g s\n", "instance not read"),
    (".subckt pair d g s\nX0 d g s s sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "ends")])
def test_bad_netlist_fails_and_writes_nothing(tmp_path, text, message):
    netlist, out = tmp_path / "in.spice", tmp_path / "out" / "joined.spice"
    netlist.write_text(text)
    result = merge(netlist, out)
    assert result.returncode != 0 and message in result.stderr and result.stdout == ""
    assert not out.parent.exists()


def test_missing_netlist_fails(tmp_path):
    result = merge(tmp_path / "none.spice", tmp_path / "joined.spice")
    assert result.returncode != 0 and "none.spice" in result.stderr
    assert not (tmp_path / "joined.spice").exists()

import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ticas import kit
from ticas.layout import implant, mos

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/devices/devices.toml"
OUT = ROOT / "build" / "devices"
REPORT = ROOT / "build" / "signoff" / "devices" / "report.json"

# cell: model, total width and length (um), fingers
CELLS = {
    "nfet_narrow": ("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1),
    "nfet_odd": ("sky130_fd_pr__nfet_01v8", 3.0, 1.0, 3),
    "nfet_lvt_narrow": ("sky130_fd_pr__nfet_01v8_lvt", 0.5, 0.15, 1),
    "nfet_lvt_odd": ("sky130_fd_pr__nfet_01v8_lvt", 12.0, 0.35, 5),
    "pfet_narrow": ("sky130_fd_pr__pfet_01v8", 0.42, 0.18, 1),
    "pfet_long": ("sky130_fd_pr__pfet_01v8", 8.0, 1.0, 4),
    "pfet_lvt_narrow": ("sky130_fd_pr__pfet_01v8_lvt", 0.5, 0.35, 1),
    "pfet_lvt_odd": ("sky130_fd_pr__pfet_01v8_lvt", 6.0, 1.0, 3),
}


@pytest.fixture(scope="module")
def drawn():
    OUT.mkdir(parents=True, exist_ok=True)
    for name, (model, width, length, fingers) in CELLS.items():
        library, netlist = mos.single(model, width, length, fingers, kit.layers(), name)
        library.write_gds(str(OUT / f"{name}.gds"))
        (OUT / f"{name}.spice").write_text(netlist)
    return OUT


def assert_clean(path):
    found = implant.check(path)
    assert not found, "\n".join(f"{path.name}: {violation}" for violation in found)


def test_config_lists_every_cell():
    with (ROOT / CONFIG).open("rb") as stream:
        assert sorted(tomllib.load(stream)["library"]["cells"]) == sorted(CELLS)


def test_devices_pass_drc_and_lvs(drawn):
    # A report left by an earlier run must not stand in for this one.
    REPORT.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "run", CONFIG, "--only", "drc,lvs"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert REPORT.exists(), result.stdout + result.stderr
    checks = json.loads(REPORT.read_text())["checks"]
    for check in ("drc", "lvs"):
        assert check in checks, f"{check} missing from {REPORT}"
        items = {item["name"]: item for item in checks[check]["items"]}
        for cell in CELLS:
            item = items.get(cell, {"status": "missing", "text": "not in the report"})
            assert item["status"] == "pass", f"{check} {cell}: {item['text']}"


def test_devices_have_full_implant_enclosure(drawn):
    for name in CELLS:
        assert_clean(drawn / f"{name}.gds")


@pytest.mark.parametrize("block", ["ota", "dac_array"])
def test_blocks_have_full_implant_enclosure(tmp_path, block):
    path = tmp_path / f"{block}.gds"
    subprocess.run([sys.executable, "-m", "ticas", "draw", block, "--out", str(path)], cwd=ROOT, check=True)
    assert_clean(path)

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ticas.layout import implant, samples

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ticas.toml"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    samples.write(folder, folder)
    return folder


def assert_clean(path):
    found = implant.check(path)
    assert not found, "\n".join(f"{path.name}: {violation}" for violation in found)


def test_signoff_lists_every_sample():
    # signoff's drc and lvs of the samples run in the sign-off, from the cells that make views draws
    with CONFIG.open("rb") as stream:
        cells = tomllib.load(stream)["library"]["cells"]
    assert set(samples.SAMPLES) <= set(cells)


def test_samples_have_full_implant_enclosure(drawn):
    for name in samples.SAMPLES:
        assert_clean(drawn / f"{name}.gds")


def test_ota_has_full_implant_enclosure(tmp_path):
    path = tmp_path / "ota.gds"
    subprocess.run([sys.executable, "-m", "ticas", "draw", "ota", "--out", str(path)], cwd=ROOT, check=True)
    assert_clean(path)


def test_dac_array_holds_nothing_to_check(tmp_path):
    # MIM units and metal only, so the check refuses it rather than call it clean
    path = tmp_path / "dac_array.gds"
    subprocess.run([sys.executable, "-m", "ticas", "draw", "dac_array", "--out", str(path)], cwd=ROOT, check=True)
    with pytest.raises(implant.ImplantError, match="no diffusion or tap"):
        implant.check(path)

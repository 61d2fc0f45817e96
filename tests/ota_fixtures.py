"""Fixtures shared by the OTA's sizing tests: its requirements, the corner tables and the committed design."""

from pathlib import Path

import pytest

from ticas import gmid, tomlfile
from ticas.ota import requirements as needs

DESIGN = Path(__file__).resolve().parents[1] / "design"
LIMITS = DESIGN.parent / "signoff" / "ticas.limits.toml"


@pytest.fixture(scope="module")
def requirements():
    return needs.read(DESIGN / "modulator.toml", DESIGN / "unitcap.toml", DESIGN / "loop.toml", LIMITS)


@pytest.fixture(scope="module")
def tables():
    return {corner.name: gmid.table(corner) for corner in gmid.corners(LIMITS)}


@pytest.fixture(scope="module")
def committed():
    return tomlfile.read(DESIGN / "ota.toml")

import sys
from pathlib import Path

# the plain Python loop is a test helper, imported by name
sys.path.insert(0, str(Path(__file__).resolve().parent))


import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def bench_netlist(tmp_path_factory):
    """The cells that the loop benches hold, as signoff hands them over: the array and the OTA."""
    path = tmp_path_factory.mktemp("cells") / "cells.spice"
    path.write_text((ROOT / "cells" / "dac_array.spice").read_text() + (ROOT / "cells" / "ota.spice").read_text())
    return path

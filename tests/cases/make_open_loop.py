"""Writes tests/cases/ota_open_loop_tt.json: the extracted OTA's open-loop figures at tt.

Run from the project root after `make views`, whenever design/ota.toml changes:
    python3 tests/cases/make_open_loop.py
tests/test_ota_macro.py fits the linear model of the OTA to these figures and compares
the model's own open-loop run with them.
"""

import hashlib
import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ticas import gmid, ngspice, tomlfile  # noqa: E402
from ticas.ota import macro  # noqa: E402

OUT = ROOT / "tests" / "cases" / "ota_open_loop_tt.json"
DESIGN = ROOT / "design" / "ota.toml"
EXTRACTED = ROOT / "build" / "extracted" / "ota_merged.spice"


def header(corner):
    return (ngspice.model_header(corner.process, temp=corner.temp_c, res=corner.res, cap=corner.cap)
            + f".param vdd={corner.vdd:g}\n")


def main():
    if not EXTRACTED.is_file():
        sys.exit(f"{EXTRACTED} is missing; run make views first")
    corner = next(corner for corner in gmid.corners(ROOT / "signoff" / "ticas.limits.toml") if corner.name == "tt")
    with tempfile.TemporaryDirectory() as folder:
        found = macro.measure(tomlfile.read(DESIGN), header(corner), EXTRACTED.read_text(), Path(folder))
    record = {"generator": "tests/cases/make_open_loop.py", "corner": "tt", "load_ff": macro.LOAD_FF,
              "design_sha256": hashlib.sha256(DESIGN.read_bytes()).hexdigest(),
              "netlist": "build/extracted/ota_merged.spice", **found}
    OUT.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{OUT}: {found}")


if __name__ == "__main__":
    main()

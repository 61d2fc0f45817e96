"""Writes tests/cases/pdwa_tight_tt.json: the function bench's first 16 cycles at tt with tight settings.

Run from the project root after the logic's netlist changes:
    python3 tests/cases/make_pdwa_tight.py
It takes several minutes of ngspice. tests/test_pdwa_sim.py compares the bench's own
settings with these readings.
"""

import hashlib
import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ticas import ngspice, tomlfile  # noqa: E402
from ticas.pdwa import function, sizing  # noqa: E402

NETLIST = ROOT / "cells" / "pdwa_logic.spice"
SIZES = ROOT / "design" / "pdwa_logic.toml"
OUT = ROOT / "tests" / "cases" / "pdwa_tight_tt.json"
VDD = 1.62


def readings(stimulus, run):
    observed = function.observe(run.trace, len(stimulus.codes), VDD)
    return {"selections": [["".join("?" if bit is None else str(bit) for bit in reading) for reading in cycle]
                           for cycle in observed.selections],
            "pointers": list(observed.pointers),
            "crossings_ns": [[None if value is None else round(value, 5) for value in cycle]
                             for cycle in function.crossings(run.trace, len(stimulus.codes), VDD)]}


def main():
    stimulus = function.Stimulus(function.codes()[:function.FIRST_CYCLES])
    load_ff = sizing.sel_load_ff(tomlfile.read(SIZES), SIZES)
    with tempfile.TemporaryDirectory() as folder:
        header = Path(folder) / "header.spice"
        header.write_text(ngspice.model_header("tt", temp=27) + f".param vdd={VDD:g}\n")
        run = function.simulate(header, NETLIST, folder, VDD, stimulus, load_ff,
                                options=function.TIGHT_OPTIONS, step_ns=function.TIGHT_STEP_NS,
                                max_step_ns=function.TIGHT_STEP_NS)
    found = {"about": "written by tests/cases/make_pdwa_tight.py: the function bench's first 16 cycles "
                      "at tt, 27 C, 1.62 V with tight settings",
             "netlist_sha256": hashlib.sha256(NETLIST.read_bytes()).hexdigest(),
             "options": function.TIGHT_OPTIONS, "step_ns": function.TIGHT_STEP_NS,
             "seconds": round(run.seconds, 1), "errors": run.result.errors,
             **readings(stimulus, run)}
    OUT.write_text(json.dumps(found, indent=1) + "\n")
    print(f"{OUT}: {run.result.errors} errors in {run.seconds:.0f} s of analysis")


if __name__ == "__main__":
    main()

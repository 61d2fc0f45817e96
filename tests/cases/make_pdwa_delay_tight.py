"""Writes tests/cases/pdwa_delay_tight.json: the delay bench at ss -40 C, with its own and with tight settings.

Run from the project root after the logic's netlist changes:
    python3 tests/cases/make_pdwa_delay_tight.py
It takes several minutes of ngspice, the two runs side by side. tests/test_pdwa_delay.py
compares the two sets of figures.
"""

import hashlib
import json
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches.pdwa_delay import FIGURES  # noqa: E402
from ticas import ngspice, tomlfile  # noqa: E402
from ticas.pdwa import delay, sizing  # noqa: E402

NETLIST = ROOT / "cells" / "pdwa_logic.spice"
SIZES = ROOT / "design" / "pdwa_logic.toml"
OUT = ROOT / "tests" / "cases" / "pdwa_delay_tight.json"
PROCESS, TEMP = "ss", -40
VDD = 1.62


def run(folder, options, step_ps, max_step_ns):
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(ngspice.model_header(PROCESS, temp=TEMP) + f".param vdd={VDD:g}\n")
    load_ff = sizing.sel_load_ff(tomlfile.read(SIZES), SIZES)
    found, seconds = delay.simulate(header, NETLIST, folder, VDD, load_ff, options=options, step_ps=step_ps,
                                    max_step_ns=max_step_ns)
    return {"options": options, "step_ps": step_ps, "max_step_ns": max_step_ns,
            **{name: round(getattr(found, name), 5) for name in FIGURES}, "seconds": round(seconds, 1)}


def main():
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(2) as pool:
        bench = pool.submit(run, Path(folder) / "bench", delay.OPTIONS, delay.STEP_PS, delay.MAX_STEP_NS)
        tight = pool.submit(run, Path(folder) / "tight", delay.TIGHT_OPTIONS, delay.TIGHT_STEP_PS,
                            delay.TIGHT_STEP_PS / 1000)
        found = {"about": "written by tests/cases/make_pdwa_delay_tight.py: the delay bench at ss, -40 C, 1.62 V "
                          "with its own and with tight settings",
                 "netlist_sha256": hashlib.sha256(NETLIST.read_bytes()).hexdigest(),
                 "bench": bench.result(), "tight": tight.result()}
    OUT.write_text(json.dumps(found, indent=1) + "\n")
    print(f"{OUT}: total {found['bench']['total_ns']} ns with the bench's settings, "
          f"{found['tight']['total_ns']} ns tight; {found['bench']['seconds']} s against {found['tight']['seconds']} s")


if __name__ == "__main__":
    main()

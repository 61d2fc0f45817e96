"""Writes tests/cases/pdwa_delay_tight.json: the delay bench and the settling bench's sel edges at ss -40 C,
each with its own and with tight settings.

Run from the project root after the logic's netlist changes:
    python3 tests/cases/make_pdwa_delay_tight.py
It takes about five minutes of ngspice, the two runs side by side. tests/test_pdwa_delay.py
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

from ticas import ngspice, tomlfile  # noqa: E402
from ticas.pdwa import delay, function, sizing  # noqa: E402

NETLIST = ROOT / "cells" / "pdwa_logic.spice"
SIZES = ROOT / "design" / "pdwa_logic.toml"
OUT = ROOT / "tests" / "cases" / "pdwa_delay_tight.json"
PROCESS, TEMP = "ss", -40
VDD = 1.62


def figures(found, seconds):
    return {"encoder_ns": round(found.encoder_ns, 5), "shifter_ns": round(found.shifter_ns, 5),
            "t_sel_ns": round(found.t_sel_ns, 5), "total_ns": round(found.total_ns, 5),
            "seconds": round(seconds, 1)}


def edges_table(edges):
    return {("rising" if rising else "falling"): {"middle_ns": round(edge.middle_ns, 5),
                                                  "transition_ns": round(edge.transition_ns, 5)}
            for rising, edge in edges.items()}


def run(folder, options, step_ps, edge_options, edge_step_ns):
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(ngspice.model_header(PROCESS, temp=TEMP) + f".param vdd={VDD:g}\n")
    load_ff = sizing.sel_load_ff(tomlfile.read(SIZES), SIZES)
    found = figures(*delay.simulate(header, NETLIST, folder, VDD, load_ff, options=options, max_step_ps=step_ps))
    edges = delay.sel_edges(header, NETLIST, folder / "edges", VDD, load_ff, edge_options, edge_step_ns)
    return {**found, "sel_edges": {"options": edge_options, "step_ns": edge_step_ns, **edges_table(edges)}}


def main():
    with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(2) as pool:
        bench = pool.submit(run, Path(folder) / "bench", delay.OPTIONS, delay.MAX_STEP_PS, function.OPTIONS,
                            function.MAX_STEP_NS)
        tight = pool.submit(run, Path(folder) / "tight", delay.TIGHT_OPTIONS, delay.TIGHT_STEP_PS,
                            delay.TIGHT_OPTIONS, delay.TIGHT_STEP_PS / 1000)
        found = {"about": "written by tests/cases/make_pdwa_delay_tight.py: the delay bench and the sel edges "
                          "at ss, -40 C, 1.62 V with their own and with tight settings",
                 "netlist_sha256": hashlib.sha256(NETLIST.read_bytes()).hexdigest(),
                 "bench": {"options": delay.OPTIONS, "step_ps": delay.MAX_STEP_PS, **bench.result()},
                 "tight": {"options": delay.TIGHT_OPTIONS, "step_ps": delay.TIGHT_STEP_PS, **tight.result()}}
    OUT.write_text(json.dumps(found, indent=1) + "\n")
    print(f"{OUT}: total {found['bench']['total_ns']} ns with the bench's settings, "
          f"{found['tight']['total_ns']} ns tight")


if __name__ == "__main__":
    main()

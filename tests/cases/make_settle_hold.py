"""Writes tests/cases/settle_hold.json: the settle bench's figures read 60 ns and 30 ns after the phi2 edge.

Run from the project root after the settling deck changes:
    taskset -c 4,5 python3 tests/cases/make_settle_hold.py
It takes about a minute of ngspice a corner, two corners at a time. tests/test_settle_bench.py
compares the two reads and the deck's hash with the bench's own.
"""

import hashlib
import json
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import common, settle  # noqa: E402
from ticas import gmid, ngspice, settling, tomlfile  # noqa: E402

OUT = ROOT / "tests" / "cases" / "settle_hold.json"
LIMITS = ROOT / "signoff" / "ticas.limits.toml"
CELLS = ("ota", "dac_array", "switches")
HEADER = "header.spice"
NETLIST = "cells.spice"
LONG_NS = 60
SHORT_NS = 30
WORKERS = 2


def deck_text():
    """The bench's deck at 60 ns, with the header and cells named as files beside it."""
    held_ns = settling.HELD_NS
    settling.HELD_NS = LONG_NS
    try:
        return settle.deck(HEADER, NETLIST, tomlfile.read(common.OTA), settle.requirements())
    finally:
        settling.HELD_NS = held_ns


def figures(time_ns, value, held_ns):
    before = float(np.interp(settle.EDGE_NS - 0.05, time_ns, value))
    settled = float(np.interp(settle.EDGE_NS + held_ns, time_ns, value))
    result = settling.measure(time_ns, value, time_ns, value, settle.EDGE_NS, settled - before, held_ns=held_ns)
    return {"settle_ns": result.settle_ns, "error_end_pct": result.error_end_pct}


def run_corner(corner, deck, base):
    folder = base / corner.name
    folder.mkdir()
    header = ngspice.model_header(corner.process, temp=corner.temp_c, res=corner.res, cap=corner.cap)
    (folder / HEADER).write_text(header + f".param vdd={corner.vdd:g}\n")
    cells = "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS)
    (folder / NETLIST).write_text("* The cells of bench settle\n" + cells)

    start = time.monotonic()
    ngspice.run(deck, folder, "settle.sp")
    seconds = time.monotonic() - start

    found = {}
    for sign in settle.SIGNS:
        time_ns, value = settling.read_waveform(folder / f"{sign}_held.txt")
        found[sign] = {f"held_{held_ns}": figures(time_ns, value, held_ns) for held_ns in (LONG_NS, SHORT_NS)}
    print(f"{corner.name}: {seconds:.0f} s", flush=True)
    return found


def main():
    deck = deck_text()
    corners = gmid.corners(LIMITS)
    with tempfile.TemporaryDirectory() as folder:
        with ThreadPoolExecutor(WORKERS) as pool:
            runs = {corner.name: pool.submit(run_corner, corner, deck, Path(folder)) for corner in corners}
            found = {name: run.result() for name, run in runs.items()}

    data = {"about": "written by tests/cases/make_settle_hold.py: the settle bench on the schematic OTA, "
                     "array and switch cell, phi2 held 60 ns, figures read at edge + 60 ns and edge + 30 ns",
            "deck_sha256": hashlib.sha256(deck.encode()).hexdigest(),
            "corners": found}
    OUT.write_text(json.dumps(data, indent=1) + "\n")

    for key in ("settle_ns", "error_end_pct"):
        moves = [abs(signs[sign][f"held_{LONG_NS}"][key] - signs[sign][f"held_{SHORT_NS}"][key])
                 for signs in found.values() for sign in signs]
        print(f"largest move of {key}: {max(moves):.3g}")


if __name__ == "__main__":
    main()

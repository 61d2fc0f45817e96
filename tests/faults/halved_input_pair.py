"""Writes halved_input_pair.patch from the committed design/ota.toml; run from the project root."""

import difflib
import sys
from pathlib import Path

from ticas.ota import design

HEADER = ("This is a deliberate test bug: the input pair of the first-integrator OTA is\n"
          "halved in width at the same bias, for signoff's faults check (halved_input_pair).\n"
          "Its build is make views, which writes the OTA schematic from this file.\n\n")
SOURCE = Path("design/ota.toml")
PATCH = Path("tests/faults/halved_input_pair.patch")


def patch(text):
    lines = text.splitlines(keepends=True)
    start = lines.index("[device.pair]\n")
    end = lines.index("\n", start)
    pair = {line.split(" = ")[0]: line for line in lines[start + 1:end]}
    halved = design.halved({"device": {"pair": {"w": float(pair["w"].split(" = ")[1]),
                                                "nf": int(pair["nf"].split(" = ")[1])}}})["device"]["pair"]
    changed = list(lines)
    for index in range(start + 1, end):
        key = lines[index].split(" = ")[0]
        if key in ("w", "nf"):
            changed[index] = f"{key} = {halved[key]:g}\n"
    return HEADER + "".join(difflib.unified_diff(lines, changed, f"a/{SOURCE}", f"b/{SOURCE}", n=3))


if __name__ == "__main__":
    PATCH.write_text(patch(SOURCE.read_text()))
    sys.exit(0)

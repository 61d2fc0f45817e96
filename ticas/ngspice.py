"""Batch ngspice runs and the kit's model header."""

import math
import re
import subprocess
from pathlib import Path

from . import kit as kitfacts

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

# A run that prints more than this is killed. We bound the output rather than the
# wall clock, so a slow machine never turns a good run into a failure.
MAX_LINES = 200000

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

ERROR = re.compile(r"Error|ERROR|error:|failed!")


class SimulationError(Exception):
    pass


def tail(log, lines=20):
    return "\n".join(log.splitlines()[-lines:])


def run(deck, folder, name="deck.sp"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    stem = Path(name).stem

    # Keep stderr in a file of its own, because sharing a pipe with the
    # block-buffered stdout can split a printed result line in two.
    lines = []
    with open(folder / f"{stem}.err", "w+") as errors:
        try:
            process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdin=subprocess.DEVNULL,
                                       stdout=subprocess.PIPE, stderr=errors, text=True,
                                       errors="replace")
        except FileNotFoundError:
            raise SimulationError("ngspice is not on PATH") from None
        with process:
            for line in process.stdout:
                lines.append(line.rstrip("\n"))
                if len(lines) > MAX_LINES:
                    process.kill()
                    break
        errors.seek(0)
        messages = errors.read().splitlines()
    log = "\n".join(lines) + "\n"
    (folder / f"{stem}.log").write_text(log)
    both = "\n".join(lines + messages)

    if len(lines) > MAX_LINES:
        raise SimulationError(f"ngspice printed more than {MAX_LINES} lines, killed\n{tail(both)}")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode}\n{tail(both)}")
    for line in lines + messages:
        if ERROR.search(line):
            raise SimulationError(f"ngspice reported: {line.strip()}\n{tail(both)}")
    return log


def model_header(process="tt", mismatch=False, seed=1, temp=27):
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed must be a positive integer, got {seed!r}")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise ValueError(f"temperature must be a finite number, got {temp!r}")

    # The section's own lines, with absolute includes, load several times faster than .lib,
    # which makes ngspice read every section of the file.
    library = kitfacts.kit_root("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    section = f"{process}_mm" if mismatch else process
    try:
        text = library.read_text()
    except OSError as error:
        raise kitfacts.KitError(f"cannot read {library}: {error.strerror}") from None
    match = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl {section}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise kitfacts.KitError(f"section {section} not found in {library}")
    body = re.sub(r"^\.include\s+(\S+)", lambda found: f'.include "{library.parent / found.group(1)}"',
                  match.group(1).strip(), flags=re.MULTILINE)
    return (f"* sky130A models, {section}\n{body}\n"
            f".option seed={seed}\n"
            f".temp {temp:g}\n")

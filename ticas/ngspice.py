"""Batch ngspice runs and the kit's model header."""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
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


RC_CORNERS = {"nom": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}


def model_header(process="tt", mismatch=False, seed=1, temp=27, res="nom", cap="nom"):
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
    body = match.group(1).strip()

    # resistor and capacitor corners, as the sign-off header forms them
    if res not in RC_CORNERS or cap not in RC_CORNERS:
        raise ValueError(f"unknown resistor or capacitor corner {res!r}, {cap!r}")
    if (res, cap) != ("nom", "nom"):
        if (res == "nom") != (cap == "nom"):
            raise ValueError(f"the kit has no rescap file for res {res!r} with cap {cap!r}")
        body = body.replace("parameters_res_nom", f"parameters_res_{RC_CORNERS[res][0]}")
        body = body.replace("parameters_cap_nom", f"parameters_cap_{RC_CORNERS[cap][0]}")
        body = body.replace("res_typical__cap_typical",
                            f"res_{RC_CORNERS[res][1]}__cap_{RC_CORNERS[cap][1]}")

    body = re.sub(r"^\.include\s+(\S+)", lambda found: f'.include "{library.parent / found.group(1)}"',
                  body, flags=re.MULTILINE)
    for included in re.findall(r'^\.include "(.+)"', body, re.MULTILINE):
        if not Path(included).is_file():
            raise kitfacts.KitError(f"{included} is missing")
    corner = "" if (res, cap) == ("nom", "nom") else f", res {res}, cap {cap}"
    return (f"* sky130A models, {section}{corner}\n{body}\n"
            f".option seed={seed}\n"
            f".temp {temp:g}\n")


class Session:
    """One ngspice process in pipe mode, kept for many analyses of one deck.

    A search changes parameters with alterparam and reset, so a trial costs
    its analyses and not a new parse of the models.
    """

    MARK = "@@ticas-done"

    def __init__(self, deck, folder, name="session.sp"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / name).write_text(deck)
        self.transcript = open(self.folder / f"{Path(name).stem}.log", "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", name], cwd=self.folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True, bufsize=1,
                                            errors="replace")
        except FileNotFoundError:
            self.transcript.close()
            raise SimulationError("ngspice is not on PATH") from None
        self.command([])

    def command(self, lines):
        """Run control lines and return what ngspice printed; an error raises."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice in {self.folder} has exited")
        self.process.stdin.write("\n".join(list(lines) + [f"echo {self.MARK}"]) + "\n")
        self.process.stdin.flush()
        printed = []
        for line in self.process.stdout:
            line = line.rstrip("\n")
            self.transcript.write(line + "\n")
            if line.strip() == self.MARK:
                break
            printed.append(line)
            if len(printed) > MAX_LINES:
                self.close()
                raise SimulationError(f"ngspice printed more than {MAX_LINES} lines, killed")
        else:
            raise SimulationError(f"ngspice in {self.folder} ended early\n{tail(chr(10).join(printed))}")
        for line in printed:
            if ERROR.search(line) or "can't find" in line or "not available" in line:
                raise SimulationError(f"ngspice reported: {line.strip()}\n{tail(chr(10).join(printed))}")
        return "\n".join(printed)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.transcript.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


class Corners:
    """One evaluator a corner, each with its own ngspice processes, run jobs at a time.

    open_corner(corner) builds a corner's evaluator, which has the corner as .corner,
    .evaluate(...) and .close(). evaluate() returns each corner's result by its name.
    """

    def __init__(self, corners, open_corner, jobs=1):
        self.jobs = max(1, jobs)
        self.corners = []
        try:
            for corner in corners:
                self.corners.append(open_corner(corner))
        except Exception:
            self.close()
            raise

    def close(self):
        for corner in self.corners:
            corner.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def evaluate(self, *arguments):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            found = list(pool.map(lambda corner: corner.evaluate(*arguments), self.corners))
        return {corner.corner.name: result for corner, result in zip(self.corners, found)}

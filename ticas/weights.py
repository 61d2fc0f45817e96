"""Unit weights of the DAC array from an AC bench, and their mismatch."""

import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

from . import dac_array

FREQUENCY_HZ = 1e6
SIDES = ("p", "n")

LINE = re.compile(r"^weight\s+bot([pn])\[(\d+)\]\s+(\S+)\s+(\S+)\s*$")


class WeightError(Exception):
    pass


@dataclass(frozen=True)
class Weights:
    p: list            # fF, bottom plate to topp
    n: list            # fF, bottom plate to topn
    cross_p: list      # fF, P bottom plate to topn
    cross_n: list      # fF, N bottom plate to topp


@dataclass(frozen=True)
class Mismatch:
    p_pct: float
    n_pct: float
    worse_pct: float
    mean_p_ff: float
    mean_n_ff: float


def deck(header, netlist, units_per_side, circuit=(), control=()):
    """AC deck of the bottom-plate weights; circuit and control lines of another test ride along."""
    if isinstance(units_per_side, bool) or not isinstance(units_per_side, int) or units_per_side < 1:
        raise WeightError(f"units per side must be a positive integer, got {units_per_side!r}")
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise WeightError(f"{path} is missing")

    ports = dac_array.ports(units_per_side)
    lines = ["* dac_array bottom plate capacitances",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             "Xarray"]
    for start in range(0, len(ports), 8):
        lines.append("+ " + " ".join(ports[start:start + 8]))
    lines.append("+ dac_array")

    # virtual grounds
    lines += ["", "Vtopp topp 0 0", "Vtopn topn 0 0", "Vvss vss 0 0"]
    lines += list(circuit)

    # bottom plates
    for side in SIDES:
        for index in range(units_per_side):
            lines.append(f"Vbot{side}{index} bot{side}[{index}] 0 dc 0 ac 0")

    # one plate per AC run
    # Note that echo prints six significant digits, so a weight is resolved to
    # about 0.001 fF, far below the spread it is used for.
    indices = " ".join(str(index) for index in range(units_per_side))
    scale = f"1e15/(2*pi*{FREQUENCY_HZ:g})"
    lines += ["", ".control"]
    for side, other in (("p", "n"), ("n", "p")):
        lines += [f"foreach index {indices}",
                  f"  alter vbot{side}$index acmag=1",
                  f"  ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                  f"  let own = abs(i(vtop{side}))*{scale}",
                  f"  let other = abs(i(vtop{other}))*{scale}",
                  f"  echo weight bot{side}[$index] $&own $&other",
                  f"  alter vbot{side}$index acmag=0",
                  "  destroy all",
                  "end"]
    lines += list(control) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise WeightError(f"unparsed number {text!r} in line {line!r}") from None
    if not math.isfinite(value):
        raise WeightError(f"non-finite value in line {line!r}")
    return value


def parse(log, units_per_side):
    found = {side: {} for side in SIDES}
    for line in log.splitlines():
        line = line.strip()
        if "weight" not in line.lower():
            continue
        match = LINE.match(line)
        if not match:
            raise WeightError(f"garbled weight line {line!r}")
        side, index, own, other = match.groups()
        index = int(index)
        if index >= units_per_side:
            raise WeightError(f"unit bot{side}[{index}] is beyond {units_per_side} units per side")
        if index in found[side]:
            raise WeightError(f"unit bot{side}[{index}] is reported twice")
        own = _number(own, line)
        other = _number(other, line)
        if own <= 0:
            raise WeightError(f"non-positive weight in line {line!r}")
        if other < 0:
            raise WeightError(f"negative coupling in line {line!r}")
        found[side][index] = (own, other)

    missing = [f"bot{side}[{index}]" for side in SIDES for index in range(units_per_side)
               if index not in found[side]]
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise WeightError(f"no weight for {shown}")

    columns = {side: [found[side][index] for index in range(units_per_side)] for side in SIDES}
    return Weights(p=[own for own, _ in columns["p"]],
                   n=[own for own, _ in columns["n"]],
                   cross_p=[other for _, other in columns["p"]],
                   cross_n=[other for _, other in columns["n"]])


def spread_pct(weights):
    if len(weights) < 2:
        raise WeightError(f"a spread needs at least 2 weights, got {len(weights)}")
    for value in weights:
        if not math.isfinite(value):
            raise WeightError(f"non-finite weight {value!r}")
    mean = statistics.fmean(weights)
    if mean <= 0:
        raise WeightError(f"non-positive mean weight {mean!r}")
    return 100 * statistics.stdev(weights) / mean


def mismatch(weights_p, weights_n, units_per_side=None):
    if units_per_side is not None:
        for side, weights in (("P", weights_p), ("N", weights_n)):
            if len(weights) != units_per_side:
                raise WeightError(f"side {side} has {len(weights)} weights, "
                                  f"expected {units_per_side}")
    p_pct = spread_pct(weights_p)
    n_pct = spread_pct(weights_n)
    return Mismatch(p_pct=p_pct, n_pct=n_pct, worse_pct=max(p_pct, n_pct),
                    mean_p_ff=statistics.fmean(weights_p),
                    mean_n_ff=statistics.fmean(weights_n))

"""Function bench of the selection logic: stimulus, trace reading and comparison with the model.

A run starts with one reset cycle (numbered -1), then cycles 0, 1 and so on.
Cycle c starts at the rising edge of phi1 and takes the thermometer code of
y_c VALID_NS later. Its selection settles in phi1, through the selection
latches that are open in phi1, and they hold it through phi2; the pointer
that it leaves appears at the next phi1 edge. The selection is read where
the latches hold it, just before phi1 falls and just before phi2 falls, and
the pointer late in the next phi1, and both are compared with the Pseudo DWA
reference model.
"""

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import ngspice, selection, settling
from . import description

UNITS = selection.UNITS
CYCLES = 144
FIRST_CYCLES = 16
SEED = 1

# clocks at 64 MHz: phi2 high as in the settling bench, the same 0.3 ns from a
# falling edge to the other phase's rising edge, and 50 ps edges
PERIOD_NS = 1e3 / 64
PHI2_HIGH_NS = settling.PHI2_HIGH_NS
GAP_NS = 0.3
EDGE_NS = 0.05
PHI1_HIGH_NS = PERIOD_NS - PHI2_HIGH_NS - 2 * GAP_NS
PHI2_AT_NS = PHI1_HIGH_NS + GAP_NS

# the flash's reserve: each thermometer bit has settled VALID_NS after the phi1 edge
VALID_NS = 1.5
THERM_EDGE_NS = 0.1

# the first phi1 edge, so that the operating point is taken with both phases low
START_NS = 0.5

# instants from a cycle's start at which its outputs are read: the selection just
# before phi1 falls, where the latches close, and just before phi2 falls, the end of
# their hold; the pointer just before the next phi1 falls
READ_NS = (PHI1_HIGH_NS - 0.05, PHI2_AT_NS + PHI2_HIGH_NS - 0.05)
POINTER_READ_NS = PERIOD_NS + PHI1_HIGH_NS - 0.05

# a logic level is read as 1 above HIGH and 0 below LOW, in parts of vdd
HIGH = 0.9
LOW = 0.1

# Transient settings of the bench. A test runs the first 16 cycles with these and with
# tight ones (TIGHT_OPTIONS, a 50 ps step) and compares the readings of every cycle.
# With the selection latches open in phi1, sel crosses half the supply about 1 ns after
# the phi1 edge where the pointer moves it, and there ngspice's default trtol of 7 read
# the crossings up to 53 ps later than the tight run at tt; trtol 5 reads them within
# 40 ps for about 15% more time.
OPTIONS = "klu bypass=1 reltol=1e-3 vntol=1e-3 abstol=1e-9 trtol=5"
STEP_NS = 1.0
MAX_STEP_NS = 1.0
TIGHT_OPTIONS = "klu reltol=1e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-15"
TIGHT_STEP_NS = 0.05

# wrdata with one time column, vector names and nine digits
WRDATA = ["set wr_singlescale", "set wr_vecnames", "set numdgt=9"]

# nets of the bench; the block's ports are reached by position
THERM = tuple(f"t{index}" for index in range(UNITS))
SEL = tuple(f"s{index}" for index in range(UNITS))
POINTER = tuple(f"xdut.{net}" for net in description.POINTER)


class FunctionError(Exception):
    pass


@dataclass(frozen=True)
class Stimulus:
    codes: tuple            # y of cycles 0 on
    resets: tuple = ()      # cycles with rst high; their pointer update is the reset

    def __post_init__(self):
        if not self.codes:
            raise FunctionError("a stimulus needs at least one cycle")
        for cycle, code in enumerate(self.codes):
            if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= UNITS:
                raise FunctionError(f"code of cycle {cycle} is {code!r}, not a whole number from 0 to {UNITS}")
        for cycle in self.resets:
            if not 0 <= cycle < len(self.codes):
                raise FunctionError(f"reset cycle {cycle} is outside the {len(self.codes)} cycles")


def codes(cycles=CYCLES, seed=SEED):
    """The bench's code sequence.

    It starts 31, 0, 31, 0 from reset (design review DR-9), draws the rest
    uniformly from 0 to 31 with a fixed seed, and puts 0 on the first inversion
    cycle and 31 on the second (DR-11).
    """
    found = [int(code) for code in np.random.default_rng(seed).integers(0, UNITS + 1, cycles)]
    found[:4] = [UNITS, 0, UNITS, 0]
    for number, cycle in enumerate(inversion_cycles(cycles)):
        found[cycle] = 0 if number % 2 == 0 else UNITS
    return tuple(found)


def inversion_cycles(cycles, first=selection.FIRST_INVERSION, interval=selection.INVERSION_INTERVAL):
    return tuple(range(first, cycles, interval))


# reference

@dataclass(frozen=True)
class Expected:
    selections: tuple       # 31 booleans per cycle
    pointers: tuple         # pointer after each cycle's update
    inversions: tuple       # cycles whose update inverts the LSB


def expected(stimulus):
    """The model's selection and pointer of every cycle; a reset cycle ends a segment."""
    selections, pointers, inversions = [], [], []
    start = 0
    for end in sorted(set(stimulus.resets)) + [len(stimulus.codes) - 1]:
        segment = stimulus.codes[start:end + 1]
        chosen, after = selection.pseudo_dwa_reference(segment)
        selections += [tuple(row) for row in chosen]
        pointers += after[1:]
        inversions += [start + cycle for cycle in inversion_cycles(len(segment))]
        if end in stimulus.resets:
            pointers[-1] = 0
        start = end + 1
        if start >= len(stimulus.codes):
            break
    return Expected(tuple(selections), tuple(pointers), tuple(inversions))


# deck

def cycle_start(cycle):
    """Time of the phi1 edge of a cycle, in ns; cycle -1 is the reset cycle."""
    return START_NS + (cycle + 1) * PERIOD_NS


def stop_ns(cycles):
    """End of the phi1 after the last cycle, where its pointer is read."""
    return cycle_start(cycles) + PHI1_HIGH_NS


def _clock(name, rise_at, high_ns):
    return (f"V{name} {name} 0 pulse(0 {{vdd}} {rise_at:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
            f"{high_ns - EDGE_NS:g}n {PERIOD_NS:g}n)")


def _pwl(name, net, points):
    text = " ".join(f"{time:.4f}n {{vdd*{level}}}" for time, level in points)
    return f"V{name} {net} 0 pwl({text})"


def sources(stimulus):
    """phi1, phi2, rst and the thermometer code, as voltage sources."""
    lines = [_clock("phi1", START_NS, PHI1_HIGH_NS),
             _clock("phi2", START_NS + PHI2_AT_NS, PHI2_HIGH_NS)]

    # rst is high in the reset cycle -1 and in each listed cycle, changing mid phi1
    # while the registers' first latches are closed
    reset = [(0, 1)]
    for cycle in range(len(stimulus.codes)):
        wanted = int(cycle in stimulus.resets)
        if wanted != reset[-1][1]:
            at = cycle_start(cycle) + PHI1_HIGH_NS / 2
            reset += [(at, reset[-1][1]), (at + EDGE_NS, wanted)]
    lines.append(_pwl("rst", "rst", reset))

    # every bit takes its new level THERM_EDGE_NS before it is valid; the reset cycle holds 0
    for index in range(UNITS):
        points = [(0, 0)]
        for cycle, code in enumerate(stimulus.codes):
            level = int(index < code)
            if level != points[-1][1]:
                valid = cycle_start(cycle) + VALID_NS
                points += [(valid - THERM_EDGE_NS, points[-1][1]), (valid, level)]
        lines.append(_pwl(f"therm{index}", THERM[index], points))
    return lines


def deck(header, netlist, stimulus, load_ff, options, probes=SEL + POINTER,
         title="* Pseudo DWA selection logic, function at 64 MHz", extra=()):
    """The bench's deck without its control lines, which the bench sends; extra lines go before the options."""
    if isinstance(load_ff, bool) or not isinstance(load_ff, (int, float)) or not load_ff > 0:
        raise FunctionError(f"sel load must be a positive number of fF, got {load_ff!r}")
    ports = {**dict(zip((description.therm(index) for index in range(UNITS)), THERM)),
             **dict(zip((description.sel(index) for index in range(UNITS)), SEL)),
             "vdd": "supply", "vss": "0"}
    connections = [ports.get(port, port) for port in description.port_order()]
    lines = [title,
             f'.include "{header}"',
             f'.include "{netlist}"',
             "Vdd supply 0 {vdd}"]
    lines += sources(stimulus)
    lines += ["Xdut " + " ".join(connections) + " pdwa_logic"]
    # the gate capacitance of the switch cell's gates on each sel, as a bench element
    lines += [f"Cload{index} {SEL[index]} 0 {load_ff:g}f" for index in range(UNITS)]
    lines += list(extra)
    lines += [".save " + " ".join(f"v({net})" for net in probes),
              f".options {options}", ".end"]
    return "\n".join(lines) + "\n"


# trace

@dataclass(frozen=True)
class Trace:
    time_ns: np.ndarray
    values: dict            # vector name: volts


def read_trace(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames; every line must parse."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise FunctionError(f"cannot read trace {path}: {error.strerror}") from None
    if not lines:
        raise FunctionError(f"trace {path} is empty")
    header = lines[0].split()
    wanted = ["time"] + [f"v({name})" for name in names]
    if [column.lower() for column in header] != [column.lower() for column in wanted]:
        raise FunctionError(f"trace {path} has columns {header[:4]}..., expected {wanted[:4]}...")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        parts = line.split()
        try:
            row = [float(part) for part in parts]
        except ValueError:
            raise FunctionError(f"trace {path} line {number} does not parse: {line.strip()[:60]!r}") from None
        if len(row) != len(wanted) or not all(math.isfinite(value) for value in row):
            raise FunctionError(f"trace {path} line {number} has {len(row)} values or one not finite, "
                                f"expected {len(wanted)}")
        rows.append(row)
    if len(rows) < 2:
        raise FunctionError(f"trace {path} has {len(rows)} time points")
    table = np.array(rows)
    time = table[:, 0] * 1e9
    if np.any(np.diff(time) < 0):
        raise FunctionError(f"trace {path}: time goes backwards")
    return Trace(time, {name: table[:, column + 1] for column, name in enumerate(names)})


def level(volts, vdd):
    """1, 0, or None for a level between the thresholds."""
    if volts >= HIGH * vdd:
        return 1
    if volts <= LOW * vdd:
        return 0
    return None


@dataclass(frozen=True)
class Observed:
    selections: tuple       # per cycle, per reading: 31 levels
    pointers: tuple         # per cycle: the pointer it leaves, or None


def observe(trace, cycles, vdd):
    """The levels of every cycle's outputs; the trace must reach the last reading."""
    if not trace.time_ns[0] <= 0 < trace.time_ns[-1]:
        raise FunctionError("the trace does not start at 0")
    last = cycle_start(cycles - 1) + POINTER_READ_NS
    if trace.time_ns[-1] < last - 1e-6:
        raise FunctionError(f"the trace ends at {trace.time_ns[-1]:.3f} ns, before the reading of "
                            f"cycle {cycles - 1} at {last:.3f} ns")
    gaps = np.diff(trace.time_ns)
    if gaps.max() > PERIOD_NS / 4:
        raise FunctionError(f"the trace has a gap of {gaps.max():.3f} ns, so a cycle is missing")

    def at(name, time):
        return level(float(np.interp(time, trace.time_ns, trace.values[name])), vdd)

    selections, pointers = [], []
    for cycle in range(cycles):
        start = cycle_start(cycle)
        selections.append(tuple(tuple(at(net, start + read) for net in SEL) for read in READ_NS))
        bits = [at(net, start + POINTER_READ_NS) for net in POINTER]
        pointers.append(None if None in bits else sum(bit << index for index, bit in enumerate(bits)))
    return Observed(tuple(selections), tuple(pointers))


def crossings(trace, cycles, vdd):
    """Per cycle and sel output, ns from the phi1 edge to its last crossing of vdd/2 in
    phi1, where the latches pass the shifter's output, or None where it did not cross."""
    found = []
    for cycle in range(cycles):
        edge = cycle_start(cycle)
        inside = (trace.time_ns >= edge) & (trace.time_ns <= edge + PHI1_HIGH_NS)
        time = trace.time_ns[inside]
        row = []
        for net in SEL:
            above = trace.values[net][inside] > vdd / 2
            changes = np.nonzero(above[1:] != above[:-1])[0]
            if not changes.size:
                row.append(None)
                continue
            index = changes[-1]
            volts = trace.values[net][inside][index:index + 2]
            at = np.interp(vdd / 2, np.sort(volts), time[index:index + 2][np.argsort(volts)])
            row.append(float(at - edge))
        found.append(tuple(row))
    return tuple(found)


# comparison

@dataclass
class Result:
    errors: int                          # differing cycles, plus one for a wrong interval
    differing: list = field(default_factory=list)
    inversions: list = field(default_factory=list)
    interval_seen: bool = False
    cycles: int = 0


def inverted_cycles(stimulus, pointers):
    """Cycles whose pointer update, as read, used the code with its LSB inverted."""
    found = []
    before = 0
    for cycle, (code, after) in enumerate(zip(stimulus.codes, pointers)):
        if cycle not in stimulus.resets and before is not None and after is not None:
            plain = selection.ones_complement_add(before, code)
            flipped = selection.ones_complement_add(before, code ^ 1)
            if after == flipped and after != plain:
                found.append(cycle)
        before = after
    return found


def compare(stimulus, observed):
    """Cycles whose selection, at either reading, or pointer differs from the model.

    A run that did not see exactly two inversions 128 cycles apart counts one
    more error (design review SR-3).
    """
    cycles = len(observed.selections)
    if len(observed.pointers) != cycles or cycles > len(stimulus.codes):
        raise FunctionError(f"{cycles} selections and {len(observed.pointers)} pointers for "
                            f"{len(stimulus.codes)} codes")
    model = expected(stimulus)
    differing = []
    for cycle in range(cycles):
        wanted = tuple(int(bit) for bit in model.selections[cycle])
        if any(reading != wanted for reading in observed.selections[cycle]) \
                or observed.pointers[cycle] != model.pointers[cycle]:
            differing.append(cycle)
    inversions = inverted_cycles(Stimulus(stimulus.codes[:cycles], tuple(cycle for cycle in stimulus.resets
                                                                         if cycle < cycles)),
                                 observed.pointers)
    interval = selection.INVERSION_INTERVAL
    seen = len(inversions) == 2 and inversions[1] - inversions[0] == interval
    errors = len(differing) + (0 if seen else 1)
    return Result(errors, differing, inversions, seen, cycles)


# run

@dataclass(frozen=True)
class Run:
    result: Result
    stopped: bool           # the first cycles differed, so the rest was not run
    seconds: float          # analysis, for the datasheet
    trace: Trace            # of the cycles compared


def simulate(header, netlist, folder, vdd, stimulus, load_ff, first=FIRST_CYCLES,
             options=OPTIONS, step_ns=STEP_NS, max_step_ns=MAX_STEP_NS):
    """The first cycles, and the rest only when those agree with the model."""
    folder = Path(folder)
    cycles = len(stimulus.codes)
    names = SEL + POINTER
    vectors = " ".join(f"v({name})" for name in names)
    text = deck(header, netlist, stimulus, load_ff, options)
    for name in ("first.txt", "all.txt"):
        (folder / name).unlink(missing_ok=True)

    with ngspice.Session(text, folder, "pdwa_function.sp") as session:
        started = time.monotonic()
        session.command(WRDATA + [
                         f"stop when time > {stop_ns(min(first, cycles)):g}n",
                         f"tran {step_ns:g}n {stop_ns(cycles):g}n 0 {max_step_ns:g}n",
                         f"wrdata first.txt {vectors}"])
        trace = read_trace(folder / "first.txt", names)
        result = compare(stimulus, observe(trace, min(first, cycles), vdd))
        if result.differing or first >= cycles:
            return Run(result, first < cycles, time.monotonic() - started, trace)
        session.command(["delete all", "resume", f"wrdata all.txt {vectors}"])
        trace = read_trace(folder / "all.txt", names)
        result = compare(stimulus, observe(trace, cycles, vdd))
        return Run(result, False, time.monotonic() - started, trace)

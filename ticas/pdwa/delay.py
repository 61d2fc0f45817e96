"""Delay bench of the selection logic: encoder, shifter and sel at the worst input changes.

The run takes the function bench's clocks and sources with the codes 31, 0,
31, 15, 16, 15 from reset. Cycle 0 moves the pointer from 0 to 31, and
31 + 0 and 31 + 31 both leave it at 31, so cycle 1 (every thermometer bit
falling) and cycle 2 (every bit rising) are timed whole, with each shifter
stage passing the signal through its shifted leg. Cycles 4 and 5 (15 to 16
and back) pass every code bit through its encoder tree's deepest path, one
gate deeper than 31 to 0 for bits 0 to 3 (design review DR-24), and time the
encoder alone. Each delay runs from the thermometer edge to the last output
entering the band within 10% of the rail that it ends at. The selection
latches are open in phi1, so sel is timed in phi1 as well: from the code's
arrival, from the phi1 edge, and to the fall of phi1, where the latches close.
"""

import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from . import description, function

CODES = (31, 0, 31, 15, 16, 15)
TIMED = {1: "falling", 2: "rising"}
ENCODER_TIMED = {4: "15 to 16", 5: "16 to 15"}
POINTER_HELD = 2 ** description.POINTER_BITS - 1

# an output is settled inside this part of the rail from its final level
BAND = 0.1

# Transient settings. The step is STEP_PS over FINE_NS from each timed cycle's thermometer
# edge, forced by a source's corners, and up to MAX_STEP_NS elsewhere. A test holds these
# to a run at TIGHT_OPTIONS with TIGHT_STEP_PS everywhere.
OPTIONS = "klu reltol=1e-3 vntol=1e-4 abstol=1e-10"
STEP_PS = 20
MAX_STEP_NS = function.MAX_STEP_NS
FINE_NS = 3.0
TIGHT_OPTIONS = "klu reltol=1e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-15"
TIGHT_STEP_PS = 5

# nets of the block that the bench probes
ENCODER = tuple(f"xdut.code{bit}" for bit in range(description.POINTER_BITS))
SHIFTER = tuple(f"xdut.{net}" for net in description.shifter()[1])
NETS = {"encoder": ENCODER, "shifter": SHIFTER, "sel": function.SEL, "pointer": function.POINTER}


class DelayError(Exception):
    pass


def toggled(cycle):
    """The thermometer input that a timed cycle's delays run from: the lowest bit that changes."""
    if not 1 <= cycle < len(CODES) or CODES[cycle] == CODES[cycle - 1]:
        raise DelayError(f"cycle {cycle} changes no thermometer bit of the codes {CODES}")
    return function.THERM[min(CODES[cycle - 1], CODES[cycle])]


def inputs():
    return tuple(dict.fromkeys(toggled(cycle) for cycle in sorted({**TIMED, **ENCODER_TIMED}))) + ("phi1",)


@dataclass(frozen=True)
class Edge:
    name: str               # falling or rising thermometer, or the code change of an encoder edge
    cycle: int
    pointer: int            # read at the thermometer edge; None when a bit is between levels or not probed
    encoder_ns: float
    shifter_ns: float = None        # the rest only on an edge timed whole
    sel_ns: float = None            # code's arrival to the last sel
    sel_settle_ns: float = None     # phi1 edge to the last sel
    sel_margin_ns: float = None     # last sel to the fall of phi1


@dataclass(frozen=True)
class Figures:
    edges: tuple
    encoder_ns: float       # worst edge, encoder edges included
    shifter_ns: float       # worse edge timed whole
    sel_ns: float
    sel_settle_ns: float
    sel_margin_ns: float    # least

    @property
    def total_ns(self):
        # each part at its own worst edge, so the sum is never below either edge's
        return self.encoder_ns + self.shifter_ns


def probes():
    return inputs() + ENCODER + SHIFTER + function.SEL + function.POINTER


def windows():
    """Where the fine step runs: FINE_NS from a little before each timed cycle's thermometer edge."""
    found = []
    for cycle in sorted({**TIMED, **ENCODER_TIMED}):
        start = function.cycle_start(cycle) + function.VALID_NS - function.THERM_EDGE_NS - 0.1
        found.append((start, start + FINE_NS))
    return found


def time_grid(step_ps, spans):
    """A source on its own node whose corners force a time point every step_ps over each span."""
    corners = []
    for start, stop in spans:
        count = round((stop - start) * 1e3 / step_ps)
        corners += [(start + step * step_ps * 1e-3, step % 2 * 1e-3) for step in range(count + 1)]
    text = " ".join(f"{at:.4f}n {level:g}" for at, level in corners)
    return [f"Vgrid grid 0 pwl(0 0 {text})", "Rgrid grid 0 1k"]


def deck(header, netlist, load_ff, options=OPTIONS, step_ps=STEP_PS):
    stimulus = function.Stimulus(CODES)
    return function.deck(header, netlist, stimulus, load_ff, options, probes(),
                         title="* Pseudo DWA selection logic, delay at the worst input changes",
                         extra=time_grid(step_ps, windows()))


def stop_ns():
    """End of phi2 of the last cycle timed whole, or of phi1 of the last encoder edge."""
    whole = function.cycle_start(max(TIMED)) + function.PHI2_AT_NS + function.PHI2_HIGH_NS
    return max(whole, function.cycle_start(max(ENCODER_TIMED)) + function.PHI2_AT_NS)


# measurement

def crossing(time_ns, volts, level, after_ns):
    """Last time after after_ns at which volts crosses level, linearly interpolated."""
    time_ns, volts = np.asarray(time_ns, dtype=float), np.asarray(volts, dtype=float)
    inside = time_ns >= after_ns
    if inside.sum() < 2:
        raise DelayError(f"fewer than two points after {after_ns:.3f} ns")
    time_ns, volts = time_ns[inside], volts[inside]
    if not np.all(np.isfinite(volts)):
        raise DelayError(f"a value after {after_ns:.3f} ns is not finite")
    above = volts > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if not changes.size:
        return None
    index = changes[-1]
    low, high = volts[index], volts[index + 1]
    return float(time_ns[index] + (level - low) / (high - low) * (time_ns[index + 1] - time_ns[index]))


def settled(time_ns, volts, start_ns, end_ns, vdd, rising, name):
    """Time at which volts last enters the band of its final rail in [start_ns, end_ns].

    The output must end in the band and must have been outside it after start_ns.
    """
    time_ns, volts = np.asarray(time_ns, dtype=float), np.asarray(volts, dtype=float)
    window = (time_ns >= start_ns) & (time_ns <= end_ns)
    if window.sum() < 2:
        raise DelayError(f"{name}: fewer than two points from {start_ns:.3f} to {end_ns:.3f} ns")
    if not np.all(np.isfinite(volts[window])):
        raise DelayError(f"{name}: a value is not finite")
    level = (1 - BAND) * vdd if rising else BAND * vdd
    inside = volts[window] >= level if rising else volts[window] <= level
    direction = "rising" if rising else "falling"
    if not inside[-1]:
        raise DelayError(f"{name}: not within {BAND:.0%} of the rail by {end_ns:.3f} ns on a {direction} edge")
    if inside.all():
        raise DelayError(f"{name}: did not leave the band after {start_ns:.3f} ns, so it did not toggle "
                         f"on a {direction} edge")
    at = crossing(time_ns[window], volts[window], level, start_ns)
    if at is None:
        raise DelayError(f"{name}: no crossing of {level:.3f} V")
    return at


def edge_time(trace, net, cycle_start_ns, end_ns, vdd):
    """Where an input crosses half the supply after a cycle's start."""
    window = trace.time_ns <= end_ns
    at = crossing(trace.time_ns[window], trace.values[net][window], vdd / 2, cycle_start_ns)
    if at is None:
        raise DelayError(f"{net} does not cross {vdd / 2:.3f} V between {cycle_start_ns:.3f} and {end_ns:.3f} ns")
    return at


def pointer_at(trace, nets, at_ns, vdd):
    bits = [function.level(float(np.interp(at_ns, trace.time_ns, trace.values[net])), vdd) for net in nets]
    return None if not bits or None in bits else sum(bit << index for index, bit in enumerate(bits))


def latest(trace, nets, start_ns, end_ns, vdd, rising):
    return max(settled(trace.time_ns, trace.values[net], start_ns, end_ns, vdd, rising, net) for net in nets)


def code_bits(code):
    return [code >> bit & 1 for bit in range(description.POINTER_BITS)]


def measure_encoder(trace, cycle, vdd, nets):
    """From the thermometer edge to the last code bit that toggles, each in its own direction."""
    start = function.cycle_start(cycle)
    phi2_at = start + function.PHI2_AT_NS
    therm = edge_time(trace, toggled(cycle), start, phi2_at, vdd)
    before, after = code_bits(CODES[cycle - 1]), code_bits(CODES[cycle])
    moved = [bit for bit in range(description.POINTER_BITS) if before[bit] != after[bit]]
    last = max(latest(trace, [nets["encoder"][bit]], therm, phi2_at, vdd, bool(after[bit])) for bit in moved)
    return therm, last - therm


def measure_edge(trace, cycle, name, vdd, nets=NETS):
    """One cycle timed whole: the encoder, the shifter and sel, which the latches pass in phi1."""
    start = function.cycle_start(cycle)
    phi2_at = start + function.PHI2_AT_NS
    end = phi2_at + function.PHI2_HIGH_NS
    rising = name == "rising"

    therm, encoder = measure_encoder(trace, cycle, vdd, nets)
    shifter = latest(trace, nets["shifter"], therm, phi2_at, vdd, rising) - therm
    last_sel = latest(trace, nets["sel"], therm, end, vdd, rising)
    phi1_rise = edge_time(trace, "phi1", start - function.GAP_NS, start + function.PHI1_HIGH_NS / 2, vdd)
    phi1_fall = edge_time(trace, "phi1", start + function.PHI1_HIGH_NS / 2, phi2_at, vdd)
    return Edge(name, cycle, pointer_at(trace, nets["pointer"], therm, vdd), encoder, shifter,
                last_sel - therm, last_sel - phi1_rise, phi1_fall - last_sel)


def measure_encoder_edge(trace, cycle, name, vdd, nets=NETS):
    therm, encoder = measure_encoder(trace, cycle, vdd, nets)
    return Edge(name, cycle, pointer_at(trace, nets["pointer"], therm, vdd), encoder)


def _values(edges, key):
    values = [getattr(edge, key) for edge in edges]
    if not values:
        raise DelayError("no timed edge")
    for edge, value in zip(edges, values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DelayError(f"{key} of the {edge.name} edge is {value!r}")
    return values


def worst(edges, key):
    """The largest of a delay over the edges; a missing or NaN value raises."""
    return max(_values(edges, key))


def least(edges, key):
    """The smallest of a margin over the edges; a missing or NaN value raises."""
    return min(_values(edges, key))


def measure(trace, vdd, nets=NETS):
    """Every timed edge; where the pointer is probed, a pointer other than 31 at an edge timed whole raises."""
    whole = tuple(measure_edge(trace, cycle, name, vdd, nets) for cycle, name in TIMED.items())
    for edge in whole:
        if nets["pointer"] and edge.pointer != POINTER_HELD:
            raise DelayError(f"the {edge.name} edge of cycle {edge.cycle} was taken with the pointer at "
                             f"{edge.pointer}, not {POINTER_HELD}")
    encoder = tuple(measure_encoder_edge(trace, cycle, name, vdd, nets) for cycle, name in ENCODER_TIMED.items())
    edges = whole + encoder
    return Figures(edges, worst(edges, "encoder_ns"), worst(whole, "shifter_ns"), worst(whole, "sel_ns"),
                   worst(whole, "sel_settle_ns"), least(whole, "sel_margin_ns"))


# run

def simulate(header, netlist, folder, vdd, load_ff, options=OPTIONS, step_ps=STEP_PS, max_step_ns=MAX_STEP_NS):
    """Every cycle in one ngspice process; returns the figures and the analysis time."""
    folder = Path(folder)
    names = probes()
    vectors = " ".join(f"v({name})" for name in names)
    (folder / "delay.txt").unlink(missing_ok=True)
    with ngspice.Session(deck(header, netlist, load_ff, options, step_ps), folder, "pdwa_delay.sp") as session:
        started = time.monotonic()
        session.command(function.WRDATA + [
                         f"tran {step_ps:g}p {stop_ns():g}n 0 {max_step_ns * 1e3:g}p",
                         f"wrdata delay.txt {vectors}"])
        seconds = time.monotonic() - started
    trace = function.read_trace(folder / "delay.txt", names)
    return measure(trace, vdd), seconds

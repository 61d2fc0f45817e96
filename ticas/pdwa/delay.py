"""Delay bench of the selection logic: encoder, shifter and t_sel at the worst input change.

The run takes the function bench's clocks and sources with the codes 31, 0,
31 from reset. Cycle 0 moves the pointer from 0 to 31, and 31 + 0 and
31 + 31 both leave it at 31, so cycle 1 (every thermometer bit falling) and
cycle 2 (every bit rising) are timed with each shifter stage passing the
signal through its shifted leg. Each delay runs from the thermometer edge,
or the phi2 edge for t_sel, to the last output entering the band within 10%
of the rail that it ends at.
"""

import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from . import description, function

CODES = (31, 0, 31)
TIMED = {1: "falling", 2: "rising"}
POINTER_HELD = 2 ** description.POINTER_BITS - 1

# an output is settled inside this part of the rail from its final level
BAND = 0.1

# Transient settings. A test holds these to a run at TIGHT_OPTIONS and TIGHT_STEP_PS.
OPTIONS = "klu reltol=1e-3 vntol=1e-4 abstol=1e-10"
MAX_STEP_PS = 20
TIGHT_OPTIONS = "klu reltol=1e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-15"
TIGHT_STEP_PS = 5

# nets of the block that the bench probes
ENCODER = tuple(f"xdut.code{bit}" for bit in range(description.POINTER_BITS))
SHIFTER = tuple(f"xdut.{net}" for net in description.shifter()[1])
INPUTS = (function.THERM[0], "phi2")
NETS = {"encoder": ENCODER, "shifter": SHIFTER, "sel": function.SEL, "pointer": function.POINTER}


class DelayError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    name: str               # falling or rising thermometer
    cycle: int
    pointer: int            # read at the thermometer edge; None when a bit is between levels or not probed
    encoder_ns: float
    shifter_ns: float
    t_sel_ns: float


@dataclass(frozen=True)
class Figures:
    edges: tuple
    encoder_ns: float       # worse edge
    shifter_ns: float       # worse edge
    t_sel_ns: float         # worse edge

    @property
    def total_ns(self):
        # each part at its own worse edge, so the sum is never below either edge's
        return self.encoder_ns + self.shifter_ns


def probes():
    return INPUTS + ENCODER + SHIFTER + function.SEL + function.POINTER


def deck(header, netlist, load_ff, options=OPTIONS):
    stimulus = function.Stimulus(CODES)
    return function.deck(header, netlist, stimulus, load_ff, options, probes(),
                         title="* Pseudo DWA selection logic, delay at the worst input change")


def stop_ns():
    """End of phi2 of the last timed cycle."""
    return function.cycle_start(max(TIMED)) + function.PHI2_AT_NS + function.PHI2_HIGH_NS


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


def measure_edge(trace, cycle, name, vdd, nets=NETS):
    """One timed cycle: the encoder, shifter and sel delays."""
    start = function.cycle_start(cycle)
    phi2_at = start + function.PHI2_AT_NS
    end = phi2_at + function.PHI2_HIGH_NS
    rising = name == "rising"

    therm = edge_time(trace, function.THERM[0], start, phi2_at, vdd)
    encoder = latest(trace, nets["encoder"], therm, phi2_at, vdd, rising) - therm
    shifter = latest(trace, nets["shifter"], therm, phi2_at, vdd, rising) - therm
    clock = edge_time(trace, "phi2", phi2_at - function.GAP_NS, phi2_at + function.PHI2_HIGH_NS / 2, vdd)
    t_sel = latest(trace, nets["sel"], clock, end, vdd, rising) - clock
    return Edge(name, cycle, pointer_at(trace, nets["pointer"], therm, vdd), encoder, shifter, t_sel)


def worst(edges, key):
    """The larger of a delay over the timed edges; a missing or NaN value raises."""
    values = [getattr(edge, key) for edge in edges]
    if not values:
        raise DelayError("no timed edge")
    for edge, value in zip(edges, values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DelayError(f"{key} of the {edge.name} edge is {value!r}")
    return max(values)


def measure(trace, vdd, nets=NETS):
    """Both timed edges; where the pointer is probed, a pointer other than 31 at either raises."""
    edges = tuple(measure_edge(trace, cycle, name, vdd, nets) for cycle, name in TIMED.items())
    for edge in edges:
        if nets["pointer"] and edge.pointer != POINTER_HELD:
            raise DelayError(f"the {edge.name} edge of cycle {edge.cycle} was taken with the pointer at "
                             f"{edge.pointer}, not {POINTER_HELD}")
    return Figures(edges, worst(edges, "encoder_ns"), worst(edges, "shifter_ns"), worst(edges, "t_sel_ns"))


# run

def simulate(header, netlist, folder, vdd, load_ff, options=OPTIONS, max_step_ps=MAX_STEP_PS):
    """The three cycles in one ngspice process; returns the figures and the analysis time."""
    folder = Path(folder)
    names = probes()
    vectors = " ".join(f"v({name})" for name in names)
    (folder / "delay.txt").unlink(missing_ok=True)
    with ngspice.Session(deck(header, netlist, load_ff, options), folder, "pdwa_delay.sp") as session:
        started = time.monotonic()
        session.command(function.WRDATA + [
                         f"tran {max_step_ps:g}p {stop_ns():g}n 0 {max_step_ps:g}p",
                         f"wrdata delay.txt {vectors}"])
        seconds = time.monotonic() - started
    trace = function.read_trace(folder / "delay.txt", names)
    return measure(trace, vdd), seconds


# sel edges for the settling bench

# From reset, every sel rises at cycle 0's phi2 edge (31 from pointer 0) and falls at
# cycle 1's (0 from pointer 31). The run stops EDGE_READ_NS after the second edge.
EDGE_CODES = (31, 0)
EDGE_CYCLES = {0: True, 1: False}
EDGE_READ_NS = 2.0

# At the function bench's settings the transitions read 20 ps long against a tight run.
# A source whose corners lie every GRID_PS over GRID_NS from each phi2 edge puts time
# points there, and the edges then read within a few ps of the tight run.
GRID_PS = 20
GRID_NS = 0.8


@dataclass(frozen=True)
class SelEdge:
    rising: bool
    middle_ns: float        # phi2 edge to the last sel crossing half the supply
    transition_ns: float    # that sel's 10% to 90%
    net: str


def sel_edge(trace, cycle, rising, vdd):
    """The last sel to switch at a cycle's phi2 edge: its middle and its transition."""
    phi2_at = function.cycle_start(cycle) + function.PHI2_AT_NS
    end = phi2_at + EDGE_READ_NS
    clock = edge_time(trace, "phi2", phi2_at - function.GAP_NS, end, vdd)
    window = trace.time_ns <= end
    middles = []
    for net in function.SEL:
        settled(trace.time_ns, trace.values[net], clock, end, vdd, rising, net)
        middles.append((crossing(trace.time_ns[window], trace.values[net][window], vdd / 2, clock), net))
    middle, net = max(middles)
    low = crossing(trace.time_ns[window], trace.values[net][window], BAND * vdd, clock)
    high = crossing(trace.time_ns[window], trace.values[net][window], (1 - BAND) * vdd, clock)
    transition = high - low if rising else low - high
    if not transition > 0:
        raise DelayError(f"{net}: its 10% and 90% crossings at {low:.3f} and {high:.3f} ns are in the wrong order "
                         f"for a {'rising' if rising else 'falling'} edge")
    return SelEdge(rising, middle - clock, transition, net)


def time_grid():
    """A source on its own node whose corners force time points after each timed phi2 edge."""
    corners = []
    for cycle in EDGE_CYCLES:
        edge = function.cycle_start(cycle) + function.PHI2_AT_NS
        corners += [(edge + step * GRID_PS * 1e-3, step % 2 * 1e-3) for step in range(round(GRID_NS * 1e3 / GRID_PS) + 1)]
    text = " ".join(f"{at:.4f}n {level:g}" for at, level in corners)
    return [f"Vgrid grid 0 pwl(0 0 {text})", "Rgrid grid 0 1k"]


def sel_edges(header, netlist, folder, vdd, load_ff, options=function.OPTIONS, max_step_ns=function.MAX_STEP_NS):
    """Rising and falling sel edges from reset, by default at the function bench's settings."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = ("phi2",) + function.SEL
    stop = function.cycle_start(max(EDGE_CYCLES)) + function.PHI2_AT_NS + EDGE_READ_NS
    (folder / "edges.txt").unlink(missing_ok=True)
    deck_text = function.deck(header, netlist, function.Stimulus(EDGE_CODES), load_ff, options, names,
                              title="* Pseudo DWA selection logic, sel edges for the settling bench",
                              extra=time_grid())
    with ngspice.Session(deck_text, folder, "sel_edges.sp") as session:
        session.command(function.WRDATA + [
                         f"tran {min(function.STEP_NS, max_step_ns):g}n {stop:g}n 0 {max_step_ns:g}n",
                         "wrdata edges.txt " + " ".join(f"v({name})" for name in names)])
    trace = function.read_trace(folder / "edges.txt", names)
    return {rising: sel_edge(trace, cycle, rising, vdd) for cycle, rising in EDGE_CYCLES.items()}

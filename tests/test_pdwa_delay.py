"""Delay measurement of the selection logic, its bench command, and an inverter against a hand estimate."""

import copy
import functools
import hashlib
import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import pdwa_delay
from ticas import gmid, ngspice, tomlfile
from ticas.pdwa import delay, description, function, netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ticas.limits.toml"
CACHE = ROOT / "build" / "gmid"
SIZES = ROOT / "design" / "pdwa_logic.toml"
VDD = 1.62
PS = 1e-3
UNITS = 31


def ramp(time_ns, start_ns, length_ns, before, after):
    return np.interp(time_ns, [start_ns, start_ns + length_ns], [before, after])


# time grids: 250 ps steps, and uneven steps of 20 to 200 ps
COARSE = np.arange(0, 6.001, 0.25)
UNEVEN = np.concatenate([[0], np.cumsum(np.random.default_rng(7).uniform(0.02, 0.2, 60))])
GRIDS = {"coarse": COARSE, "uneven": UNEVEN[UNEVEN <= 6]}

# a full swing from 1 ns to 4 ns: vdd/2 at 2.5 ns, the band at 3.7 ns
SWING_AT_NS = 1.0
SWING_NS = 3.0
MID_NS = 2.5
BAND_NS = 3.7


def swing(time_ns, rising):
    before, after = (0, VDD) if rising else (VDD, 0)
    return ramp(time_ns, SWING_AT_NS, SWING_NS, before, after)


# settled and crossing

@pytest.mark.parametrize("rising", [False, True])
@pytest.mark.parametrize("grid", list(GRIDS))
def test_settled_reads_the_band_entry(grid, rising):
    time_ns = GRIDS[grid]
    found = delay.settled(time_ns, swing(time_ns, rising), 0.5, time_ns[-1], VDD, rising, "out")
    assert found == pytest.approx(BAND_NS, abs=PS)


@pytest.mark.parametrize("rising", [False, True])
@pytest.mark.parametrize("grid", list(GRIDS))
def test_crossing_reads_half_the_supply(grid, rising):
    time_ns = GRIDS[grid]
    assert delay.crossing(time_ns, swing(time_ns, rising), VDD / 2, 0.5) == pytest.approx(MID_NS, abs=PS)


def test_crossing_takes_the_last_one_after_the_start():
    time_ns = np.linspace(0, 6, 601)
    pulse = ramp(time_ns, 1.0, 0.2, 0, VDD) - ramp(time_ns, 3.0, 0.2, 0, VDD)
    assert delay.crossing(time_ns, pulse, VDD / 2, 0) == pytest.approx(3.1, abs=PS)
    assert delay.crossing(time_ns, pulse, VDD / 2, 3.5) is None


def test_settled_takes_the_last_entry_after_a_glitch():
    # in the band at 3.7 ns, out again at 4.5 ns, back at 5.2 ns
    time_ns = np.linspace(0, 6, 601)
    volts = swing(time_ns, False) + ramp(time_ns, 4.4, 0.2, 0, 0.5) - ramp(time_ns, 5.1, 0.2, 0, 0.5)
    found = delay.settled(time_ns, volts, 0.5, 6, VDD, False, "out")
    assert found == pytest.approx(5.1 + 0.2 * (0.5 - 0.1 * VDD) / 0.5, abs=PS)


def test_output_short_of_its_band_fails():
    time_ns = COARSE
    volts = ramp(time_ns, SWING_AT_NS, SWING_NS, VDD, 0.2 * VDD)
    with pytest.raises(delay.DelayError, match=r"^out: not within 10% of the rail by 6.000 ns on a falling edge$"):
        delay.settled(time_ns, volts, 0.5, 6, VDD, False, "out")


def test_edge_of_the_wrong_direction_fails():
    with pytest.raises(delay.DelayError, match="not within 10% of the rail by 6.000 ns on a rising edge"):
        delay.settled(COARSE, swing(COARSE, False), 0.5, 6, VDD, True, "out")


@pytest.mark.parametrize("rising", [False, True])
def test_output_that_never_leaves_its_band_fails(rising):
    volts = np.full(COARSE.size, VDD if rising else 0.0)
    with pytest.raises(delay.DelayError, match=r"^out: did not leave the band after 0.500 ns, so it did not toggle"):
        delay.settled(COARSE, volts, 0.5, 6, VDD, rising, "out")


def test_nan_in_the_window_fails():
    volts = swing(COARSE, True)
    volts[10] = math.nan
    with pytest.raises(delay.DelayError, match=r"^out: a value is not finite$"):
        delay.settled(COARSE, volts, 0.5, 6, VDD, True, "out")


@pytest.mark.parametrize("index", [3, 10, 20])
def test_crossing_refuses_a_nan(index):
    # before the crossing, on it, and after it
    volts = swing(COARSE, True)
    volts[index] = math.nan
    with pytest.raises(delay.DelayError, match="not finite"):
        delay.crossing(COARSE, volts, VDD / 2, 0.5)


def test_window_of_one_point_fails():
    with pytest.raises(delay.DelayError, match=r"^out: fewer than two points from 2.700 to 2.800 ns$"):
        delay.settled(COARSE, swing(COARSE, True), 2.7, 2.8, VDD, True, "out")
    with pytest.raises(delay.DelayError, match=r"^fewer than two points after 5.900 ns$"):
        delay.crossing(COARSE, swing(COARSE, True), VDD / 2, 5.9)


# worst and least

def edge(name, **delays):
    values = {"encoder_ns": 1.0, "shifter_ns": 1.0, "sel_ns": 2.0, "sel_settle_ns": 3.4, "sel_margin_ns": 4.0,
              **delays}
    return delay.Edge(name, 1 if name == "falling" else 2, delay.POINTER_HELD, **values)


@pytest.mark.parametrize("first, second", [(2.1, 2.4), (2.4, 2.1)])
def test_worst_takes_the_larger(first, second):
    edges = (edge("falling", shifter_ns=first), edge("rising", shifter_ns=second))
    assert delay.worst(edges, "shifter_ns") == 2.4


@pytest.mark.parametrize("first, second", [(3.1, 3.4), (3.4, 3.1)])
def test_least_takes_the_smaller(first, second):
    edges = (edge("falling", sel_margin_ns=first), edge("rising", sel_margin_ns=second))
    assert delay.least(edges, "sel_margin_ns") == 3.1


def test_worst_of_no_edge_fails():
    with pytest.raises(delay.DelayError, match="no timed edge"):
        delay.worst((), "encoder_ns")
    with pytest.raises(delay.DelayError, match="no timed edge"):
        delay.least((), "sel_margin_ns")


@pytest.mark.parametrize("value", [math.nan, None])
def test_worst_refuses_a_missing_value(value):
    edges = (edge("falling"), edge("rising", sel_ns=value))
    with pytest.raises(delay.DelayError, match="sel_ns of the rising edge is"):
        delay.worst(edges, "sel_ns")
    edges = (edge("falling"), edge("rising", sel_margin_ns=value))
    with pytest.raises(delay.DelayError, match="sel_margin_ns of the rising edge is"):
        delay.least(edges, "sel_margin_ns")


# the encoder's deepest paths

GATES = {"inv": lambda a: 1 - a, "nand2": lambda a, b: 1 - (a & b), "nor2": lambda a, b: 1 - (a | b)}
ENCODER_GATES = description.encoder()


def output(gate, levels):
    return GATES[description.VARIANTS[gate.variant]](*[levels[net] for net in gate.inputs])


@functools.cache
def steady(code):
    """Every encoder net's level with the thermometer code held at code."""
    levels = {description.therm(index): int(index < code) for index in range(UNITS)}
    changed = True
    while changed:
        changed = False
        for gate in ENCODER_GATES:
            level = output(gate, levels)
            changed |= levels.get(gate.outputs[0]) != level
            levels[gate.outputs[0]] = level
    return levels


def unit_delay(before, after):
    """Last change of each code bit, in gate delays, when the thermometer code goes from
    before to after with every gate taking one step."""
    levels = {**steady(before), **{description.therm(index): int(index < after) for index in range(UNITS)}}
    last = {}
    for step in range(1, len(ENCODER_GATES)):
        changed = {}
        for gate in ENCODER_GATES:
            level = output(gate, levels)
            if level != levels[gate.outputs[0]]:
                changed[gate.outputs[0]] = level
        if not changed:
            break
        levels.update(changed)
        last.update(dict.fromkeys(changed, step))
    assert sum(levels[f"code{bit}"] << bit for bit in range(5)) == after
    return {bit: last[f"code{bit}"] for bit in range(5) if (before ^ after) >> bit & 1}


def deepest():
    """The largest unit delay of each code bit and direction over every code change."""
    found = {}
    for before in range(UNITS + 1):
        for after in range(UNITS + 1):
            if before != after:
                for bit, depth in unit_delay(before, after).items():
                    key = (bit, after >> bit & 1)
                    found[key] = max(found.get(key, 0), depth)
    return found


def test_encoder_edges_reach_every_bit_through_its_deepest_tree():
    wanted = deepest()
    reached = {}
    for cycle in list(delay.TIMED) + list(delay.ENCODER_TIMED):
        before, after = delay.CODES[cycle - 1], delay.CODES[cycle]
        for bit, depth in unit_delay(before, after).items():
            key = (bit, after >> bit & 1)
            reached[key] = max(reached.get(key, 0), depth)
    assert reached == wanted
    # 2 to 1 passes one gate more than 31 to 0 (design review DR-24)
    assert unit_delay(2, 1)[0] == unit_delay(31, 0)[0] + 1


# synthetic bench trace

RAMP_NS = 0.2
STEP_NS = 0.02

# the figures built into the trace, per edge; each part is worst at a different edge, the
# encoder at an encoder edge
BUILT = {"falling": {"encoder_ns": 1.9, "shifter_ns": 2.3, "sel_ns": 2.45},
         "rising": {"encoder_ns": 1.6, "shifter_ns": 2.6, "sel_ns": 2.9},
         "15 to 16": {"encoder_ns": 2.1}, "16 to 15": {"encoder_ns": 1.7}}
NAMES = {**delay.TIMED, **delay.ENCODER_TIMED}
OTHER_NS = 1.0      # delay of every output in a cycle that is not timed
GROUPS = {"shifter_ns": delay.SHIFTER, "sel_ns": function.SEL}


def therm_ns(cycle):
    return function.cycle_start(cycle) + function.VALID_NS - function.THERM_EDGE_NS / 2


def phi1_ns(cycle):
    return function.cycle_start(cycle) + function.EDGE_NS / 2


def points(moves, first):
    """Corners of a net that starts at first and moves to each (time, level) over RAMP_NS.

    A move's time is where the net enters the band of its new level.
    """
    found = [(0.0, first)]
    for at_ns, level in moves:
        if level != found[-1][1]:
            found += [(at_ns - (1 - delay.BAND) * RAMP_NS, found[-1][1]), (at_ns + delay.BAND * RAMP_NS, level)]
    return found


def edges(times_ns, first, width_ns):
    """Corners of an input that crosses vdd/2 at each time, toggling from first."""
    found = [(0.0, first)]
    for at_ns in times_ns:
        found += [(at_ns - width_ns / 2, found[-1][1]), (at_ns + width_ns / 2, 1 - found[-1][1])]
    return found


def therm_net(index):
    levels = [int(index < code) for code in delay.CODES]
    times = [therm_ns(cycle) for cycle in range(len(levels)) if levels[cycle] != ([0] + levels)[cycle]]
    return edges(times, 0, function.THERM_EDGE_NS)


def built_nets(pointers, built):
    """Corners of every probed net, in parts of vdd; pointers is the pointer held from each cycle on."""
    nets = {net: therm_net(function.THERM.index(net)) for net in delay.inputs() if net != "phi1"}
    nets["phi1"] = edges([at for cycle in range(-1, len(delay.CODES))
                          for at in (phi1_ns(cycle), phi1_ns(cycle) + function.PHI1_HIGH_NS)], 0, function.EDGE_NS)

    # code bits follow the codes; the last bit to settle is the highest that moves
    for bit, net in enumerate(delay.ENCODER):
        moves = []
        for cycle, code in enumerate(delay.CODES):
            before = delay.CODES[cycle - 1] if cycle else 0
            moved = [index for index in range(5) if (before ^ code) >> index & 1]
            rank = moved[::-1].index(bit) if bit in moved else 0
            late = built[NAMES[cycle]]["encoder_ns"] if cycle in NAMES else OTHER_NS
            moves.append((therm_ns(cycle) + late - 0.01 * rank, code >> bit & 1))
        nets[net] = points(moves, 0)

    # the shifter and sel move in cycles 0 to 2 only, all together
    for key, group in GROUPS.items():
        for index, net in enumerate(group):
            moves = []
            for cycle in range(3):
                name = NAMES.get(cycle, "rising")
                # the slowest net is the last of its group on a falling edge, the first on a rising one
                rank = len(group) - 1 - index if name == "falling" else index
                late = built[name][key] if cycle in NAMES else OTHER_NS
                moves.append((therm_ns(cycle) + late - 0.01 * rank, int(name == "rising")))
            nets[net] = points(moves, 0)

    # the pointer moves early in phi1, before the thermometer edge
    for bit, net in enumerate(function.POINTER):
        levels = {cycle: pointer >> bit & 1 for cycle, pointer in pointers.items()}
        moves = [(function.cycle_start(cycle) + 0.3, levels[cycle]) for cycle in sorted(levels)]
        nets[net] = points(moves, 0)
    return nets


def built_trace(pointers=None, built=BUILT):
    pointers = {1: 31, 2: 31} if pointers is None else pointers
    nets = built_nets(pointers, built)
    corners = [at for found in nets.values() for at, _ in found]
    stop = delay.stop_ns()
    time_ns = np.union1d(np.arange(0, stop, STEP_NS), [at for at in corners if 0 <= at <= stop] + [stop])
    values = {net: VDD * np.interp(time_ns, *zip(*found)) for net, found in nets.items()}
    return function.Trace(time_ns, {net: values[net] for net in delay.probes()})


def write_trace(path, trace, names):
    lines = ["time " + " ".join(f"v({name})" for name in names)]
    for row, at_ns in enumerate(trace.time_ns):
        lines.append(f"{at_ns * 1e-9:.9e} " + " ".join(f"{trace.values[name][row]:.6g}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def check_figures(figures):
    assert [(found.name, found.cycle, found.pointer) for found in figures.edges] == \
        [("falling", 1, 31), ("rising", 2, 31), ("15 to 16", 4, 31), ("16 to 15", 5, 31)]
    for found in figures.edges:
        for key, value in BUILT[found.name].items():
            assert getattr(found, key) == pytest.approx(value, abs=PS), (found.name, key)
    assert figures.encoder_ns == pytest.approx(2.1, abs=PS)
    assert figures.shifter_ns == pytest.approx(2.6, abs=PS)
    assert figures.sel_ns == pytest.approx(2.9, abs=PS)
    assert figures.total_ns == pytest.approx(4.7, abs=PS)

    # the code arrives 1.425 ns after the phi1 edge's middle, which falls 7.515 ns later
    arrival = function.VALID_NS - (function.THERM_EDGE_NS + function.EDGE_NS) / 2
    assert figures.sel_settle_ns == pytest.approx(arrival + 2.9, abs=PS)
    assert figures.sel_margin_ns == pytest.approx(function.PHI1_HIGH_NS - arrival - 2.9, abs=PS)


def test_measure_reads_the_built_figures():
    check_figures(delay.measure(built_trace(), VDD))


def test_measure_reads_the_figures_from_a_trace_file(tmp_path):
    path = write_trace(tmp_path / "delay.txt", built_trace(), delay.probes())
    check_figures(delay.measure(function.read_trace(path, delay.probes()), VDD))


@pytest.mark.parametrize("name, cycle, pointers", [("falling", 1, {1: 30, 2: 31}),
                                                    ("rising", 2, {1: 31, 2: 30})])
def test_pointer_of_30_at_one_edge_fails(name, cycle, pointers):
    with pytest.raises(delay.DelayError, match=f"^the {name} edge of cycle {cycle} was taken with the pointer "
                                               f"at 30, not 31$"):
        delay.measure(built_trace(pointers), VDD)


def test_pointer_between_levels_fails():
    trace = built_trace()
    net = function.POINTER[3]
    trace.values[net][trace.time_ns >= function.cycle_start(2)] = VDD / 2
    with pytest.raises(delay.DelayError, match="the rising edge of cycle 2 was taken with the pointer at None"):
        delay.measure(trace, VDD)


@pytest.mark.parametrize("encoder", [(1.9, 2.1), (2.1, 1.9)], ids=["encoder-edge-worse", "whole-edge-worse"])
def test_encoder_takes_the_worse_stimulus_in_both_orders(encoder):
    built = {name: dict(values) for name, values in BUILT.items()}
    built["falling"]["encoder_ns"], built["15 to 16"]["encoder_ns"] = encoder
    found = delay.measure(built_trace(built=built), VDD)
    assert found.encoder_ns == pytest.approx(2.1, abs=PS)
    assert found.total_ns == pytest.approx(2.1 + 2.6, abs=PS)


def test_sel_that_settles_after_phi1_falls_reads_a_negative_margin():
    built = {name: dict(values) for name, values in BUILT.items()}
    built["rising"]["sel_ns"] = 6.5
    found = delay.measure(built_trace(built=built), VDD)
    assert found.sel_margin_ns < 0
    assert found.sel_margin_ns == pytest.approx(function.PHI1_HIGH_NS + function.EDGE_NS / 2
                                                - (function.VALID_NS - function.THERM_EDGE_NS / 2) - 6.5, abs=PS)


# a net held high from a cycle on: the shifter output should rise there, the code bit fall
@pytest.mark.parametrize("net, cycle, message", [
    (delay.SHIFTER[7], 2, "did not leave the band after .* on a rising edge"),
    (delay.ENCODER[2], 4, "not within 10% of the rail by .* on a falling edge"),
], ids=["shifter-whole-edge", "encoder-edge"])
def test_output_that_does_not_toggle_fails(net, cycle, message):
    trace = built_trace()
    trace.values[net][trace.time_ns >= function.cycle_start(cycle)] = VDD
    with pytest.raises(delay.DelayError, match=rf"^{re.escape(net)}: {message}$"):
        delay.measure(trace, VDD)


def test_trace_without_a_vector_fails(tmp_path):
    names = delay.probes()
    path = write_trace(tmp_path / "delay.txt", built_trace(), names[:-1])
    with pytest.raises(function.FunctionError, match="has columns"):
        function.read_trace(path, names)


def test_garbled_trace_fails(tmp_path):
    path = write_trace(tmp_path / "delay.txt", built_trace(), delay.probes())
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace(" ", " 1.6x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(function.FunctionError, match="line 401 does not parse"):
        function.read_trace(path, delay.probes())


# bench command

def figures(encoder_ns, shifter_ns):
    found = (edge("falling", encoder_ns=encoder_ns, shifter_ns=shifter_ns, sel_ns=2.4, sel_settle_ns=3.8,
                  sel_margin_ns=3.7),
             edge("rising", encoder_ns=encoder_ns - 0.1, shifter_ns=shifter_ns - 0.2, sel_ns=2.3,
                  sel_settle_ns=3.7, sel_margin_ns=3.8),
             delay.Edge("15 to 16", 4, 15, encoder_ns - 0.2))
    return delay.Figures(found, encoder_ns, shifter_ns, 2.4, 3.8, 3.7)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The bench's environment, and a simulate that records its calls and returns the figures given."""
    folder = tmp_path / "run"
    folder.mkdir()
    for key, value in {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
                       "SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.62"}.items():
        monkeypatch.setenv(key, str(value))
    calls = []

    def use(result):
        def simulate(header, netlist_path, run_folder, vdd, load_ff):
            calls.append((vdd, load_ff))
            if isinstance(result, Exception):
                raise result
            return result, 12.5
        monkeypatch.setattr(delay, "simulate", simulate)
        return calls
    return use


def printed_figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            found[key] = value
    return found


def test_bench_prints_the_figures(bench, capsys):
    calls = bench(figures(1.9, 2.6))
    assert pdwa_delay.main() == 0
    assert calls == [(1.62, sizing.sel_load_ff(tomlfile.read(SIZES)))]
    printed = capsys.readouterr().out
    assert printed_figures(printed) == {"analysis_s": "12.5", "encoder_ns": "1.900000", "shifter_ns": "2.600000",
                                        "sel_ns": "2.400000", "sel_settle_ns": "3.800000",
                                        "sel_margin_ns": "3.700000", "total_ns": "4.500000"}
    assert "falling 1 31 1.9000 2.6000 2.4000 3.8000 3.7000" in printed
    assert "rising 2 31 1.8000 2.4000 2.3000 3.7000 3.8000" in printed
    assert "15 to 16 4 15 1.7000 - - - -" in printed


def test_bench_prints_a_total_past_the_limit_as_it_is(bench, capsys):
    limits = tomllib.loads(LIMITS.read_text())
    limit = next(spec["max"] for spec in limits["spec"] if spec["name"] == "selection_delay")
    assert limit == 7.8
    bench(figures(3.9, 3.900001))
    assert pdwa_delay.main() == 0
    total = printed_figures(capsys.readouterr().out)["total_ns"]
    assert total == "7.800001"
    assert float(total) > limit


@pytest.mark.parametrize("vdd", [None, "", "1.6x", "nan", "-1.62"])
def test_bench_without_a_usable_supply_fails(bench, capsys, monkeypatch, vdd):
    calls = bench(figures(1.9, 2.6))
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD")
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert pdwa_delay.main() == 1
    printed = capsys.readouterr()
    assert calls == []
    assert "total_ns =" not in printed.out
    assert printed.err.startswith("pdwa_delay: SIGNOFF_VDD is not ")


@pytest.mark.parametrize("error", [delay.DelayError("xdut.b4_7: did not leave the band"),
                                   function.FunctionError("trace delay.txt line 9 does not parse")])
def test_bench_with_a_failed_measurement_fails(bench, capsys, error):
    bench(error)
    assert pdwa_delay.main() == 1
    printed = capsys.readouterr()
    assert "total_ns =" not in printed.out
    assert printed.err == f"pdwa_delay: {error}\n"


# inverter driving four of its own against a hand estimate

FANOUT = 4
TEMP_C = 27
EDGE_PS = 10
RISE_NS = 0.2
HIGH_NS = 1.0
STOP_NS = 2.5

# the measured delay must be within this part of the hand estimate
AGREEMENT = 0.35
DISTINCT = 1.5


def fanout_deck(sizes):
    lines = ["* selection logic inverter driving four of its own",
             ngspice.model_header("tt", temp=TEMP_C)]
    lines += netlist.subcircuit("inv", sizes)
    lines += [f"Vdd supply 0 {VDD:g}",
              f"Vin a 0 pulse(0 {VDD:g} {RISE_NS:g}n {EDGE_PS}p {EDGE_PS}p {HIGH_NS:g}n {2 * STOP_NS:g}n)",
              "Xdriver a y supply 0 pdwa_inv"]
    lines += [f"Xload{index} y load{index} supply 0 pdwa_inv" for index in range(FANOUT)]
    step = delay.STEP_PS
    lines += [".save v(a) v(y)", f".options {delay.OPTIONS}",
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=9",
              f"tran {step:g}p {STOP_NS:g}n 0 {step:g}p", "wrdata fanout.txt v(a) v(y)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured_ps(trace, start_ns, end_ns, rising):
    """From the input's vdd/2 crossing to the output entering its band, the output rising or falling."""
    inside = trace.time_ns <= end_ns
    at = delay.crossing(trace.time_ns[inside], trace.values["a"][inside], VDD / 2, start_ns)
    assert at is not None
    return (delay.settled(trace.time_ns, trace.values["y"], at, end_ns, VDD, rising, "y") - at) * 1e3


def hand_ps(table, device, width_um, length_um, load_ff):
    """Integral of C dV / I over the swing, I the on-current at |vgs| = vdd.

    The pulling device's |vds| runs from vdd down to the band's edge on either
    edge. Above the largest tabulated vds (0.8 V) the current is held at its
    value there, which is a little low in saturation.
    """
    assert table.vgs[-1] == pytest.approx(VDD)
    vds = np.array(table.vds)
    current = np.array([table.sweep(device, length_um, value)["id"][-1] for value in vds]) * width_um
    volts = np.linspace(delay.BAND * VDD, VDD, 2001)
    assert volts[0] >= vds[0]
    return float(np.trapezoid(load_ff * 1e-15 / np.interp(volts, vds, current), volts) * 1e12)


@pytest.fixture(scope="module")
def typical():
    table = gmid.table("tt", cache=CACHE, limits=LIMITS)
    assert (table.corner.process, table.corner.temp_c, table.corner.vdd) == ("tt", TEMP_C, VDD)
    return table


def test_inverter_delay_agrees_with_the_hand_estimate(tmp_path, typical):
    sizes = tomlfile.read(SIZES)
    widths = netlist.widths(sizes, "inv")
    length = sizes["length_um"]
    ngspice.run(fanout_deck(sizes), tmp_path, "fanout.sp")
    trace = function.read_trace(tmp_path / "fanout.txt", ("a", "y"))
    measured = {"falling": measured_ps(trace, 0, RISE_NS + HIGH_NS - 0.1, False),
                "rising": measured_ps(trace, RISE_NS + HIGH_NS - 0.1, STOP_NS, True)}

    # four gates and the driver's own drain junctions
    caps = sizing.capacitance([typical], length)
    load_ff = sum(widths[polarity] * (FANOUT * caps["gate"][polarity] + caps["junction"][polarity])
                  for polarity in widths)
    hand = {"falling": hand_ps(typical, sizes["nfet"], widths["nfet"], length, load_ff),
            "rising": hand_ps(typical, sizes["pfet"], widths["pfet"], length, load_ff)}
    for name in measured:
        print(f"{name}: measured {measured[name]:.1f} ps, hand {hand[name]:.1f} ps, load {load_ff:.2f} fF")

    for name, other in (("falling", "rising"), ("rising", "falling")):
        assert abs(measured[name] / hand[name] - 1) <= AGREEMENT, (name, measured, hand)
        if max(hand.values()) / min(hand.values()) > DISTINCT:
            assert abs(measured[name] - hand[name]) < abs(measured[name] - hand[other]), (name, measured, hand)


# the bench's transient settings against tight ones

TIGHT = ROOT / "tests" / "cases" / "pdwa_delay_tight.json"
NETLIST = ROOT / "cells" / "pdwa_logic.spice"
FIGURES = ("encoder_ns", "shifter_ns", "sel_ns", "sel_settle_ns", "total_ns")

# the bench's figures may sit this far from the tight run's
SETTINGS_PS = 20


def settings_differences(found, netlist_text):
    """What keeps a tight-run record from standing for the bench as it is now."""
    problems = []
    if found.get("netlist_sha256") != hashlib.sha256(netlist_text).hexdigest():
        problems.append("the record is of another netlist; run tests/cases/make_pdwa_delay_tight.py")
    bench, tight = found.get("bench", {}), found.get("tight", {})
    if (bench.get("options"), bench.get("step_ps"), bench.get("max_step_ns")) != \
            (delay.OPTIONS, delay.STEP_PS, delay.MAX_STEP_NS):
        problems.append(f"the record's bench settings {bench.get('options')!r} at {bench.get('step_ps')} ps "
                        f"and {bench.get('max_step_ns')} ns are not the bench's")
    if (tight.get("options"), tight.get("step_ps"), tight.get("max_step_ns")) != \
            (delay.TIGHT_OPTIONS, delay.TIGHT_STEP_PS, delay.TIGHT_STEP_PS * PS):
        problems.append("the record's tight settings are not delay.TIGHT_OPTIONS with TIGHT_STEP_PS everywhere")
    for name in FIGURES:
        values = (bench.get(name), tight.get(name))
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   for value in values):
            problems.append(f"{name} is missing or not a number: {values}")
        elif abs(values[0] - values[1]) > SETTINGS_PS * PS:
            problems.append(f"{name} {values[0]:.4f} ns with the bench's settings, {values[1]:.4f} ns tight")
    return problems


@pytest.fixture(scope="module")
def tight_record():
    return json.loads(TIGHT.read_text())


def test_bench_settings_read_the_tight_figures(tight_record):
    assert settings_differences(tight_record, NETLIST.read_bytes()) == []


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("sign", [1, -1])
def test_settings_record_just_past_the_tolerance_fails(tight_record, name, sign):
    for offset, passes in ((0.99, True), (1.01, False)):
        record = copy.deepcopy(tight_record)
        record["bench"][name] = record["tight"][name] + sign * offset * SETTINGS_PS * PS
        assert (settings_differences(record, NETLIST.read_bytes()) == []) == passes


@pytest.mark.parametrize("spoil", ["netlist", "missing", "text", "settings", "coarse step"])
def test_a_stale_or_garbled_settings_record_fails(tight_record, spoil):
    record = copy.deepcopy(tight_record)
    netlist_text = NETLIST.read_bytes()
    if spoil == "netlist":
        netlist_text += b"* changed\n"
    elif spoil == "missing":
        del record["tight"]["sel_ns"]
    elif spoil == "text":
        record["bench"]["total_ns"] = "0.95"
    elif spoil == "settings":
        record["bench"]["step_ps"] = 50
    else:
        record["bench"]["max_step_ns"] = 2.0
    assert settings_differences(record, netlist_text)

"""Delay measurement of the selection logic, its bench command, and an inverter against a hand estimate."""

import copy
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
from ticas.pdwa import delay, function, netlist, sizing

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ticas.limits.toml"
CACHE = ROOT / "build" / "gmid"
SIZES = ROOT / "design" / "pdwa_logic.toml"
VDD = 1.62
PS = 1e-3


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


# worst

def edge(name, **delays):
    values = {"encoder_ns": 1.0, "shifter_ns": 1.0, "t_sel_ns": 0.5, **delays}
    return delay.Edge(name, 1 if name == "falling" else 2, delay.POINTER_HELD, **values)


@pytest.mark.parametrize("first, second", [(2.1, 2.4), (2.4, 2.1)])
def test_worst_takes_the_larger(first, second):
    edges = (edge("falling", shifter_ns=first), edge("rising", shifter_ns=second))
    assert delay.worst(edges, "shifter_ns") == 2.4


def test_worst_of_no_edge_fails():
    with pytest.raises(delay.DelayError, match="no timed edge"):
        delay.worst((), "encoder_ns")


@pytest.mark.parametrize("value", [math.nan, None])
def test_worst_refuses_a_missing_value(value):
    edges = (edge("falling"), edge("rising", t_sel_ns=value))
    with pytest.raises(delay.DelayError, match="t_sel_ns of the rising edge is"):
        delay.worst(edges, "t_sel_ns")


# synthetic bench trace

RAMP_NS = 0.2
STEP_NS = 0.02

# the figures built into the trace, per edge; each part is worst at a different edge
BUILT = {"falling": {"encoder_ns": 1.9, "shifter_ns": 2.3, "t_sel_ns": 0.45},
         "rising": {"encoder_ns": 1.6, "shifter_ns": 2.6, "t_sel_ns": 0.52}}
CYCLES = {0: "rising", 1: "falling", 2: "rising"}
GROUPS = {"encoder_ns": delay.ENCODER, "shifter_ns": delay.SHIFTER, "t_sel_ns": function.SEL}


def therm_ns(cycle):
    return function.cycle_start(cycle) + function.VALID_NS - function.THERM_EDGE_NS / 2


def phi2_ns(cycle):
    return function.cycle_start(cycle) + function.PHI2_AT_NS + function.EDGE_NS / 2


def points(moves, first):
    """Corners of a net that starts at first and moves to each (time, level) over RAMP_NS.

    A move's time is where the net enters the band of its new level.
    """
    found = [(0.0, first)]
    for at_ns, level in moves:
        found += [(at_ns - (1 - delay.BAND) * RAMP_NS, found[-1][1]), (at_ns + delay.BAND * RAMP_NS, level)]
    return found


def edges(times_ns, first, width_ns):
    """Corners of an input that crosses vdd/2 at each time, toggling from first."""
    found = [(0.0, first)]
    for at_ns in times_ns:
        found += [(at_ns - width_ns / 2, found[-1][1]), (at_ns + width_ns / 2, 1 - found[-1][1])]
    return found


def built_nets(pointers):
    """Corners of every probed net, in parts of vdd; pointers is the pointer held from each cycle on."""
    nets = {function.THERM[0]: edges([therm_ns(cycle) for cycle in CYCLES], 0, function.THERM_EDGE_NS),
            "phi2": edges([at for cycle in range(-1, 3) for at in (phi2_ns(cycle),
                                                                   phi2_ns(cycle) + function.PHI2_HIGH_NS)],
                          0, function.EDGE_NS)}
    for key, group in GROUPS.items():
        for index, net in enumerate(group):
            moves = []
            for cycle, name in CYCLES.items():
                # the slowest net is the last of its group on a falling edge, the first on a rising one
                rank = len(group) - 1 - index if name == "falling" else index
                origin = phi2_ns(cycle) if key == "t_sel_ns" else therm_ns(cycle)
                moves.append((origin + BUILT[name][key] - 0.01 * rank, int(name == "rising")))
            nets[net] = points(moves, 0)

    # the pointer moves early in phi1, before the thermometer edge
    for bit, net in enumerate(function.POINTER):
        levels = {cycle: pointer >> bit & 1 for cycle, pointer in pointers.items()}
        moves, level = [], 0
        for cycle in sorted(levels):
            if levels[cycle] != level:
                moves.append((function.cycle_start(cycle) + 0.3, levels[cycle]))
                level = levels[cycle]
        nets[net] = points(moves, 0)
    return nets


def built_trace(pointers=None):
    pointers = {1: 31, 2: 31} if pointers is None else pointers
    nets = built_nets(pointers)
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
        [("falling", 1, 31), ("rising", 2, 31)]
    for found in figures.edges:
        for key, value in BUILT[found.name].items():
            assert getattr(found, key) == pytest.approx(value, abs=PS), (found.name, key)
    assert figures.encoder_ns == pytest.approx(1.9, abs=PS)
    assert figures.shifter_ns == pytest.approx(2.6, abs=PS)
    assert figures.t_sel_ns == pytest.approx(0.52, abs=PS)
    assert figures.total_ns == pytest.approx(4.5, abs=PS)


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


def test_output_that_does_not_toggle_fails():
    trace = built_trace()
    net = delay.SHIFTER[7]
    trace.values[net][trace.time_ns >= function.cycle_start(2)] = VDD
    with pytest.raises(delay.DelayError, match=rf"^{net}: did not leave the band after .* on a rising edge$"):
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
    found = (edge("falling", encoder_ns=encoder_ns, shifter_ns=shifter_ns, t_sel_ns=0.4),
             edge("rising", encoder_ns=encoder_ns - 0.1, shifter_ns=shifter_ns - 0.2, t_sel_ns=0.3))
    return delay.Figures(found, encoder_ns, shifter_ns, 0.4)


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
                                        "t_sel_ns": "0.400000", "total_ns": "4.500000"}
    assert "falling 1 31 1.9000 2.6000 0.4000" in printed
    assert "rising 2 31 1.8000 2.4000 0.3000" in printed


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
    step = delay.MAX_STEP_PS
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
FIGURES = ("encoder_ns", "shifter_ns", "t_sel_ns", "total_ns")

# the bench's figures may sit this far from the tight run's
SETTINGS_PS = 20


def settings_differences(found, netlist_text):
    """What keeps a tight-run record from standing for the bench as it is now."""
    problems = []
    if found.get("netlist_sha256") != hashlib.sha256(netlist_text).hexdigest():
        problems.append("the record is of another netlist; run tests/cases/make_pdwa_delay_tight.py")
    bench, tight = found.get("bench", {}), found.get("tight", {})
    if (bench.get("options"), bench.get("step_ps")) != (delay.OPTIONS, delay.MAX_STEP_PS):
        problems.append(f"the record's bench settings {bench.get('options')!r} at {bench.get('step_ps')} ps "
                        f"are not the bench's")
    if (tight.get("options"), tight.get("step_ps")) != (delay.TIGHT_OPTIONS, delay.TIGHT_STEP_PS):
        problems.append("the record's tight settings are not delay.TIGHT_OPTIONS and TIGHT_STEP_PS")
    for name in FIGURES:
        values = (bench.get(name), tight.get(name))
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                   for value in values):
            problems.append(f"{name} is missing or not a number: {values}")
        elif abs(values[0] - values[1]) > SETTINGS_PS * PS:
            problems.append(f"{name} {values[0]:.4f} ns with the bench's settings, {values[1]:.4f} ns tight")

    # the settling bench's sel edges, at the function bench's settings
    bench, tight = bench.get("sel_edges", {}), tight.get("sel_edges", {})
    if (bench.get("options"), bench.get("step_ns")) != (function.OPTIONS, function.MAX_STEP_NS):
        problems.append("the record's sel edges were not read at the function bench's settings")
    if (tight.get("options"), tight.get("step_ns")) != (delay.TIGHT_OPTIONS, delay.TIGHT_STEP_PS * PS):
        problems.append("the record's tight sel edges were not read at the tight settings")
    for direction in ("rising", "falling"):
        for name in ("middle_ns", "transition_ns"):
            values = (bench.get(direction, {}).get(name), tight.get(direction, {}).get(name))
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                       for value in values):
                problems.append(f"sel {direction} {name} is missing or not a number: {values}")
            elif abs(values[0] - values[1]) > SETTINGS_PS * PS:
                problems.append(f"sel {direction} {name} {values[0]:.4f} ns with the function bench's settings, "
                                f"{values[1]:.4f} ns tight")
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


@pytest.mark.parametrize("direction", ["rising", "falling"])
@pytest.mark.parametrize("name", ["middle_ns", "transition_ns"])
@pytest.mark.parametrize("sign", [1, -1])
def test_sel_edge_record_just_past_the_tolerance_fails(tight_record, direction, name, sign):
    for offset, passes in ((0.99, True), (1.01, False)):
        record = copy.deepcopy(tight_record)
        edges = record["bench"]["sel_edges"]
        edges[direction][name] = record["tight"]["sel_edges"][direction][name] + sign * offset * SETTINGS_PS * PS
        assert (settings_differences(record, NETLIST.read_bytes()) == []) == passes


@pytest.mark.parametrize("spoil", ["netlist", "missing", "text", "settings", "edge", "edge settings"])
def test_a_stale_or_garbled_settings_record_fails(tight_record, spoil):
    record = copy.deepcopy(tight_record)
    netlist_text = NETLIST.read_bytes()
    if spoil == "netlist":
        netlist_text += b"* changed\n"
    elif spoil == "missing":
        del record["tight"]["t_sel_ns"]
    elif spoil == "text":
        record["bench"]["total_ns"] = "0.95"
    elif spoil == "settings":
        record["bench"]["step_ps"] = 50
    elif spoil == "edge":
        del record["tight"]["sel_edges"]["falling"]
    else:
        record["bench"]["sel_edges"]["step_ns"] = 0.1
    assert settings_differences(record, netlist_text)


# sel edges for the settling bench

SEL_MIDDLE_NS = {True: 0.34, False: 0.36}
SEL_RAMP_NS = 0.125


def sel_trace(order=1, switches=True):
    """phi2 and every sel: rising at cycle 0's phi2 edge and falling at cycle 1's, a full
    ramp of SEL_RAMP_NS; the last sel to switch is the highest index, or the lowest for order -1."""
    stop = function.cycle_start(1) + function.PHI2_AT_NS + delay.EDGE_READ_NS
    nets = {"phi2": edges([at for cycle in (-1, 0, 1) for at in (phi2_ns(cycle), phi2_ns(cycle) + function.PHI2_HIGH_NS)
                           if at < stop], 0, function.EDGE_NS)}
    for index, net in enumerate(function.SEL):
        rank = index if order > 0 else len(function.SEL) - 1 - index
        found = [(0.0, 0)]
        for cycle, rising in delay.EDGE_CYCLES.items():
            middle = phi2_ns(cycle) + SEL_MIDDLE_NS[rising] - 0.002 * (len(function.SEL) - 1 - rank)
            level = int(rising) if switches or index else found[-1][1]
            found += [(middle - SEL_RAMP_NS / 2, found[-1][1]), (middle + SEL_RAMP_NS / 2, level)]
        nets[net] = found
    time_ns = np.union1d(np.arange(0, stop, STEP_NS), [at for found in nets.values() for at, _ in found
                                                        if 0 <= at <= stop] + [stop])
    return function.Trace(time_ns, {net: VDD * np.interp(time_ns, *zip(*found)) for net, found in nets.items()})


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("rising", [True, False])
def test_sel_edge_reads_the_last_sel_in_both_orders(order, rising):
    cycle = next(cycle for cycle, direction in delay.EDGE_CYCLES.items() if direction == rising)
    found = delay.sel_edge(sel_trace(order), cycle, rising, VDD)
    assert found.rising == rising
    assert found.net == function.SEL[-1 if order > 0 else 0]
    assert found.middle_ns == pytest.approx(SEL_MIDDLE_NS[rising], abs=PS)
    assert found.transition_ns == pytest.approx(0.8 * SEL_RAMP_NS, abs=PS)


def test_sel_edge_of_the_wrong_sense_fails():
    with pytest.raises(delay.DelayError, match="not within 10% of the rail"):
        delay.sel_edge(sel_trace(), 0, False, VDD)


def test_sel_that_does_not_switch_fails():
    with pytest.raises(delay.DelayError, match=f"^{re.escape(function.SEL[0])}: "):
        delay.sel_edge(sel_trace(switches=False), 0, True, VDD)


def test_phi2_edge_is_its_rise_when_phi2_falls_early():
    # phi2 high 7.4 ns instead of 7.51: its fall lies inside phi2 as the bench counts it
    trace = built_trace()
    shape = edges([at for cycle in range(-1, 3) for at in (phi2_ns(cycle), phi2_ns(cycle) + 7.4)], 0,
                  function.EDGE_NS)
    trace.values["phi2"][:] = VDD * np.interp(trace.time_ns, *zip(*shape))
    check_figures(delay.measure(trace, VDD))

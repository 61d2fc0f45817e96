import copy
import math
import re
import tomllib
from collections import Counter
from pathlib import Path
from types import SimpleNamespace

import pytest

from ticas import gmid, ngspice, tomlfile
from ticas.switches import netlist, sizing

from kit_cards import model_card

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ticas.limits.toml"
CACHE = ROOT / "build" / "gmid"

UNIT_FF = 102.245
UNITS = 31
TOP_CM_V = 0.3
SUM_WIDTH_UM = 60.0
SIZED = ("input", "refp", "refn", "reset")
UNIT_DEVICES = 26


@pytest.fixture(scope="module")
def tables():
    return sizing.corner_tables(cache=CACHE, limits=LIMITS)


@pytest.fixture(scope="module")
def sizes(tables):
    return sizing.size(UNIT_FF, UNITS, TOP_CM_V, SUM_WIDTH_UM, tables)


def run_check(sizes, tables, budgets=None):
    return sizing.check(sizes, UNIT_FF, UNITS, TOP_CM_V, tables, budgets)


# budgets at every corner

def test_every_switch_meets_its_budget_at_every_corner(sizes, tables):
    results = run_check(sizes, tables)
    names = [corner.name for corner in gmid.corners(LIMITS)]
    for kind in sizing.KINDS:
        assert list(results[kind]) == names
        for found in results[kind].values():
            assert 0 < found["rc_ns"] <= found["budget_ns"]
    sizing.require(results)


def test_input_levels_cover_the_swing():
    levels = sizing.levels_v("input", TOP_CM_V)
    assert levels[0] == pytest.approx(0.56) and levels[-1] == pytest.approx(1.06)
    assert any(abs(level - 0.81) < 1e-9 for level in levels)
    assert len(levels) >= 50
    assert sizing.levels_v("reset", 0.305)[0] == pytest.approx(0.255)


def test_worst_agrees_with_direct_lookups(sizes, tables):
    results = run_check(sizes, tables)
    switch = sizes["input"]
    for table in tables:
        direct = max(table.switch_resistance("tg_01v8_lvt", level) / switch["w_um"] * UNIT_FF * 1e-6
                     for level in (0.56, 0.7, 0.81, 0.95, 1.06))
        assert results["input"][table.corner.name]["rc_ns"] >= direct * (1 - 1e-12)
    sum_load = UNITS * UNIT_FF / 2
    for table in tables:
        direct = table.switch_resistance("nfet_01v8", TOP_CM_V + 0.05) / SUM_WIDTH_UM * sum_load * 1e-6
        assert results["sum"][table.corner.name]["rc_ns"] == pytest.approx(direct, rel=1e-9)


# second method
# Each switch alone in a plain .op at ss -40 C, gate at the supply, with a small current
# forced through it. The input gate is measured at its worst level, the top of its
# resistance hump, where a few mV of drop do not move the reading.

FORCED_A = 1e-6
DIRECT_WIDTH_UM = 5.0


def table_of(tables, name):
    return next(table for table in tables if table.corner.name == name)


def resistance_deck(corner, points, lengths):
    lines = [f"* switch resistance at {corner.name}", ngspice.model_header(corner.process, temp=corner.temp_c),
             f"Vhigh high 0 {corner.vdd:g}"]
    for kind, (device, level) in points.items():
        lines += [f"Vlevel_{kind} level_{kind} 0 {level:g}", f"Iforce_{kind} 0 drain_{kind} {FORCED_A:g}"]
        for part, length in zip(gmid.TRANSMISSION_GATES.get(device, (device,)), lengths[kind]):
            gate, body = ("0", "high") if part.startswith("p") else ("high", "0")
            lines.append(f"X{kind}_{part} drain_{kind} {gate} level_{kind} {body} {gmid.PREFIX}{part} "
                         f"w={DIRECT_WIDTH_UM:g} l={length:g}")
    lines += [".control", "option numdgt=9", "op"]
    lines += [f"print v(drain_{kind})-v(level_{kind})" for kind in points]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_resistance_table_against_direct_op(sizes, tables, tmp_path):
    table = table_of(tables, "ss_cold")
    worst_input = run_check(sizes, tables)["input"]["ss_cold"]["level_v"]
    assert 0.8 < worst_input < 1.0
    points = {"input": (sizing.DEVICES["input"], worst_input),
              "refp": (sizing.DEVICES["refp"], sizing.REFP_V),
              "refn": (sizing.DEVICES["refn"], sizing.REFN_V)}
    lengths = {kind: table.switch_length_um(device) for kind, (device, _) in points.items()}
    log = ngspice.run(resistance_deck(table.corner, points, lengths), tmp_path)
    drops = dict(re.findall(r"^v\(drain_(\w+)\)-v\(level_\w+\) = (\S+)", log, re.MULTILINE))
    assert set(drops) == set(points)
    for kind, (device, level) in points.items():
        direct = float(drops[kind]) / FORCED_A * DIRECT_WIDTH_UM
        assert table.switch_resistance(device, level) == pytest.approx(direct, rel=0.05), kind


# thresholds

@pytest.mark.parametrize("budget", list(sizing.BUDGETS_NS))
def test_budget_just_under_and_over_the_achieved(sizes, tables, budget):
    results = run_check(sizes, tables)
    achieved = max(found["rc_ns"] for kind in sizing.KINDS if sizing.BUDGET_NAMES[kind] == budget
                   for found in results[kind].values())
    sizing.require(run_check(sizes, tables, {budget: achieved * 1.05}))
    with pytest.raises(sizing.SwitchError, match=r"switch at corner \w+: R\*C .* ns at .* V is over its"):
        sizing.require(run_check(sizes, tables, {budget: achieved * 0.95}))


@pytest.mark.parametrize("kind", SIZED)
def test_smallest_grid_width_without_margin(tables, kind):
    tight = sizing.size(UNIT_FF, UNITS, TOP_CM_V, SUM_WIDTH_UM, tables, margin=0)
    sizing.require(run_check(tight, tables))
    narrower = copy.deepcopy(tight)
    narrower[kind]["w_um"] -= sizing.GRID_UM
    with pytest.raises(sizing.SwitchError, match=rf"^{kind} switch at corner"):
        sizing.require(run_check(narrower, tables))


def test_margin_is_applied(sizes, tables):
    tight = sizing.size(UNIT_FF, UNITS, TOP_CM_V, SUM_WIDTH_UM, tables, margin=0)
    for kind in SIZED:
        assert sizes[kind]["w_um"] >= 1.2 * (tight[kind]["w_um"] - sizing.GRID_UM)
        assert sizes[kind]["w_um"] % sizing.GRID_UM == 0


def test_logic_grows_with_its_switch(sizes, tables):
    wide = sizing.size(UNIT_FF, UNITS, TOP_CM_V, SUM_WIDTH_UM, tables, budgets={"reference": 0.02})
    scale = wide["refp"]["w_um"] / sizing.GATES["nand"]["timed_load_um"]
    assert scale > 2
    assert wide["logic"]["nand"]["nfet_w_um"] == pytest.approx(2.0 * scale, abs=0.01)
    assert wide["logic"]["inverter"]["pfet_w_um"] > sizes["logic"]["inverter"]["pfet_w_um"]
    assert sizes["logic"]["nand"] == {"nfet_w_um": 2.0, "pfet_w_um": 4.0}


def test_sum_switch_over_its_budget_raises(tables):
    with pytest.raises(sizing.SwitchError, match=r"^sum switch at corner ss_hot: .* at 0.35 V is over its 0.1 ns"):
        sizing.size(UNIT_FF, UNITS, TOP_CM_V, 20, tables)


# worst level and corner

class Flat:
    """A corner table whose resistance is a straight line in the level."""

    def __init__(self, name, low_ohm_um, high_ohm_um, real):
        self.corner = SimpleNamespace(name=name)
        self.low, self.high = low_ohm_um, high_ohm_um
        self.real = real

    def switch_resistance(self, device, level):
        return self.low + (self.high - self.low) * level / 1.62

    def switch_length_um(self, device):
        return self.real.switch_length_um(device)


def test_worst_takes_the_larger_in_both_orders():
    assert sizing.worst([(1.0, "a"), (2.0, "b")]) == (2.0, "b")
    assert sizing.worst([(2.0, "b"), (1.0, "a")]) == (2.0, "b")


def test_worst_corner_in_both_orders(sizes, tables):
    weak = Flat("weak", 2000, 2000, tables[0])
    strong = Flat("strong", 1000, 1000, tables[0])
    for order in ([weak, strong], [strong, weak]):
        found = sizing.worst_corners(sizing.check(sizes, UNIT_FF, UNITS, TOP_CM_V, order))
        assert all(found[kind]["corner"] == "weak" for kind in sizing.KINDS)


def test_worst_level_in_both_orders(sizes, tables):
    rising = Flat("rising", 1000, 3000, tables[0])
    falling = Flat("falling", 3000, 1000, tables[0])
    results = sizing.check(sizes, UNIT_FF, UNITS, TOP_CM_V, [rising, falling])
    assert results["input"]["rising"]["level_v"] == pytest.approx(1.06)
    assert results["input"]["falling"]["level_v"] == pytest.approx(0.56)
    assert results["reset"]["rising"]["level_v"] == pytest.approx(0.35)
    assert results["reset"]["falling"]["level_v"] == pytest.approx(0.25)


# bad inputs

def without_width(sizes):
    del sizes["refp"]["w_um"]


def zero_width(sizes):
    sizes["reset"]["w_um"] = 0


def unknown_device(sizes):
    sizes["refn"]["device"] = "nokit_nfet"


def wrong_length(sizes):
    sizes["refn"]["l_um"] = [0.18]


def no_switch(sizes):
    del sizes["sum"]


@pytest.mark.parametrize("spoil, message", [
    (without_width, r"refp switch width w_um must be a positive number, got None"),
    (zero_width, r"reset switch width w_um must be a positive number, got 0"),
    (unknown_device, r"refn switch at corner tt: unknown device 'nokit_nfet'"),
    (wrong_length, r"refn switch lengths \[0.18\] um differ"),
    (no_switch, r"sizes have no sum switch"),
])
def test_garbled_sizes_raise(sizes, tables, spoil, message):
    spoiled = copy.deepcopy(sizes)
    spoil(spoiled)
    with pytest.raises(sizing.SwitchError, match=message):
        run_check(spoiled, tables)


def test_nan_level_raises(sizes, tables):
    with pytest.raises(sizing.SwitchError, match="input common mode input_cm_v must be a finite number"):
        sizing.check(sizes, UNIT_FF, UNITS, math.nan, tables)
    with pytest.raises(sizing.SwitchError, match="input_cm_v"):
        sizing.size(UNIT_FF, UNITS, math.nan, SUM_WIDTH_UM, tables)


def test_nan_in_a_table_raises(sizes, tables):
    broken = Flat("broken", math.nan, math.nan, tables[0])
    with pytest.raises(sizing.SwitchError, match="no usable value"):
        sizing.check(sizes, UNIT_FF, UNITS, TOP_CM_V, [tables[0], broken])


def test_level_outside_the_table_raises(sizes, tables):
    with pytest.raises(sizing.SwitchError, match=r"reset switch at corner tt, -0.05 V"):
        sizing.check(sizes, UNIT_FF, UNITS, 0.0, tables)


def test_unreachable_budget_raises(tables):
    with pytest.raises(sizing.SwitchError,
                       match=r"^reset switch at corner ss_hot, 0.35 V needs .* um for its 0.001 ns budget"):
        sizing.size(UNIT_FF, UNITS, TOP_CM_V, SUM_WIDTH_UM, tables, budgets={"reset": 0.001})


# width cap
# The reset budget is set so that the reset switch, margin included, needs a given
# width before rounding to the grid.

def reset_budget_for(tables, width_um):
    load = sizing.load_ff("reset", UNIT_FF, UNITS)
    need = max(table.switch_resistance("nfet_01v8", level) for table in tables
               for level in sizing.levels_v("reset", TOP_CM_V))
    return need * load / sizing.FEMTO * sizing.NANO * (1 + sizing.MARGIN) / width_um


@pytest.mark.parametrize("raw_um, drawn_um", [
    (sizing.MAX_WIDTH_UM - 1.2 * sizing.GRID_UM, sizing.MAX_WIDTH_UM - sizing.GRID_UM),
    (sizing.MAX_WIDTH_UM - 0.2 * sizing.GRID_UM, sizing.MAX_WIDTH_UM),
])
def test_reset_width_up_to_the_cap(tables, raw_um, drawn_um):
    budget = reset_budget_for(tables, raw_um)
    found = sizing.size(UNIT_FF, UNITS, TOP_CM_V, SUM_WIDTH_UM, tables, budgets={"reset": budget})
    assert found["reset"]["w_um"] == pytest.approx(drawn_um)


def test_reset_width_just_past_the_cap_raises(tables):
    budget = reset_budget_for(tables, sizing.MAX_WIDTH_UM + 0.2 * sizing.GRID_UM)
    with pytest.raises(sizing.SwitchError, match=rf"^reset switch at corner \w+, [0-9.]+ V needs "
                                                 rf"{sizing.MAX_WIDTH_UM + sizing.GRID_UM:g} um for its .* ns "
                                                 rf"budget, beyond the {sizing.MAX_WIDTH_UM:g} um cap$"):
        sizing.size(UNIT_FF, UNITS, TOP_CM_V, SUM_WIDTH_UM, tables, budgets={"reset": budget})


@pytest.mark.parametrize("budgets, message", [
    ({"refernce": 0.1}, "unknown budget 'refernce'"),
    ({"input": 0}, "budget input must be a positive number"),
    ({"sum": math.nan}, "budget sum must be a positive number"),
])
def test_bad_budgets_raise(tables, budgets, message):
    with pytest.raises(sizing.SwitchError, match=message):
        sizing.size(UNIT_FF, UNITS, TOP_CM_V, SUM_WIDTH_UM, tables, budgets=budgets)


def test_no_tables_raises():
    with pytest.raises(sizing.SwitchError, match="no corner tables"):
        sizing.size(UNIT_FF, UNITS, TOP_CM_V, SUM_WIDTH_UM, [])


def test_bad_sum_width_raises(tables):
    with pytest.raises(sizing.SwitchError, match="sum switch width sum_width_um"):
        sizing.size(UNIT_FF, UNITS, TOP_CM_V, -60, tables)


# capacitance

def test_summing_node_capacitance(sizes, tables):
    found = sizing.capacitance(sizes, tables[0])
    closed, opened = found["sum"], found["reset"]
    total = sizing.summing_node_ff(sizes, tables[0])
    assert total == pytest.approx(closed["on_gate_ff"] + 2 * closed["junction_ff"]
                                  + opened["off_overlap_ff"] + opened["junction_ff"])
    # near Cox W L plus overlaps for the 60 um sum switch
    assert 0.8 * 60 < closed["on_gate_ff"] < 2.5 * 60
    assert 100 < total < 400


# capacitance from the kit's model cards
# The bin at the table's width and length gives the overlap (cgdo, the fringe cf and
# the bias-dependent cgdl) and the drain junction (area, outer sidewall and gate-edge
# sidewall, permod = 1), both reverse biased by the table's lowest Vds.



def hand_per_um(device, length_um, process, reverse_v):
    """Off overlap and drain junction of the table's device, F per um of width."""
    card = model_card(device, length_um, gmid.WIDTH_UM, process)
    width = gmid.WIDTH_UM * 1e-6
    assert card("permod") == 1
    effective = width + card("xw", 0.0) - 2 * card("dwc", 0.0)
    junction_width = width + card("xw", 0.0) - 2 * card("dwj", card("dwc", 0.0))

    kappa = card("ckappad", card("ckappas", 0.6))
    bias = card("cgdl", 0.0) / math.sqrt(1 + 4 * reverse_v / kappa)
    overlap = (card("cgdo") + card("cf") + bias) * effective

    area = gmid.DIFFUSION_UM * gmid.WIDTH_UM * 1e-12
    perimeter = 2 * (gmid.WIDTH_UM + gmid.DIFFUSION_UM) * 1e-6
    junction = (card("cjs") * area * (1 + reverse_v / card("pbs")) ** -card("mjs")
                + card("cjsws") * (perimeter - junction_width) * (1 + reverse_v / card("pbsws")) ** -card("mjsws")
                + card("cjswgs") * junction_width * (1 + reverse_v / card("pbswgs")) ** -card("mjswgs"))
    return {"off_overlap": overlap / gmid.WIDTH_UM, "junction": junction / gmid.WIDTH_UM}


def test_junction_and_overlap_against_model_cards(sizes, tables):
    table = table_of(tables, "tt")
    found = sizing.capacitance(sizes, table)
    for kind in sizing.KINDS:
        switch = sizing.entry(sizes, kind)
        expected = {"off_overlap": 0.0, "junction": 0.0}
        for device, length in zip(switch["parts"], switch["l_um"]):
            for name, value in hand_per_um(device, length, table.corner.process, table.vds[0]).items():
                expected[name] += value * switch["w_um"] * sizing.FEMTO
        for name, value in expected.items():
            assert found[kind][f"{name}_ff"] == pytest.approx(value, rel=0.02), f"{kind} {name}"


def test_model_card_of_the_nfet():
    card = model_card("nfet_01v8", 0.15, gmid.WIDTH_UM, "tt")
    assert card("lmin") == pytest.approx(0.15e-6) and card("wmin") == pytest.approx(5e-6)
    assert card("cjs") == pytest.approx(1.35e-3)
    assert card("cgdo") == pytest.approx(2.449068e-10)
    found = hand_per_um("nfet_01v8", 0.15, "tt", 0.1)
    assert 0.2 < found["off_overlap"] * sizing.FEMTO < 0.3
    assert 0.5 < found["junction"] * sizing.FEMTO < 0.8


# bottom plate
# One unit's plate in φ2 carries the off input gate, both reference switches, and half
# the channel of whichever reference switch is on, so the larger of the two counts.

@pytest.mark.parametrize("refp_um, refn_um, larger", [(40.0, 4.0, "refp"), (4.0, 40.0, "refn")])
def test_bottom_plate_takes_the_larger_reference_channel(sizes, tables, refp_um, refn_um, larger):
    changed = copy.deepcopy(sizes)
    changed["refp"]["w_um"], changed["refn"]["w_um"] = refp_um, refn_um
    found = sizing.capacitance(changed, tables[0])
    smaller = "refn" if larger == "refp" else "refp"
    assert found[larger]["on_gate_ff"] > 2 * found[smaller]["on_gate_ff"]
    fixed = (found["input"]["off_overlap_ff"] + found["input"]["junction_ff"]
             + sum(found[kind]["off_overlap_ff"] + found[kind]["junction_ff"] for kind in ("refp", "refn")))
    assert sizing.bottom_plate_ff(changed, tables[0]) == pytest.approx(fixed + found[larger]["on_gate_ff"] / 2,
                                                                      rel=1e-12)


def test_bottom_plate_without_a_reference_switch_raises(sizes, tables):
    spoiled = copy.deepcopy(sizes)
    del spoiled["refn"]
    with pytest.raises(sizing.SwitchError, match="sizes have no refn switch"):
        sizing.bottom_plate_ff(spoiled, tables[0])


# netlist

def test_ports_and_device_count(sizes):
    text = netlist.netlist(sizes)
    header = re.search(r"\.subckt switches\n((?:\+.*\n)+)", text).group(1)
    names = header.replace("+", " ").split()
    assert names == netlist.ports(UNITS)
    assert names[:7] == ["vinp", "vinn", "refp", "refn", "vcm", "botp[0]", "botp[1]"]
    assert names[5 + 2 * UNITS:9 + 2 * UNITS] == ["topp", "topn", "sump", "sumn"]
    assert names[-8:] == ["phi1", "phi1b", "phi1e", "phi1eb", "phi2", "phi2b", "vdd", "vss"]
    assert text.startswith("* switches, written by ticas netlist switches from ")

    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == UNIT_DEVICES * UNITS + 4
    per_unit = Counter(re.match(r"X(?:inv|nand[pn]|nor[pn]|in[pn]|refp[pn]|refn[pn])(\d+)", device[0]).group(1)
                       for device in devices if not device[0].startswith(("Xreset", "Xsum")))
    assert per_unit == {str(index): UNIT_DEVICES for index in range(UNITS)}
    for units in (1, 2):
        assert sum(line.startswith("X") for line in netlist.netlist(sizes, units).splitlines()) \
            == UNIT_DEVICES * units + 4


def test_devices_and_bodies(sizes):
    devices = [line.split() for line in netlist.netlist(sizes).splitlines() if line.startswith("X")]
    for device in devices:
        assert device[5].startswith("sky130_fd_pr__")
        assert device[4] == ("vdd" if "pfet" in device[5] else "vss")
        width = float(device[6].removeprefix("w="))
        fingers = int(device[8].removeprefix("nf=")) if len(device) > 8 else 1
        assert width / fingers <= sizing.FINGER_UM
    inputs = [device for device in devices if device[0] in ("Xinp3n", "Xinp3p")]
    assert [device[5] for device in inputs] == ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"]
    assert [device[7] for device in inputs] == ["l=0.15", "l=0.35"]


def test_sizes_survive_a_toml_file(sizes):
    text = tomlfile.dumps(sizes, "switch sizes")
    assert netlist.netlist(tomllib.loads(text)) == netlist.netlist(sizes)


def test_netlist_refuses_a_wrong_polarity(sizes):
    spoiled = copy.deepcopy(sizes)
    spoiled["refp"]["device"] = "nfet_01v8"
    with pytest.raises(sizing.SwitchError, match="refp switch nfet_01v8 must be made of pfet"):
        netlist.netlist(spoiled)


# function in ngspice
# Every bottom and top plate is pulled toward 0.81 V through 1 Mohm, so a plate
# left open or joined to two sources would read away from its source.

SOURCES = {"vinp": 1.0, "vinn": 0.6, "refp": 1.31, "refn": 0.31, "vcm": TOP_CM_V,
           "sump": 0.33, "sumn": 0.27, "vdd": 1.62, "vss": 0.0}


def selected(index):
    return index % 3 == 0


def node(port):
    return port.replace("[", "_").replace("]", "")


def function_deck(sizes):
    ports = netlist.ports(UNITS)
    lines = ["* switches function at tt", ngspice.model_header("tt"), netlist.netlist(sizes),
             "Xswitches " + " ".join(node(port) for port in ports) + " switches", "Vpull pull 0 0.81"]
    lines += [f"V{name} {name} 0 {level:g}" for name, level in SOURCES.items()]
    lines += [f"Vsel{index} sel_{index} 0 {1.62 if selected(index) else 0}" for index in range(UNITS)]
    plates = [node(port) for port in ports if port.startswith(("bot", "top"))]
    lines += [f"Rpull_{plate} {plate} pull 1meg" for plate in plates]

    phases = {"phi2": {"phi1": 0, "phi1b": 1.62, "phi1e": 0, "phi1eb": 1.62, "phi2": 1.62, "phi2b": 0},
              "phi1": {"phi1": 1.62, "phi1b": 0, "phi1e": 1.62, "phi1eb": 0, "phi2": 0, "phi2b": 1.62}}
    lines += [f"V{clock} {clock} 0 {level:g}" for clock, level in phases["phi2"].items()]
    lines += [".control", "option numdgt=7"]
    for phase, levels in phases.items():
        lines += [f"alter v{clock} dc={level:g}" for clock, level in levels.items()]
        lines += ["op", f"echo phase {phase}", "print " + " ".join(f"v({plate})" for plate in plates)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_phases(log):
    found = {}
    phase = None
    for line in log.splitlines():
        match = re.match(r"^phase (\w+)", line.strip())
        if match:
            phase = match.group(1)
            found[phase] = {}
            continue
        match = re.match(r"^v\((\w+)\) = (\S+)", line.strip())
        if match and phase:
            found[phase][match.group(1)] = float(match.group(2))
    return found


def test_function_in_ngspice(sizes, tmp_path):
    found = read_phases(ngspice.run(function_deck(sizes), tmp_path))
    expected = {"phi2": {"topp": SOURCES["sump"], "topn": SOURCES["sumn"]},
                "phi1": {"topp": TOP_CM_V, "topn": TOP_CM_V}}
    for index in range(UNITS):
        expected["phi2"][f"botp_{index}"] = SOURCES["refp" if selected(index) else "refn"]
        expected["phi2"][f"botn_{index}"] = SOURCES["refn" if selected(index) else "refp"]
        expected["phi1"][f"botp_{index}"] = SOURCES["vinp"]
        expected["phi1"][f"botn_{index}"] = SOURCES["vinn"]
    assert expected["phi2"]["botp_3"] == 1.31 and expected["phi2"]["botp_4"] == 0.31
    for phase in expected:
        assert set(found[phase]) == set(expected[phase])
        for plate, level in expected[phase].items():
            assert found[phase][plate] == pytest.approx(level, abs=2e-3), f"{plate} in {phase}"


# logic timing
# Five units are enough, because the clocks come from ideal sources.

TIMED_UNITS = 5
EDGES = {"p": {3: "refp", 4: "refn"}, "n": {3: "refn", 4: "refp"}}


def timing_deck(sizes):
    ports = netlist.ports(TIMED_UNITS)
    lines = ["* switch gate delay at ss -40 C", ngspice.model_header("ss", temp=-40),
             netlist.netlist(sizes, TIMED_UNITS),
             "Xswitches " + " ".join(node(port) for port in ports) + " switches"]
    lines += [f"V{name} {name} 0 {level:g}" for name, level in SOURCES.items()]
    lines += [f"Vsel{index} sel_{index} 0 {1.62 if selected(index) else 0}" for index in range(TIMED_UNITS)]
    lines += [f"Cunit_{side}{index} bot{side}_{index} top{side} {UNIT_FF}f"
              for side in "pn" for index in range(TIMED_UNITS)]
    lines += ["Vphi1 phi1 0 pulse(1.62 0 0.9n 0.1n 0.1n 4.2n 10n)",
              "Vphi1b phi1b 0 pulse(0 1.62 0.9n 0.1n 0.1n 4.2n 10n)",
              "Vphi1e phi1e 0 pulse(1.62 0 0.7n 0.1n 0.1n 4.4n 10n)",
              "Vphi1eb phi1eb 0 pulse(0 1.62 0.7n 0.1n 0.1n 4.4n 10n)",
              "Vphi2 phi2 0 pulse(0 1.62 1.5n 0.1n 0.1n 3n 10n)",
              "Vphi2b phi2b 0 pulse(1.62 0 1.5n 0.1n 0.1n 3n 10n)",
              ".control", "tran 5p 6n"]
    for side, gates in EDGES.items():
        for index, switch in gates.items():
            gate = f"v(xswitches.gate_{switch}_{side}_{index})"
            on, off = ("fall", "rise") if switch == "refp" else ("rise", "fall")
            lines += [f"meas tran on_{side}{index} trig v(phi2) val=0.81 rise=1 targ {gate} val=0.81 {on}=1",
                      f"meas tran off_{side}{index} trig v(phi2) val=0.81 fall=1 targ {gate} val=0.81 {off}=1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_gates_switch_fast_at_ss_cold(sizes, tmp_path):
    log = ngspice.run(timing_deck(sizes), tmp_path)
    delays = {name: float(value) for name, value in re.findall(r"^((?:on|off)_[pn]\d)\s*=\s*(\S+)", log, re.MULTILINE)}
    assert len(delays) == 8
    for name, delay in delays.items():
        assert 0 < delay < 0.15e-9, name

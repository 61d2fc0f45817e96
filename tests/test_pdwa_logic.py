"""Description, first sizes and schematic of the Pseudo DWA selection logic."""

import copy
import math
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ticas import cli, gmid, tomlfile
from ticas.pdwa import cells, description, netlist, sizing

from kit_cards import kit_text, model_card

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ticas.limits.toml"
CACHE = ROOT / "build" / "gmid"
SIZES = ROOT / "design" / "pdwa_logic.toml"
SPICE = ROOT / "cells" / "pdwa_logic.spice"
OTA = ROOT / "design" / "ota.toml"

# clock pins: 31 selection latches on ck1, 7 counter and 5 pointer flops on both phases
LATCHES = 31
FLOPS = 12


@pytest.fixture(scope="module")
def tables():
    return [gmid.table(corner, cache=CACHE, limits=LIMITS) for corner in gmid.corners(LIMITS)]


@pytest.fixture(scope="module")
def design():
    return tomlfile.read(OTA)


@pytest.fixture(scope="module")
def sized(design, tables):
    return sizing.size(design, tables)


@pytest.fixture(scope="module")
def committed():
    return tomlfile.read(SIZES)


def element_lines(text):
    return [line.split() for line in text.splitlines() if line and line[0] not in "*.+"]


# kit devices

def kit_bins(device, text):
    line = re.search(rf"^M{gmid.PREFIX}{device}\s+d g s b (\w+)", text, re.MULTILINE)
    assert line, f"{device} is not in the kit"
    found = []
    for match in re.finditer(rf"^\.model\s+{line.group(1)}\.\d+\s+\w+\s*\n((?:\+.*\n)*)", text, re.MULTILINE):
        values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", match.group(1)))
        found.append(tuple(float(values[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")))
    return found


def test_every_device_is_a_kit_device_with_a_bin():
    text = kit_text("models_fet.spice")
    bins = {f"{gmid.PREFIX}{device}": kit_bins(device, text) for device in ("nfet_01v8", "pfet_01v8")}
    lines = element_lines(SPICE.read_text())
    devices = [line for line in lines if not line[-1].startswith("pdwa_")]
    assert len(devices) == sum(len(cells.kind(kind).devices) for kind in description.VARIANTS.values())
    for line in devices:
        assert line[5] in bins, line
        assert line[4] == ("vdd" if "pfet" in line[5] else "vss"), line
        width = float(line[6].removeprefix("w="))
        length = float(line[7].removeprefix("l="))
        assert any(low - 1e-6 <= length < high - 1e-6 and narrow - 1e-6 <= width < wide - 1e-6
                   for low, high, narrow, wide in bins[line[5]]), line


def test_no_ideal_element():
    lines = element_lines(SPICE.read_text())
    assert lines
    assert {line[0][0].upper() for line in lines} == {"X"}


def test_instances_name_defined_cells():
    text = SPICE.read_text()
    defined = set(re.findall(r"^\.subckt (\S+)", text, re.MULTILINE))
    used = {line[-1] for line in element_lines(text) if line[-1].startswith("pdwa_")}
    assert used and used <= defined


# nets

def test_every_net_has_one_driver_and_a_load():
    description.check(description.instances())


def test_a_net_driven_twice_fails():
    found = description.instances() + [description.instance("extra", "inv", a="rst", y="rstb")]
    with pytest.raises(description.DescriptionError, match=r"^rstb has 2 drivers \(resetb, extra\)$"):
        description.check(found)


def test_a_net_without_a_load_fails():
    found = description.instances() + [description.instance("spare", "inv", a="rst", y="spare")]
    with pytest.raises(description.DescriptionError, match=r"^spare has no load$"):
        description.check(found)


def test_a_net_without_a_driver_fails():
    found = [item for item in description.instances() if item.name != "resetb"]
    with pytest.raises(description.DescriptionError, match=r"^rstb has 0 drivers$"):
        description.check(found)


def test_an_undriven_output_port_fails():
    found = [item for item in description.instances() if item.name != "seldrive7"]
    with pytest.raises(description.DescriptionError, match=r"^sel\[7\] has 0 drivers; selb7 has no load$"):
        description.check(found)


def test_netlist_refuses_a_faulty_description(committed, monkeypatch):
    planted = description.instances() + [description.instance("extra", "inv", a="rst", y="rstb")]
    monkeypatch.setattr(description, "instances", lambda: planted)
    with pytest.raises(description.DescriptionError, match="rstb has 2 drivers"):
        netlist.netlist(committed)


def test_ports_follow_the_architecture():
    header = re.search(r"^\.subckt pdwa_logic\n((?:\+.*\n)+)", SPICE.read_text(), re.MULTILINE).group(1)
    ports = header.replace("+", " ").split()
    assert ports == ([f"therm[{index}]" for index in range(31)] + [f"sel[{index}]" for index in range(31)]
                     + ["phi1", "phi2", "rst", "vdd", "vss"])


# committed files

def test_committed_sizes_name_their_generator():
    # the sizes themselves are held to the first cut and the search in test_pdwa_search
    assert SIZES.read_text().startswith("# Pseudo DWA selection logic, written by ticas size logic from "
                                        "design/ota.toml, signoff/ticas.limits.toml\n")


def test_committed_netlist_is_what_netlist_writes(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "pdwa_logic.spice"
    assert cli.main(["netlist", "pdwa_logic", "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* pdwa_logic, written by ticas netlist pdwa_logic from design/pdwa_logic.toml\n")
    assert SPICE.read_text() == text


# bad inputs through the command line

def test_garbled_sizes_fail(tmp_path, capsys):
    sizes = tmp_path / "garbled.toml"
    sizes.write_text("length_um = = 0.15\n")
    out = tmp_path / "pdwa_logic.spice"
    assert cli.main(["netlist", "pdwa_logic", "--sizes", str(sizes), "--out", str(out)]) == 1
    assert f"{sizes} is not valid TOML" in capsys.readouterr().err
    assert not out.exists()


def test_missing_sizes_fail(tmp_path, capsys):
    sizes = tmp_path / "absent.toml"
    out = tmp_path / "pdwa_logic.spice"
    assert cli.main(["netlist", "pdwa_logic", "--sizes", str(sizes), "--out", str(out)]) == 1
    assert f"{sizes} is missing" in capsys.readouterr().err
    assert not out.exists()


def test_sizes_without_a_cell_fail(committed, tmp_path, capsys):
    spoiled = copy.deepcopy(committed)
    del spoiled["cells"]["sel_driver"]
    sizes = tmp_path / "spoiled.toml"
    tomlfile.write(sizes, spoiled, "spoiled sizes")
    out = tmp_path / "pdwa_logic.spice"
    assert cli.main(["netlist", "pdwa_logic", "--sizes", str(sizes), "--out", str(out)]) == 1
    assert "sizes have no [cells.sel_driver] table" in capsys.readouterr().err
    assert not out.exists()


def test_size_logic_without_switch_logic_fails(design, monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    spoiled = copy.deepcopy(design)
    del spoiled["switches"]["logic"]
    source = tmp_path / "ota.toml"
    tomlfile.write(source, spoiled, "OTA without the switch logic")
    out = tmp_path / "pdwa_logic.toml"
    assert cli.main(["size", "logic", "--design", str(source), "--out", str(out)]) == 1
    assert f"{source} has no [switches.logic] table" in capsys.readouterr().err
    assert not out.exists()


def test_size_logic_without_a_design_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(ROOT)
    source = tmp_path / "absent.toml"
    out = tmp_path / "pdwa_logic.toml"
    assert cli.main(["size", "logic", "--design", str(source), "--out", str(out)]) == 1
    assert f"{source} is missing" in capsys.readouterr().err
    assert not out.exists()


# sel load

def test_sel_load_from_the_switch_gates(design, sized, tables):
    logic = design["switches"]["logic"]
    nfet_um = sum(logic[gate]["nfet_w_um"] for gate in ("inverter", "nand", "nor"))
    pfet_um = sum(logic[gate]["pfet_w_um"] for gate in ("inverter", "nand", "nor"))
    assert sized["loads"]["sel_nfet_gate_um"] == pytest.approx(nfet_um)
    assert sized["loads"]["sel_pfet_gate_um"] == pytest.approx(pfet_um)
    caps = sizing.capacitance(tables)
    expected = nfet_um * caps["gate"]["nfet"] + pfet_um * caps["gate"]["pfet"]
    assert sized["sel_load_ff"] == pytest.approx(expected, abs=0.01)
    assert sizing.sel_load_ff(sized) == sized["sel_load_ff"]


@pytest.mark.parametrize("spoil, message", [
    (lambda logic: logic["nand"].update(nfet_w_um=0.0), r"switches.logic.nand.nfet_w_um in ota.toml must be"),
    (lambda logic: logic["nor"].update(pfet_w_um=-1.0), r"switches.logic.nor.pfet_w_um in ota.toml must be"),
    (lambda logic: logic["inverter"].update(nfet_w_um="wide"), r"inverter.nfet_w_um in ota.toml .* 'wide'"),
    (lambda logic: logic.pop("nor"), r"ota.toml has no \[switches.logic.nor\] table"),
    (lambda logic: logic.update(l_um=math.nan), r"switches.logic.l_um in ota.toml must be"),
    (lambda logic: logic.pop("pfet"), r"switches.logic.pfet in ota.toml is not a device name"),
])
def test_garbled_switch_logic_raises(design, spoil, message):
    spoiled = copy.deepcopy(design)
    spoil(spoiled["switches"]["logic"])
    with pytest.raises(sizing.SizingError, match=message):
        sizing.sel_gates(spoiled, "ota.toml")


def test_switch_logic_on_a_device_without_a_table_raises(design, tables):
    spoiled = copy.deepcopy(design)
    spoiled["switches"]["logic"]["nfet"] = "nokit_nfet"
    with pytest.raises(sizing.SizingError, match="no cgg of nokit_nfet at L = 0.15 um"):
        sizing.size(spoiled, tables)


# gate capacitance against the model cards
# Per um of drawn width: Cox over the length that the model takes for CV (L - 2 dlc + xl),
# and the overlap on each side (cgso, cgdo, each with the fringe cf). Bins at the widths
# of the switch cell's select inverter, so the 5 um of the tables is checked too.

EPSILON_0 = 8.8541878128e-12


def hand_gate_ff_per_um(device, length_um, width_um):
    card = model_card(device, length_um, width_um, "tt")
    cox = card("epsrox", 3.9) * EPSILON_0 / card("toxe")
    length = length_um * 1e-6 - 2 * card("dlc", 0.0) + card("xl", 0.0)
    width = (width_um * 1e-6 + card("xw", 0.0) - 2 * card("dwc", 0.0)) / (width_um * 1e-6)
    overlap = card("cgso") + card("cgdo") + 2 * card("cf", 0.0)
    return (cox * length + overlap) * width * 1e-6 * sizing.FEMTO


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
def test_gate_capacitance_against_the_model_card(design, tables, polarity):
    logic = design["switches"]["logic"]
    hand = hand_gate_ff_per_um(logic[polarity], logic["l_um"], logic["inverter"][f"{polarity}_w_um"])
    taken = sizing.capacitance(tables)["gate"][polarity]
    assert taken == pytest.approx(hand, rel=0.25)


def test_model_card_figures():
    assert hand_gate_ff_per_um("nfet_01v8", 0.15, 1.07) == pytest.approx(1.577, rel=0.01)
    assert hand_gate_ff_per_um("pfet_01v8", 0.15, 2.14) == pytest.approx(1.403, rel=0.01)


# device figures from stand-in tables

def stand_in(name, process, cgg, cdb=0.5e-15, nfet_id=3e-4, pfet_id=1e-4):
    def sweep(device, length_um, vds):
        if device not in ("nfet_01v8", "pfet_01v8"):
            raise gmid.GmidError(f"unknown device {device!r}")
        current = nfet_id if device == "nfet_01v8" else pfet_id
        return {"cgg": np.array([0.5e-15, cgg]), "cdb": np.array([cdb, cdb]), "id": np.array([0.0, current])}
    return SimpleNamespace(corner=SimpleNamespace(name=name, process=process), vds=(0.1, 0.8), sweep=sweep)


def test_largest_in_both_orders():
    assert sizing.largest([(1.0, "a"), (2.0, "b")]) == (2.0, "b")
    assert sizing.largest([(2.0, "b"), (1.0, "a")]) == (2.0, "b")


@pytest.mark.parametrize("values, message", [
    ([(1.0, "a"), (math.nan, "b")], "no usable value at b"),
    ([(None, "a")], "no usable value at a"),
    ([], "nothing to compare"),
])
def test_largest_refuses_bad_values(values, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.largest(values)


def test_gate_capacitance_takes_the_largest_corner_in_both_orders():
    low, high = stand_in("tt", "tt", 1.4e-15), stand_in("ff_cold", "ff", 1.6e-15)
    for order in ([low, high], [high, low]):
        assert sizing.per_um(order, "nfet_01v8", 0.15, "cgg") == pytest.approx(1.6)


@pytest.mark.parametrize("cgg", [0.0, -1e-15, math.nan])
def test_unusable_capacitance_raises(cgg):
    with pytest.raises(sizing.SizingError):
        sizing.per_um([stand_in("tt", "tt", cgg)], "nfet_01v8", 0.15, "cgg")


def test_no_tables_raise():
    with pytest.raises(sizing.SizingError, match="no corner tables"):
        sizing.capacitance([])


def test_pfet_ratio_at_the_typical_corner():
    tables = [stand_in("ss_cold", "ss", 1.5e-15, nfet_id=4e-4), stand_in("tt", "tt", 1.5e-15)]
    assert sizing.pfet_ratio(tables) == pytest.approx(3.0)
    assert sizing.unit(3.0) == {"nfet": 0.42, "pfet": 1.26}


@pytest.mark.parametrize("processes", [("ss", "ff"), ("tt", "tt")])
def test_pfet_ratio_needs_one_typical_corner(processes):
    tables = [stand_in(f"corner{index}", process, 1.5e-15) for index, process in enumerate(processes)]
    with pytest.raises(sizing.SizingError, match="need exactly one tt corner"):
        sizing.pfet_ratio(tables)


def test_pfet_ratio_without_current_raises():
    with pytest.raises(sizing.SizingError, match="on-current of pfet_01v8 at corner tt"):
        sizing.pfet_ratio([stand_in("tt", "tt", 1.5e-15, pfet_id=0.0)])


# drivers

CAPS = {"gate": {"nfet": 1.5, "pfet": 1.3}, "junction": {"nfet": 0.7, "pfet": 0.6}}
UNIT = {"nfet": 0.42, "pfet": 1.37}


def test_driver_stays_at_the_unit_up_to_the_stage_effort():
    unit_ff = sizing.input_ff(UNIT, CAPS)
    assert sizing.driver_widths(sizing.EFFORT * unit_ff * 0.999, UNIT, CAPS) == UNIT
    assert sizing.driver_widths(sizing.EFFORT * unit_ff * 1.2, UNIT, CAPS) == {"nfet": 0.5, "pfet": 1.64}
    assert sizing.driver_widths(sizing.EFFORT * unit_ff * 10, UNIT, CAPS) == {"nfet": 4.2, "pfet": 13.7}


@pytest.mark.parametrize("load", [0.0, -2.0, math.nan, None])
def test_driver_refuses_a_bad_load(load):
    with pytest.raises(sizing.SizingError, match="driver load must be a positive number"):
        sizing.driver_widths(load, UNIT, CAPS)


def widths_of(sizes):
    return {variant: {"nfet": entry["nfet_w_um"], "pfet": entry["pfet_w_um"]}
            for variant, entry in sizes["cells"].items()}


def test_widths_follow_the_unit(sized):
    widths = widths_of(sized)
    assert set(widths) == set(description.VARIANTS)
    unit = widths["inv"]
    assert unit["nfet"] == sizing.UNIT_NFET_UM
    for variant, (nfets, pfets) in sizing.STACKS.items():
        assert widths[variant] == {"nfet": round(unit["nfet"] * nfets, 2), "pfet": round(unit["pfet"] * pfets, 2)}
    for entry in widths.values():
        assert entry["nfet"] >= unit["nfet"] and entry["pfet"] >= unit["pfet"]
    ratio = unit["pfet"] / unit["nfet"]
    for variant in sizing.DRIVERS:
        assert widths[variant]["pfet"] / widths[variant]["nfet"] == pytest.approx(ratio, rel=0.02)


def test_driver_loads_counted_by_hand(sized, tables):
    caps = sizing.capacitance(tables)
    widths = widths_of(sized)
    loads = sized["loads"]

    def gate_ff(variant, scale=1.0):
        return scale * sum(widths[variant][polarity] * caps["gate"][polarity] for polarity in ("nfet", "pfet"))

    # each mux select pin holds one nfet and one pfet gate, 31 columns on a line
    assert loads["pointer_driver_ff"] == pytest.approx(31 * gate_ff("shift_mux"), abs=1e-3)
    assert loads["pointer_pre_ff"] == pytest.approx(gate_ff("pointer_driver") + gate_ff("pointer_pre"), abs=1e-3)
    assert loads["sel_driver_ff"] == pytest.approx(sized["sel_load_ff"], abs=1e-3)
    assert loads["sel_pre_ff"] == pytest.approx(gate_ff("sel_driver"), abs=1e-3)

    # ck1b carries the latches and the flops, one nfet and one pfet gate each, and the second driver
    clock_pins = (LATCHES + FLOPS) * gate_ff("latch")
    assert loads["clock_driver_ff"] == pytest.approx(clock_pins + gate_ff("clock_driver"), abs=1e-3)

    # the buffer after stage 2 sees the junctions of eight gates (two on its own net, four
    # on the stage 3 node, two on the stage 4 node) and the next buffer
    junction_ff = sum(widths["shift_mux"][polarity] * caps["junction"][polarity] for polarity in ("nfet", "pfet"))
    assert loads["shift_buffer_ff"] == pytest.approx(8 * junction_ff + gate_ff("shift_buffer"), abs=1e-3)


def test_drivers_meet_the_stage_effort(sized, tables):
    caps = sizing.capacitance(tables)
    widths = widths_of(sized)
    unit_ff = sized["loads"]["unit_inverter_ff"]
    for variant in sizing.DRIVERS:
        effort = sized["loads"][f"{variant}_ff"] / sizing.input_ff(widths[variant], caps)
        if widths[variant] == widths["inv"]:
            assert effort <= sizing.EFFORT * 1.01, variant
        else:
            assert effort == pytest.approx(sizing.EFFORT, rel=0.02), variant
    assert sized["loads"]["pointer_driver_ff"] / unit_ff > 10


def test_clock_load_counts_every_clock_pin():
    clock_pins = {"ck1", "ck1b", "ck2", "ck2b"}
    counted = {net: 0 for net in clock_pins}
    for item in description.instances():
        for pin, net in item.pins:
            if net in clock_pins and pin in ("en", "enb", "cka", "ckab", "ckb", "ckbb"):
                counted[net] += 1
    assert counted == {"ck1": LATCHES + FLOPS, "ck1b": LATCHES + FLOPS, "ck2": FLOPS, "ck2b": FLOPS}
    assert [device[3] for device in cells.LATCH.devices].count("en") == 2


def test_sizes_survive_a_toml_file(sized):
    text = tomlfile.dumps(sized, "sizes")
    assert netlist.netlist(tomllib.loads(text)) == netlist.netlist(sized)


def test_unknown_variant_has_no_rule(design, tables, monkeypatch):
    monkeypatch.setitem(description.VARIANTS, "spare_driver", "inv")
    with pytest.raises(sizing.SizingError, match="variant spare_driver has no sizing rule"):
        sizing.size(design, tables)


def test_drivers_that_do_not_settle_raise(design, tables, monkeypatch):
    monkeypatch.setattr(sizing, "ROUNDS", 1)
    with pytest.raises(sizing.SizingError, match="driver widths did not settle in 1 rounds"):
        sizing.size(design, tables)

import dataclasses
import math
import re
import subprocess
from pathlib import Path

import pytest

from ticas import gmid, ngspice, tomlfile
from ticas.ota import design as ota_design
from ticas.ota import requirements as needs
from ticas.ota import decks, search, sizing, topology
from ticas.switches import sizing as switch_sizing

from ota_fixtures import committed, requirements, tables  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design"
LIMITS = ROOT / "signoff" / "ticas.limits.toml"
CELL = ROOT / "cells" / "ota.spice"


def figures(gain=300.0, settle=6.0, window=0.05, power=3.0, cm=0.81, tau=0.8):
    return search.Figures(gain_vv=gain, output_cm_v=cm, power_mw=power, ugf_mhz=400.0, phase_margin_deg=75.0, gm_pair_ms=6.0,
                          id_pair_ua=600.0, settle_ns=settle, error_end_pct=window, tau_ns=tau)


# targets with the margin

def test_targets_carry_the_margin(requirements):
    assert requirements.gain_target == pytest.approx(150 * 1.1)
    assert requirements.settle_target_ns == pytest.approx(7.8 / 1.1)
    assert requirements.window_target_pct == pytest.approx(0.1 / 1.1)


@pytest.mark.parametrize("field, inside, outside", [
    ("gain", 165.1, 164.9),
    ("settle", 7.09, 7.10),
    ("window", 0.0909, 0.0910),
    ("cm", 0.761, 0.759),
    ("cm", 0.859, 0.861),
    ("tau", 1.0723, 1.0725),
    ("tau", 0.8, float("nan")),
])
def test_each_target_just_inside_and_just_past(requirements, field, inside, outside):
    assert search.shortfall(requirements, {"tt": figures(**{field: inside})}) == 0
    assert search.shortfall(requirements, {"tt": figures(**{field: outside})}) > 0
    assert search.cost(requirements, {"tt": figures(**{field: outside})}) >= search.INFEASIBLE


def test_cost_takes_the_worst_corner_power_in_both_orders(requirements):
    low, high = figures(power=2.5), figures(power=3.5)
    assert search.cost(requirements, {"a": low, "b": high}) == 3.5
    assert search.cost(requirements, {"a": high, "b": low}) == 3.5


def test_misses_name_the_row_and_corner(requirements):
    found = ota_design._misses(requirements, {"ss_hot": figures(settle=8.0), "tt": figures()})
    assert len(found) == 1 and "settling at ss_hot" in found[0]
    found = ota_design._misses(requirements, {"tt": figures(), "ff_hot": figures(tau=float("nan"))})
    assert len(found) == 1 and "settling tail at ff_hot: τ nan ns" in found[0]


# requirements

def test_window_error_at_the_target_time_constant(requirements):
    tau = needs.tau_target_ns(requirements)
    assert needs.window_error_pct(tau) == pytest.approx(requirements.window_target_pct, rel=1e-6)
    # hand check: 0.1% less the 10% margin in 7.51 ns is 7.51 / ln(1100) = 1.0724 ns
    assert tau == pytest.approx(7.51 / math.log(1100), rel=1e-6)
    assert tau == pytest.approx(1.0724, abs=1e-4)


def test_scaled_step_gives_the_settling_step(requirements):
    loop = tomlfile.read(DESIGN / "loop.toml")
    step = requirements.step
    assert abs(step.step_v) == pytest.approx(loop["swing"]["settling_step_v"])
    assert (step.code, step.pointer) == (loop["largest_step"]["code"], loop["largest_step"]["pointer"])
    # the same sign as the loop's step, from the code's own DAC level
    assert step.step_v * loop["largest_step"]["step_v"] > 0
    level = (2 * step.code - 31) / 31
    assert step.step_v == pytest.approx(step.input_v - level, rel=1e-9)


@pytest.mark.parametrize("change", [{"window_max_pct": 0.0}, {"window_max_pct": 120.0}])
def test_an_infeasible_window_names_the_constraint(requirements, change):
    with pytest.raises(needs.RequirementError, match="settling window"):
        needs.tau_target_ns(dataclasses.replace(requirements, **change))


def test_a_missing_loop_file_names_it(tmp_path):
    with pytest.raises(tomlfile.DesignFileError, match="loop.toml is missing"):
        needs.read(DESIGN / "modulator.toml", DESIGN / "unitcap.toml", tmp_path / "loop.toml", LIMITS)


@pytest.mark.parametrize("key, value", [("code", None), ("pointer", 32), ("pointer", -1), ("code", 17.0)])
def test_a_loop_file_without_a_usable_step_fails(key, value):
    loop = tomlfile.read(DESIGN / "loop.toml")
    if value is None:
        del loop["largest_step"][key]
    else:
        loop["largest_step"][key] = value
    with pytest.raises(needs.RequirementError, match=f"largest_step.{key}"):
        needs.load(tomlfile.read(DESIGN / "modulator.toml"), tomlfile.read(DESIGN / "unitcap.toml"), loop,
                   tomlfile.read(LIMITS))


def test_limits_without_a_row_fail():
    limits = tomlfile.read(LIMITS)
    limits["spec"] = [row for row in limits["spec"] if row["name"] != "settling_window"]
    with pytest.raises(needs.RequirementError, match="settling_window"):
        needs.rows(limits)


def test_feedback_by_hand(requirements):
    beta, load = needs.feedback(requirements, "nom", 100.0, 200.0, 50.0)
    cs = cint = 31 * requirements.unit_ff
    assert beta == pytest.approx(cint / (cint + cs + 300.0))
    assert load == pytest.approx(cint * (cs + 300.0) / (cint + cs + 300.0) + requirements.next_ff() + 50.0)


# netlist

def test_netlist_refuses_a_missing_group(committed):
    broken = {**committed, "device": {key: value for key, value in committed["device"].items() if key != "pair"}}
    with pytest.raises(topology.TopologyError, match="pair"):
        topology.netlist(broken)


@pytest.mark.parametrize("width", [0, -1.0, float("nan"), "wide"])
def test_netlist_refuses_a_bad_width(committed, width):
    broken = {**committed, "device": {**committed["device"], "pair": {**committed["device"]["pair"], "w": width}}}
    with pytest.raises(topology.TopologyError, match="pair"):
        topology.netlist(broken)


def test_netlist_refuses_another_kit(committed):
    broken = {**committed, "device": {**committed["device"],
                                      "pair": {**committed["device"]["pair"], "model": "nokit_pfet"}}}
    with pytest.raises(topology.TopologyError, match="nokit_pfet"):
        topology.netlist(broken)


def test_netlist_of_an_unknown_topology_fails(committed):
    with pytest.raises(topology.TopologyError, match="unknown OTA topology"):
        topology.netlist({**committed, "topology": "nokit"})


# the sizing report

def operating_point(folder, design, corner):
    """Input pair's gm and Id and the supply power of the committed schematic, DC loop closed."""
    probe = search._inner("Mpair_p", design["device"]["pair"]["model"])
    header = ngspice.model_header(corner.process, temp=corner.temp_c, res=corner.res, cap=corner.cap)
    lines = [f"* OTA operating point at {corner.name}", header, f".param vdd={corner.vdd:g}", CELL.read_text(),
             f".param vicm={design['input_cm_v']:g} ibias_a={design['ibias_ua'] * 1e-6:g} load=1p",
             f"Vdd {decks.SUPPLY} 0 {{vdd}}"] + decks.gain_circuit()
    lines += [".control", "op", f"let power_mw = -i(vdd)*v({decks.SUPPLY})*1000",
              f"let gm_pair_ms = {probe}[gm]*1000", f"let id_pair_ua = abs({probe}[id])*1e6",
              "print power_mw gm_pair_ms id_pair_ua", ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", folder)
    found = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M))
    return {key: float(found[key]) for key in ("gm_pair_ms", "id_pair_ua", "power_mw")}


def test_hand_calculation_agrees_with_ngspice_at_ss_hot(tmp_path, committed, tables):
    hand = ota_design.hand(committed, tables)
    assert hand["corner"] == sizing.WORST
    corner = next(corner for corner in gmid.corners(LIMITS) if corner.name == sizing.WORST)
    simulated = operating_point(tmp_path, committed, corner)
    for key in ("gm_pair_ms", "id_pair_ua", "power_mw"):
        assert hand[key] == pytest.approx(simulated[key], rel=0.10), key


def test_switches_keep_their_budgets_at_every_corner(committed, requirements, tables):
    unit = needs.unit_ff(requirements.unit_w_um, requirements.unit_l_um, "high")
    found = switch_sizing.check(committed["switches"], unit, requirements.units, committed["input_cm_v"],
                                list(tables.values()))
    for kind, corners in found.items():
        assert set(corners) == set(tables)
        for corner, entry in corners.items():
            assert entry["rc_ns"] <= entry["budget_ns"], (kind, corner)


def test_halved_pair_has_half_the_width(committed):
    faulty = ota_design.halved(committed)
    assert faulty["device"]["pair"]["w"] == pytest.approx(committed["device"]["pair"]["w"] / 2, abs=0.01)
    assert faulty["device"]["pair"]["nf"] == max(1, committed["device"]["pair"]["nf"] // 2)
    assert {key: value for key, value in faulty["device"].items() if key != "pair"} == \
        {key: value for key, value in committed["device"].items() if key != "pair"}


@pytest.mark.parametrize("order", [("settling", "ota_gain", "settling_window"),
                                   ("settling_window", "settling", "ota_gain")])
def test_most_sensitive_row_in_both_orders(order):
    values = {"settling_window": 1.40, "settling": 0.99, "ota_gain": 0.53}
    assert ota_design.most_sensitive({row: values[row] for row in order}) == "settling_window"


@pytest.mark.parametrize("sensitivity", [{}, {"ota_gain": 0.5, "settling": float("nan")}])
def test_most_sensitive_row_refuses_an_empty_or_nan_report(sensitivity):
    with pytest.raises(ota_design.DesignError):
        ota_design.most_sensitive(sensitivity)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_sensitivities_take_the_worst_corner_in_both_orders(requirements, order):
    found = {"tt": figures(gain=400.0, settle=5.0, window=0.01),
             "ss_hot": figures(gain=300.0, settle=7.0, window=0.05)}
    result = ota_design.sensitivities(requirements, {corner: found[corner] for corner in order})
    assert result["ota_gain"] == pytest.approx(requirements.gain_min / 300.0)
    assert result["settling"] == pytest.approx(7.0 / requirements.settle_max_ns)
    assert result["settling_window"] == pytest.approx(0.05 / requirements.window_max_pct)


def test_predicted_figures_meet_the_targets(committed, requirements):
    for corner, found in committed["predicted"].items():
        assert found["gain_vv"] >= requirements.gain_target, corner
        assert found["settle_ns"] <= requirements.settle_target_ns, corner
        assert found["error_end_pct"] <= requirements.window_target_pct, corner


# the planted fault

def test_fault_patch_is_the_generator_output_and_applies(tmp_path):
    from faults import halved_input_pair

    patch = ROOT / "tests" / "faults" / "halved_input_pair.patch"
    text = (DESIGN / "ota.toml").read_text()
    assert patch.read_text() == halved_input_pair.patch(text)
    assert patch.read_text().startswith("This is a deliberate test bug")

    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "ota.toml").write_text(text)
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    faulty = tomlfile.read(tmp_path / "design" / "ota.toml")
    assert faulty["device"]["pair"] == ota_design.halved(tomlfile.read(DESIGN / "ota.toml"))["device"]["pair"]

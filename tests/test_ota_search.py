import math

import numpy as np
import pytest

from ticas import cli
from ticas.ota import design as ota_design
from ticas.ota import search, topology
from ticas.ota.search import Variable

from ota_fixtures import committed, requirements, tables  # noqa: F401

# least c + 2r with c r >= 1 is c = sqrt 2, r = 1/sqrt 2, and the length term is least at 0.25
OPTIMUM = 2 * math.sqrt(2)
VARIABLES = [Variable("current", 0.1, 10.0), Variable("ratio", 0.2, 2.0, log=False),
             Variable("length", choices=(0.15, 0.18, 0.25, 0.35, 0.5))]


def known(values):
    short = max(0.0, 1 - values["current"] * values["ratio"])
    score = values["current"] + 2 * values["ratio"] + 10 * (values["length"] - 0.25) ** 2
    return (score if short == 0 else search.INFEASIBLE * (1 + short)), None


# search on a known function

@pytest.mark.parametrize("seed", [1, 2])
def test_search_finds_the_known_optimum(seed):
    found = search.minimize(known, VARIABLES, 600, seed)
    assert found.score == pytest.approx(OPTIMUM, rel=0.01)
    assert found.values["length"] == 0.25
    assert len(found.history) == 600


def test_first_trial_is_the_start_and_a_seed_repeats_its_trials():
    start = {"current": 3.0, "ratio": 1.0, "length": 0.5}
    first = search.minimize(known, VARIABLES, 20, 4, start)
    again = search.minimize(known, VARIABLES, 5, 4, start)
    assert first.history[0][0] == pytest.approx(start, rel=1e-12)
    assert again.history == first.history[:5]


@pytest.mark.parametrize("trials", [0, -3, 2.5, True, None])
def test_a_budget_that_is_no_count_of_trials_fails(trials):
    with pytest.raises(search.SearchError, match="positive number of trials"):
        search.minimize(known, VARIABLES, trials, 1)


def test_a_score_that_is_no_number_fails():
    with pytest.raises(search.SearchError, match="trial 1 gave a score of nan"):
        search.minimize(lambda values: (math.nan, None), VARIABLES, 3, 1)


def test_a_start_off_the_length_choices_fails():
    with pytest.raises(search.SearchError, match="length: 0.2 is not among"):
        search.minimize(known, VARIABLES, 3, 1, {"current": 1.0, "ratio": 1.0, "length": 0.2})


# convergence over the last tenth

def _history(scores):
    return [({}, score) for score in scores]


def test_movement_over_the_last_tenth():
    # the best before the last tenth is 2.0 (trial 9 of 10), the final best 1.8
    assert search.moved_in_last_tenth(_history([5, 4, 3, 3, 2.5, 2.2, 2.1, 2.0, 2.0, 1.8])) == pytest.approx(0.1 / 0.9)
    assert search.moved_in_last_tenth(_history([1.8, 4, 3, 3, 2.5, 2.2, 2.1, 2.0, 2.0, 2.0])) == 0.0


# tail of a settling waveform

def _waveform(tau, start=2.5, step=0.15, edge=1.0):
    time = np.linspace(0, 31, 6201)
    error = np.where(time >= edge, start * np.exp(-(time - edge) / tau), -1.0)
    return time, step * (1 + error)


@pytest.mark.parametrize("tau", [0.4, 0.85, 1.3])
def test_tail_time_constant_of_a_known_exponential(tau):
    time, value = _waveform(tau)
    assert search.tail_tau(time, value, 1.0, 0.15, 0.15) == pytest.approx(tau, rel=1e-3)


def test_tail_that_crosses_its_settled_value_fails():
    time, value = _waveform(0.85)
    value = value + 0.15 * 1e-3 * np.sin(time * 3)
    with pytest.raises(search.SearchError, match="crosses the settled value"):
        search.tail_tau(time, value, 1.0, 0.15, 0.15)


def test_waveform_without_a_tail_fails():
    time = np.linspace(0, 31, 6201)
    with pytest.raises(search.SearchError, match="no exponential tail"):
        search.tail_tau(time, np.full(time.size, 0.15), 1.0, 0.15, 0.15)


# an infeasible target

def test_infeasible_target_names_the_row_and_writes_nothing(monkeypatch, requirements, committed, tmp_path):
    figures = search.Figures(gain_vv=120.0, output_cm_v=0.81, power_mw=2.0, ugf_mhz=400.0, phase_margin_deg=70.0,
                             gm_pair_ms=6.0, id_pair_ua=500.0, settle_ns=6.0, error_end_pct=0.01, tau_ns=0.7)

    def missed(name, *arguments, **options):
        return search.Result({}, {**committed, "topology": name}, {"ss_hot": figures}, 1e3 * 1.4, 3, False,
                             [({}, 1e3 * 1.4)])

    monkeypatch.setattr(search, "run", missed)
    with pytest.raises(ota_design.DesignError, match="ota_gain at ss_hot: 120 V/V, target 165"):
        ota_design.size(requirements, {}, tmp_path / "work", trials=3)

    out = tmp_path / "design" / "ota.toml"
    assert cli.main(["size", "ota", "--trials", "3", "--work", str(tmp_path / "work"), "--out", str(out)]) != 0
    assert not out.parent.exists()


# junctions

def test_one_finger_has_the_junctions_that_magic_extracts():
    # one finger of the input pair as Magic extracted it (build/extracted/ota_merged.spice,
    # CI run of 8f9d33c): w=4.875 ad=0.6825 pd=5.155 as=1.38937 ps=10.32
    found = topology.junctions(4.875, 1)
    assert found == pytest.approx({"ad": 0.6825, "pd": 5.155, "as": 1.38937, "ps": 10.32}, abs=1e-5)


def test_parametric_junctions_follow_the_width_and_fingers():
    written = topology.junctions("w_pair", "nf_pair")
    assert written == {"ad": "{0.14*w_pair}", "as": "{0.285*w_pair}", "pd": "{w_pair+0.28*nf_pair}",
                       "ps": "{2*w_pair+0.57*nf_pair}"}


def test_first_population_is_the_start_and_a_box_around_it():
    start = {"current": 1.0, "ratio": 1.0, "length": 0.25}
    points = search.population(VARIABLES, start, 3)
    assert points.shape == (search.POPULATION * len(VARIABLES), len(VARIABLES))
    assert points[0] == pytest.approx([0.0, 1.0, 2.0])
    assert np.all(np.abs(points[1:, 0]) <= search.SPREAD + 1e-12)
    assert np.all(np.abs(points[1:, 1] - 1.0) <= 0.1 * 1.8 + 1e-12)
    assert np.all(np.abs(points[1:, 2] - 2.0) <= 1.5 + 1e-12)


# the unit that a topology's noise asks

def _feasible_result(committed, name, power):
    figures = search.Figures(gain_vv=300.0, output_cm_v=0.81, power_mw=power, ugf_mhz=400.0, phase_margin_deg=70.0,
                             gm_pair_ms=6.0, id_pair_ua=500.0, settle_ns=6.0, error_end_pct=0.01, tau_ns=0.7)
    return search.Result({}, {**committed, "topology": name}, {corner: figures for corner in ("tt", "ss_hot")},
                         power, 2, True, [({}, power + 1.0), ({}, power)])


@pytest.mark.parametrize("asks", [{"folded": 7.0, "telescopic": 6.0}, {"folded": 6.0, "telescopic": 7.0}])
def test_a_topology_whose_noise_asks_another_unit_is_not_chosen(monkeypatch, requirements, committed, tables,
                                                                  tmp_path, asks):
    powers = {"folded": 3.4, "telescopic": 3.3}
    monkeypatch.setattr(search, "run", lambda name, *arguments, **options: _feasible_result(committed, name,
                                                                                              powers[name]))
    monkeypatch.setattr(ota_design, "unit_asked", lambda design, *arguments: (2.5, asks[design["topology"]]))
    monkeypatch.setattr(search, "Evaluator", _Halved)
    chosen, _ = ota_design.size(requirements, tables, tmp_path, trials=2, modulator={})
    kept = next(name for name, width in asks.items() if width == requirements.unit_w_um)
    assert chosen["topology"] == kept
    assert chosen["topologies"][kept]["unit_asked_um"] == requirements.unit_w_um


def test_every_topology_asking_another_unit_fails(monkeypatch, requirements, committed, tables, tmp_path):
    monkeypatch.setattr(search, "run", lambda name, *arguments, **options: _feasible_result(committed, name, 3.0))
    monkeypatch.setattr(ota_design, "unit_asked", lambda *arguments: (2.0, 6.0))
    with pytest.raises(ota_design.DesignError, match="asks another unit for its noise"):
        ota_design.size(requirements, tables, tmp_path, trials=2, modulator={})


class _Halved:
    """Stands in for the corners' evaluator on the halved pair."""

    def __init__(self, *arguments, **options):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def evaluate(self, design):
        return {corner: search.Figures(gain_vv=250.0, output_cm_v=0.81, power_mw=3.0, ugf_mhz=300.0,
                                       phase_margin_deg=70.0, gm_pair_ms=4.0, id_pair_ua=500.0, settle_ns=7.5,
                                       error_end_pct=0.12, tau_ns=0.9)
                for corner in ("tt", "ss_hot")}

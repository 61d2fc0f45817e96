import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from ticas import cli, tomlfile
from ticas.ota import design as ota_design
from ticas.ota import search, topology

from ota_fixtures import committed, requirements, tables  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design"
TRACE = DESIGN / ota_design.TRACE
REPLAYED = 3


@pytest.fixture(scope="module")
def trace():
    return ota_design.read_trace(TRACE)


def same(committed, made, path=""):
    """Differences between two design files; numbers agree to a millionth."""
    if isinstance(committed, dict) and isinstance(made, dict):
        found = [f"{path}: keys {sorted(set(committed) ^ set(made))}"] if set(committed) != set(made) else []
        for key in set(committed) & set(made):
            found += same(committed[key], made[key], f"{path}.{key}")
        return found
    if isinstance(committed, float) or isinstance(made, float):
        if not math.isclose(committed, made, rel_tol=1e-6, abs_tol=1e-9):
            return [f"{path}: {committed} against {made}"]
        return []
    return [] if committed == made else [f"{path}: {committed!r} against {made!r}"]


def test_differences_are_found():
    assert same({"a": 1.0, "b": {"c": "x"}}, {"a": 1.0, "b": {"c": "x"}}) == []
    assert same({"a": 1.0}, {"a": 1.01}) == [".a: 1.0 against 1.01"]
    assert same({"a": 1.0}, {"b": 1.0}) == [": keys ['a', 'b']"]


# committed point

def test_committed_point_gives_the_predicted_figures(requirements, tables, committed, tmp_path):
    with search.Evaluator(requirements, committed, tables, tmp_path, jobs=2) as evaluator:
        found = evaluator.evaluate(committed)

    # [predicted] is printed to six significant figures, so the fresh figures pass through the
    # same writer before they are compared to a millionth
    written = tomllib.loads(tomlfile.dumps({"predicted": ota_design._figures(found)}, "fresh"))
    assert same(committed["predicted"], written["predicted"]) == []


# search trace

def test_trace_names_its_generator_and_holds_every_trial(committed, trace):
    assert TRACE.read_text().splitlines()[0] == ota_design.trace_title(committed["seed"], committed["trials"])
    assert set(trace) == set(topology.TOPOLOGIES)
    for name, entry in committed["topologies"].items():
        assert len(trace[name]) == entry["trials"] == committed["trials"]


def test_trace_gives_each_topology_its_committed_cost(committed, trace):
    for name, entry in committed["topologies"].items():
        best = min(score for _, score in trace[name])
        if entry["feasible"]:
            assert round(best, 4) == entry["power_mw"]
        else:
            assert best >= search.INFEASIBLE


def test_first_trials_replay_the_trace(requirements, tables, committed, trace, tmp_path):
    # The seed alone sets the first population of the search, so a budget of three trials
    # repeats the first three of the committed search.
    histories = {name: search.run(name, requirements, tables, tmp_path / name, REPLAYED, committed["seed"],
                                  jobs=2).history
                 for name in topology.TOPOLOGIES}
    assert ota_design.trace_differences(trace, histories, REPLAYED) == []


# trace file

def test_trace_keeps_every_digit(tmp_path):
    values = {"i_pair": 8.490630000000001e-4, "branch_ratio": 0.6, "w_pair": 1 / 3, "w_ncas": 0.1 + 0.2,
              "pcas_scale": 0.7000000000000001, "w_sum": np.float64(95.00000000000001), "l_pair": 0.18,
              "l_ncas": 0.5, "l_pcas": 0.35, "l_source": 0.25, "l_sink": 1.0}
    telescopic = {key: value for key, value in values.items() if key != "branch_ratio"}
    histories = {"folded": [(values, np.float64(4.824230000000001))], "telescopic": [(telescopic, 1e3 * (1 + 1 / 7))]}
    path = tmp_path / ota_design.TRACE
    ota_design.write_trace(path, histories, 1, 1)
    read = ota_design.read_trace(path)
    for name, history in histories.items():
        (again, score), = read[name]
        assert again == history[0][0]
        assert score == history[0][1]


def test_size_writes_the_trace_beside_the_design_or_where_told(monkeypatch, committed, tmp_path):
    histories = {name: [({key: 1.0 + number for key in ota_design.VARIABLES}, 5.0 - number) for number in range(2)]
                 for name in topology.TOPOLOGIES}
    monkeypatch.setattr(ota_design, "size", lambda *arguments, **options: (committed, histories))
    common = ["size", "ota", "--seed", "3", "--trials", "2", "--work", str(tmp_path / "work")]

    assert cli.main(common + ["--out", str(tmp_path / "beside" / "ota.toml")]) == 0
    assert cli.main(common + ["--out", str(tmp_path / "design" / "ota.toml"),
                              "--trace", str(tmp_path / "elsewhere")]) == 0
    assert ota_design.read_trace(tmp_path / "beside" / ota_design.TRACE) == histories
    assert ota_design.read_trace(tmp_path / "elsewhere" / ota_design.TRACE) == histories
    assert not (tmp_path / "design" / ota_design.TRACE).exists()
    assert (tmp_path / "elsewhere" / ota_design.TRACE).read_text().startswith(ota_design.trace_title(3, 2) + "\n")


# comparison against the trace

def _spoiled(tmp_path, change):
    lines = TRACE.read_text().splitlines()
    lines = change(lines)
    path = tmp_path / ota_design.TRACE
    path.write_text("\n".join(lines) + "\n")
    return path


def _scaled_first_row(column, factor):
    def change(lines):
        row = lines[2].split(",")
        row[column] = repr(float(row[column]) * factor)
        return lines[:2] + [",".join(row)] + lines[3:]
    return change


def test_trace_agrees_with_itself(trace):
    assert ota_design.trace_differences(trace, trace, REPLAYED) == []


def test_trace_without_a_topology_fails(trace, tmp_path):
    path = _spoiled(tmp_path, lambda lines: [line for line in lines if not line.startswith("telescopic,")])
    assert ota_design.trace_differences(ota_design.read_trace(path), trace, REPLAYED) == ["telescopic: no trace"]


def test_trace_shorter_than_the_replay_fails(trace, tmp_path):
    path = _spoiled(tmp_path, lambda lines: [line for line in lines
                                             if not line.startswith("folded,") or line.startswith("folded,1,")])
    assert ota_design.trace_differences(ota_design.read_trace(path), trace, REPLAYED) == [
        f"folded: 1 traced and {REPLAYED} replayed trials, {REPLAYED} wanted"]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:2] + [lines[2].replace(",", ",x", 1)] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0]] + lines[3:], "13 fields, expected 14"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0] + ",nan"] + lines[3:], "non-finite"),
    (lambda lines: lines[:2] + lines[3:], "folded trial 2 follows trial 0"),
    (lambda lines: lines[:1] + lines[2:], "the columns are not"),
    (lambda lines: lines[1:], "does not begin with the line naming its generator"),
    (lambda lines: [], "does not begin with the line naming its generator"),
])
def test_garbled_trace_fails(tmp_path, change, message):
    with pytest.raises(ota_design.DesignError, match=message):
        ota_design.read_trace(_spoiled(tmp_path, change))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ota_design.DesignError, match="is missing"):
        ota_design.read_trace(tmp_path / ota_design.TRACE)


@pytest.mark.parametrize("column, name", [(2, "i_pair"), (13, "cost")])
@pytest.mark.parametrize("factor", [1 + 1.1e-6, 1 - 1.1e-6])
def test_first_row_just_past_the_tolerance_fails(trace, tmp_path, column, name, factor):
    spoiled = ota_design.read_trace(_spoiled(tmp_path, _scaled_first_row(column, factor)))
    found = ota_design.trace_differences(spoiled, trace, REPLAYED)
    assert len(found) == 1 and found[0].startswith(f"folded trial 1 {name}:")


@pytest.mark.parametrize("column", [2, 13])
@pytest.mark.parametrize("factor", [1 + 0.9e-6, 1 - 0.9e-6])
def test_first_row_just_inside_the_tolerance_passes(trace, tmp_path, column, factor):
    spoiled = ota_design.read_trace(_spoiled(tmp_path, _scaled_first_row(column, factor)))
    assert ota_design.trace_differences(spoiled, trace, REPLAYED) == []

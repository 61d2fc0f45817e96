import hashlib
import json
import math
import types
from pathlib import Path

import numpy as np
import pytest

from benches import common, settle
from ticas import gmid, loop, ngspice, settling, tomlfile
from ticas.ota import decks
from ticas.ota import requirements as needs
from ticas.pdwa import delay

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

EDGE_NS = settle.EDGE_NS
STOP_NS = EDGE_NS + settling.HELD_NS + 0.05


# late selection through a single pole

TAU_NS = 1.0
TSEL_NS = 0.5
START_V = 0.2

# previous code, new code and input sample of the loop, in full-scale units
PAIRS = {"same": (14, 17, 0.5), "opposite": (12, 20, 0.05)}

POLE_DECK = """* single pole, tau = 1 ns, selection late by t_sel
.param old=0 new=0
Vin in 0 pwl(0 {start} {edge}n {start} {edge_end}n {{{start}+old}} {tsel}n {{{start}+old}} {tsel_end}n {{{start}+new}})
R in out 1k
C out 0 1p
{options}

.control
{wrdata}
{runs}
.endc
.end
"""


def pole_pair(name):
    previous, new, input_v = PAIRS[name]
    alpha = 1 - math.exp(-TSEL_NS / TAU_NS)
    return loop.worst_pair(np.array([0.0, input_v]), np.array([previous, new]), 1.0, alpha, 1.0)


@pytest.fixture(scope="module")
def pole_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pole")
    runs = []
    for name in PAIRS:
        pair = pole_pair(name)
        runs += [f"alterparam old={pair['old_step']:.12g}", f"alterparam new={pair['new_step']:.12g}", "reset",
                 settling.tran(STOP_NS), f"wrdata {name}_held.txt v(out)", "destroy all"]
    tsel = EDGE_NS + TSEL_NS
    deck = POLE_DECK.format(start=START_V, edge=EDGE_NS, edge_end=EDGE_NS + 0.001, tsel=tsel,
                            tsel_end=tsel + 0.001, options=settling.OPTIONS, wrdata=settling.WRDATA,
                            runs="\n".join(runs))
    ngspice.run(deck, folder, "pole.sp")
    return folder


@pytest.mark.parametrize("name", list(PAIRS))
def test_late_selection_formula_against_a_single_pole(pole_folder, name):
    pair = pole_pair(name)
    assert (pair["old_step"] * pair["new_step"] > 0) == (name == "same")

    result, step = settle.measure_sign(pole_folder, name)
    assert step == pytest.approx(pair["new_step"], rel=1e-6)

    steps = needs.Pair(pair["previous_code"], pair["new_code"], pair["input"], pair["old_step"], pair["new_step"])
    hand = types.SimpleNamespace(tsel_ns=TSEL_NS, pair=steps)
    predicted = needs.window_error_pct(hand, TAU_NS)
    assert result.error_end_pct == pytest.approx(predicted, rel=0.02)

    # the loop ranks the pairs by the same bracket
    left = math.exp(-(settling.PHI2_HIGH_NS - TSEL_NS) / TAU_NS) / abs(pair["new_step"])
    assert result.error_end_pct == pytest.approx(100 * pair["bracket"] * left, rel=0.02)


# the replayed sel edge against t_sel = 0, through the same single pole

REPLAY_DECK = """* single pole, tau = 1 ns, selection on a replayed edge or at the phi2 edge
Vlate late 0 pwl(0 {start} {edge}n {start} {edge_end}n {after_old} {ramp_start}n {after_old} {ramp_end}n {after_new})
Rlate late outlate 1k
Clate outlate 0 1p
Vnow now 0 pwl(0 {start} {edge}n {start} {edge_end}n {after_new})
Rnow now outnow 1k
Cnow outnow 0 1p
{options}
.control
{wrdata}
{tran}
wrdata replay.txt v(outlate) v(outnow)
.endc
.end
"""


@pytest.mark.parametrize("name", list(PAIRS))
@pytest.mark.parametrize("rising", [True, False])
def test_replayed_edge_against_a_selection_at_the_phi2_edge(tmp_path, name, rising):
    # The end error with the code on the replayed edge over the one with the code at the
    # phi2 edge is (T_new - (1 - exp(-t/tau)) T_old) exp(t/tau) / T_new, t the edge's middle.
    pair = pole_pair(name)
    ramp_start, ramp_end = settle.ramp(EDGES[rising])
    deck = REPLAY_DECK.format(start=START_V, edge=EDGE_NS, edge_end=EDGE_NS + 0.001,
                              after_old=START_V + pair["old_step"], after_new=START_V + pair["new_step"],
                              ramp_start=ramp_start, ramp_end=ramp_end, options=settling.OPTIONS,
                              wrdata=settling.WRDATA, tran=settling.tran(EDGE_NS + settling.PHI2_HIGH_NS + 0.1))
    ngspice.run(deck, tmp_path, "replay.sp")
    table = np.loadtxt(tmp_path / "replay.txt", skiprows=1)
    end = EDGE_NS + settling.PHI2_HIGH_NS
    late, now = (np.interp(end, table[:, 0] * 1e9, table[:, column]) for column in (1, 2))
    target = START_V + pair["new_step"]
    middle = EDGES[rising].middle_ns + decks.CLOCK_RISE_NS / 2
    alpha = 1 - math.exp(-middle / TAU_NS)
    predicted = (pair["new_step"] - alpha * pair["old_step"]) * math.exp(middle / TAU_NS) / pair["new_step"]
    assert (target - late) / (target - now) == pytest.approx(predicted, rel=0.01)


# step reading on synthetic held runs

GRID = np.arange(0, STOP_NS, 0.01)   # ns
STEP_TAU_NS = 1.0


def held_run(before_v, step_v):
    """Sampling ramp in phi1, a single pole from the phi2 edge, a kick once phi2 falls."""
    rise = np.clip(GRID - EDGE_NS, 0, None)
    value = before_v + step_v * (1 - np.exp(-rise / STEP_TAU_NS))
    value = np.where(GRID < 0.3, before_v * GRID / 0.3, value)
    return np.where(GRID > EDGE_NS + settling.HELD_NS + 0.02, value + 0.3 * step_v, value)


def wrdata_text(time_ns, value):
    rows = "".join(f" {time * 1e-9:.12e}  {level:.12e} \n" for time, level in zip(time_ns, value))
    return " time                v(outp,outn)       \n" + rows


SIGNED = {"pair": (0.12, -0.147406), "mirrored": (-0.05, 0.147406)}


@pytest.mark.parametrize("name", list(SIGNED))
def test_step_is_the_settled_value_less_the_one_before_the_edge(tmp_path, name):
    before, step = SIGNED[name]
    (tmp_path / f"{name}_held.txt").write_text(wrdata_text(GRID, held_run(before, step)))
    result, read = settle.measure_sign(tmp_path, name)
    assert read == pytest.approx(step, rel=1e-9)
    assert result.settled_v == pytest.approx(before + step, abs=1e-12)
    assert result.error_end_pct == pytest.approx(100 * math.exp(-settling.PHI2_HIGH_NS / STEP_TAU_NS), rel=1e-3)
    assert result.settle_ns == pytest.approx(STEP_TAU_NS * math.log(1 / settling.BAND), abs=1e-3)


# missing and bad waveforms through the bench

@pytest.fixture
def environment(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.62"}


# sel edges near those of the selection logic at ss -40 C
EDGES = {True: delay.SelEdge(True, 0.3405, 0.0998, "s9"), False: delay.SelEdge(False, 0.3621, 0.0845, "s9")}


def fake_ngspice(monkeypatch, files):
    """ngspice.run that writes the given held runs and nothing else, and the logic's edges without a run."""
    monkeypatch.setattr(settle.delay, "sel_edges", lambda *arguments: EDGES)

    def run(deck, folder, name="deck.sp"):
        for file_name, text in files.items():
            (Path(folder) / file_name).write_text(text)
        return ""
    monkeypatch.setattr(settle.common.ngspice, "run", run)


def good_runs():
    return {f"{name}_held.txt": wrdata_text(GRID, held_run(*values)) for name, values in SIGNED.items()}


def test_bench_reads_both_signs(monkeypatch, environment):
    fake_ngspice(monkeypatch, good_runs())
    figures, edges = settle.measure(environment)
    assert edges == EDGES
    for name, (before, step) in SIGNED.items():
        assert figures[name]["step_v"] == pytest.approx(step, rel=1e-9)
        assert figures[name]["error_end_pct"] == pytest.approx(100 * math.exp(-settling.PHI2_HIGH_NS), rel=1e-3)


def bad_runs(kind):
    files = good_runs()
    if kind == "missing":
        del files["mirrored_held.txt"]
    elif kind == "empty":
        files["mirrored_held.txt"] = ""
    else:
        files["mirrored_held.txt"] = (CASES / "settle_held_garbled.txt").read_text()
    return files


BAD = {"missing": "mirrored_held.txt is missing",
       "empty": "mirrored_held.txt does not begin with a 'time <vector>' header",
       "garbled": "mirrored_held.txt line 10: expected time and value"}


@pytest.mark.parametrize("kind", list(BAD))
def test_bench_refuses_a_bad_waveform(monkeypatch, environment, kind):
    fake_ngspice(monkeypatch, bad_runs(kind))
    with pytest.raises(settling.SettlingError, match=BAD[kind]):
        settle.measure(environment)


def test_bench_never_reads_a_stale_waveform(monkeypatch, environment):
    # a previous run's files are in the folder; this run writes one sign only
    folder = Path(environment["SIGNOFF_DIR"])
    for file_name, text in good_runs().items():
        (folder / file_name).write_text(text)
    fake_ngspice(monkeypatch, bad_runs("missing"))
    with pytest.raises(settling.SettlingError, match=BAD["missing"]):
        settle.measure(environment)


@pytest.mark.parametrize("kind", list(BAD))
def test_bench_fails_without_figures_on_a_bad_waveform(monkeypatch, capsys, environment, kind):
    fake_ngspice(monkeypatch, bad_runs(kind))
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    assert settle.main() != 0
    printed = capsys.readouterr()
    assert BAD[kind] in printed.err
    assert printed.out == ""


# phi2 held 30 ns against 60 ns

LONG_NS = 60
HOLD = CASES / "settle_hold.json"
LIMITS = ROOT / "signoff" / "ticas.limits.toml"
HOLD_TOLERANCES = {"settle_ns": 0.005, "error_end_pct": 0.001}   # ns, % of the step
REMAKE = "run tests/cases/make_settle_hold.py"


class HoldError(Exception):
    pass


def read_hold(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise HoldError(f"{path} is missing; {REMAKE}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise HoldError(f"cannot read {path}: {error}") from None
    if not isinstance(data, dict):
        raise HoldError(f"{path} does not hold a table")
    return data


def hold_figure(data, corner, sign, held_ns, key):
    try:
        value = data["corners"][corner][sign][f"held_{held_ns}"][key]
    except (KeyError, TypeError):
        raise HoldError(f"{corner} {sign}: no {key} read at {held_ns} ns; {REMAKE}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HoldError(f"{corner} {sign}: {key} read at {held_ns} ns is not a finite number: {value!r}")
    return value


def hold_moves(data, corners, deck, held_ns):
    """Largest move of each figure between the reads at 60 ns and at held_ns, over every corner and sign."""
    if not held_ns < LONG_NS:
        raise HoldError(f"phi2 is held {held_ns} ns, which the {LONG_NS} ns run does not cover")
    if data.get("deck_sha256") != hashlib.sha256(deck.encode()).hexdigest():
        raise HoldError(f"the fixture was made with another deck; {REMAKE}")
    if not corners:
        raise HoldError("no corners to compare")
    table = data.get("corners")
    missing = [corner for corner in corners if not isinstance(table, dict) or corner not in table]
    if missing:
        raise HoldError(f"corners missing from the fixture: {', '.join(missing)}; {REMAKE}")

    moves = dict.fromkeys(HOLD_TOLERANCES, 0.0)
    for corner in corners:
        for sign in settle.SIGNS:
            for key, tolerance in HOLD_TOLERANCES.items():
                move = abs(hold_figure(data, corner, sign, held_ns, key)
                           - hold_figure(data, corner, sign, LONG_NS, key))
                if move > tolerance:
                    raise HoldError(f"{corner} {sign}: {key} moved by {move:.3g} between {LONG_NS} ns "
                                    f"and {held_ns} ns, more than {tolerance:g}")
                moves[key] = max(moves[key], move)
    return moves


def fixture_edges(data):
    """The sel edges that the hold fixture's deck was written with."""
    try:
        return {rising: delay.SelEdge(rising, data["edges"][name]["middle_ns"], data["edges"][name]["transition_ns"],
                                      "s9")
                for rising, name in ((True, "rising"), (False, "falling"))}
    except (KeyError, TypeError):
        raise HoldError(f"the fixture holds no usable sel edges; {REMAKE}") from None


def bench_deck(monkeypatch, held_ns, edges):
    monkeypatch.setattr(settling, "HELD_NS", held_ns)
    return settle.deck("header.spice", "cells.spice", tomlfile.read(common.OTA), settle.requirements(), edges)


def test_phi2_held_30_ns_reads_the_figures_of_60_ns(monkeypatch):
    held_ns = settling.HELD_NS
    corners = [corner.name for corner in gmid.corners(LIMITS)]
    data = read_hold(HOLD)
    moves = hold_moves(data, corners, bench_deck(monkeypatch, LONG_NS, fixture_edges(data)), held_ns)
    assert moves["settle_ns"] <= HOLD_TOLERANCES["settle_ns"]
    assert moves["error_end_pct"] <= HOLD_TOLERANCES["error_end_pct"]


def test_hold_fixture_is_not_the_deck_of_the_short_hold(monkeypatch):
    with pytest.raises(HoldError, match="made with another deck"):
        data = read_hold(HOLD)
        hold_moves(data, ["tt"], bench_deck(monkeypatch, 30, fixture_edges(data)), 30)


# short cases of the comparison

DECK = "* deck\n"
FIGURES = {"settle_ns": 6.5, "error_end_pct": 0.02}


def hold_data(corners=("tt", "ss_hot"), moves=None):
    """Fixture whose 30 ns reads differ from the 60 ns ones by moves[corner][key]."""
    moves = moves or {}
    table = {}
    for corner in corners:
        table[corner] = {}
        for sign in settle.SIGNS:
            short = {key: value + moves.get(corner, {}).get(key, 0.0) for key, value in FIGURES.items()}
            table[corner][sign] = {f"held_{LONG_NS}": dict(FIGURES), "held_30": short}
    return {"deck_sha256": hashlib.sha256(DECK.encode()).hexdigest(), "corners": table}


@pytest.mark.parametrize("key", list(HOLD_TOLERANCES))
@pytest.mark.parametrize("sense", [1, -1])
def test_hold_move_just_inside_passes(key, sense):
    move = sense * 0.99 * HOLD_TOLERANCES[key]
    found = hold_moves(hold_data(moves={"ss_hot": {key: move}}), ["tt", "ss_hot"], DECK, 30)
    assert found[key] == pytest.approx(abs(move), rel=1e-6)


@pytest.mark.parametrize("key", list(HOLD_TOLERANCES))
@pytest.mark.parametrize("sense", [1, -1])
def test_hold_move_just_past_fails(key, sense):
    move = sense * 1.01 * HOLD_TOLERANCES[key]
    with pytest.raises(HoldError, match=f"ss_hot pair: {key} moved by"):
        hold_moves(hold_data(moves={"ss_hot": {key: move}}), ["tt", "ss_hot"], DECK, 30)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_hold_reports_the_largest_move_in_either_order(order):
    small, large = 0.001, 0.003
    data = hold_data(moves={order[0]: {"settle_ns": small, "error_end_pct": -large / 10},
                            order[1]: {"settle_ns": -large, "error_end_pct": small / 10}})
    found = hold_moves(data, list(order), DECK, 30)
    assert found["settle_ns"] == pytest.approx(large)
    assert found["error_end_pct"] == pytest.approx(large / 10)


def test_hold_missing_corner_fails():
    with pytest.raises(HoldError, match="corners missing from the fixture: ss_cold;"):
        hold_moves(hold_data(), ["tt", "ss_hot", "ss_cold"], DECK, 30)


def test_hold_missing_sign_fails():
    data = hold_data()
    del data["corners"]["tt"]["mirrored"]
    with pytest.raises(HoldError, match="tt mirrored: no settle_ns read at 30 ns"):
        hold_moves(data, ["tt", "ss_hot"], DECK, 30)


def test_hold_without_a_read_at_the_bench_length_fails():
    with pytest.raises(HoldError, match="tt pair: no settle_ns read at 25 ns"):
        hold_moves(hold_data(), ["tt"], DECK, 25)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "6.5", True, None])
def test_hold_figure_that_is_no_number_fails(value):
    data = hold_data()
    data["corners"]["ss_hot"]["mirrored"]["held_30"]["error_end_pct"] = value
    with pytest.raises(HoldError, match="ss_hot mirrored: error_end_pct read at 30 ns is not a finite number"):
        hold_moves(data, ["tt", "ss_hot"], DECK, 30)


def test_hold_from_another_deck_fails():
    with pytest.raises(HoldError, match="made with another deck"):
        hold_moves(hold_data(), ["tt"], DECK.replace("deck", "held"), 30)


def test_hold_no_shorter_than_the_long_run_fails():
    with pytest.raises(HoldError, match="held 60 ns, which the 60 ns run does not cover"):
        hold_moves(hold_data(), ["tt"], DECK, LONG_NS)


def test_hold_without_corners_fails():
    with pytest.raises(HoldError, match="no corners"):
        hold_moves(hold_data(), [], DECK, 30)


def test_missing_hold_fixture_fails(tmp_path):
    with pytest.raises(HoldError, match="settle_hold.json is missing"):
        read_hold(tmp_path / "settle_hold.json")


@pytest.mark.parametrize("text", ['{"deck_sha256": "0", "corners": {', "[1, 2]", ""])
def test_garbled_hold_fixture_fails(tmp_path, text):
    path = tmp_path / "settle_hold.json"
    path.write_text(text)
    with pytest.raises(HoldError, match="cannot read|does not hold a table"):
        read_hold(path)

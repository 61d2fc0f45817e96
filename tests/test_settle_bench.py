import dataclasses
import hashlib
import importlib.util
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import common, settle
from ticas import gmid, ngspice, selection, settling, tomlfile
from ticas.ota import requirements as needs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

EDGE_NS = settle.EDGE_NS
STOP_NS = EDGE_NS + settling.HELD_NS + 0.05


# the window formula through a single pole

TAU_NS = 1.0
START_V = 0.2
STEPS = {"rising": 0.147406, "falling": -0.147406}

POLE_DECK = """* single pole, tau = 1 ns, the step at the phi2 edge
.param step=0
Vin in 0 pwl(0 {start} {edge}n {start} {edge_end}n {{{start}+step}})
R in out 1k
C out 0 1p
{options}

.control
{wrdata}
{runs}
.endc
.end
"""


@pytest.fixture(scope="module")
def pole_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pole")
    runs = []
    for name, step in STEPS.items():
        runs += [f"alterparam step={step:.12g}", "reset", settling.tran(STOP_NS), f"wrdata {name}_held.txt v(out)",
                 "destroy all"]
    deck = POLE_DECK.format(start=START_V, edge=EDGE_NS, edge_end=EDGE_NS + 0.001, options=settling.OPTIONS,
                            wrdata=settling.WRDATA, runs="\n".join(runs))
    ngspice.run(deck, folder, "pole.sp")
    return folder


@pytest.mark.parametrize("name", list(STEPS))
def test_window_formula_against_a_single_pole(pole_folder, name):
    result, step = settle.measure_sign(pole_folder, name)
    assert step == pytest.approx(STEPS[name], rel=1e-6)
    assert result.error_end_pct == pytest.approx(needs.window_error_pct(TAU_NS), rel=0.02)
    assert result.settle_ns == pytest.approx(TAU_NS * math.log(1 / settling.BAND), abs=0.02)


# the bench's selection against the Pseudo DWA reference model

# pointer and code: a run that stays inside units 0 to 30, one that wraps past unit 30,
# one from the one's complement zero, and the committed step
SELECTIONS = {"inside": (11, 17), "wrapping": (20, 17), "from 31": (31, 5)}
UNROTATED = CASES / "settle_unrotated.patch"


def with_step(code, pointer):
    requirements = settle.requirements()
    return dataclasses.replace(requirements, step=dataclasses.replace(requirements.step, code=code, pointer=pointer))


def model_selections(code, pointer):
    """The model's selections of the step and of its mirror, the complementary code in the
    cycle after it, from reset with the pointer set by a first cycle."""
    chosen, _ = selection.pseudo_dwa_reference([pointer, code, selection.UNITS - code])
    return {1: [int(bit) for bit in chosen[1]], -1: [int(bit) for bit in chosen[2]]}


def differing(module, code, pointer):
    requirements = with_step(code, pointer)
    wanted = model_selections(code, pointer)
    return [sign for sign in (1, -1) if module.selected(requirements, sign) != wanted[sign]]


@pytest.mark.parametrize("pointer, code", list(SELECTIONS.values()), ids=list(SELECTIONS))
def test_bench_selection_is_the_model_selection(pointer, code):
    assert differing(settle, code, pointer) == []


def test_committed_step_selection_is_the_model_selection():
    step = settle.requirements().step
    assert differing(settle, step.code, step.pointer) == []
    # the committed step's selection and its mirror: one of the two wraps past unit 30
    wrapped = [selected[-1] == 1 and selected[0] == 1 for selected in model_selections(step.code, step.pointer).values()]
    assert wrapped.count(True) == 1


def test_wrapping_case_wraps():
    pointer, code = SELECTIONS["wrapping"]
    chosen = model_selections(code, pointer)[1]
    assert chosen[0] == chosen[30] == 1 and chosen[pointer - 1] == 0


@pytest.fixture
def unrotated(tmp_path):
    """A copy of the bench with the deliberate test bug of tests/cases/settle_unrotated.patch."""
    copy = tmp_path / "settle.py"
    shutil.copy(ROOT / "benches" / "settle.py", copy)
    subprocess.run(["patch", "--quiet", str(copy), str(UNROTATED)], check=True)
    spec = importlib.util.spec_from_file_location("benches.settle_unrotated", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("pointer, code", list(SELECTIONS.values()), ids=list(SELECTIONS))
def test_a_bench_without_the_rotation_fails_the_comparison(unrotated, pointer, code):
    assert differing(unrotated, code, pointer) != []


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


SIGNED = {"step": (0.12, -0.147406), "mirrored": (-0.05, 0.147406)}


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


def fake_ngspice(monkeypatch, files):
    """ngspice.run that writes the given held runs and nothing else."""
    def run(deck, folder, name="deck.sp"):
        for file_name, text in files.items():
            (Path(folder) / file_name).write_text(text)
        return ""
    monkeypatch.setattr(settle.common.ngspice, "run", run)


def good_runs():
    return {f"{name}_held.txt": wrdata_text(GRID, held_run(*values)) for name, values in SIGNED.items()}


def test_bench_reads_both_signs(monkeypatch, environment):
    fake_ngspice(monkeypatch, good_runs())
    figures = settle.measure(environment)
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


def bench_deck(monkeypatch, held_ns):
    monkeypatch.setattr(settling, "HELD_NS", held_ns)
    return settle.deck("header.spice", "cells.spice", tomlfile.read(common.OTA), settle.requirements())


def test_phi2_held_30_ns_reads_the_figures_of_60_ns(monkeypatch):
    held_ns = settling.HELD_NS
    corners = [corner.name for corner in gmid.corners(LIMITS)]
    data = read_hold(HOLD)
    moves = hold_moves(data, corners, bench_deck(monkeypatch, LONG_NS), held_ns)
    assert moves["settle_ns"] <= HOLD_TOLERANCES["settle_ns"]
    assert moves["error_end_pct"] <= HOLD_TOLERANCES["error_end_pct"]


def test_hold_fixture_is_not_the_deck_of_the_short_hold(monkeypatch):
    with pytest.raises(HoldError, match="made with another deck"):
        hold_moves(read_hold(HOLD), ["tt"], bench_deck(monkeypatch, 30), 30)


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
    with pytest.raises(HoldError, match=f"ss_hot step: {key} moved by"):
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
    with pytest.raises(HoldError, match="tt step: no settle_ns read at 25 ns"):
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

import math
import types
from pathlib import Path

import numpy as np
import pytest

from benches import settle
from ticas import loop, ngspice, settling
from ticas.ota import requirements as needs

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
            "SIGNOFF_DIR": str(folder)}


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

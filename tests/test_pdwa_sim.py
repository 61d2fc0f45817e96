"""The selection logic's transistor netlist at tt: directed cases and the bench's transient settings."""

import hashlib
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ticas import ngspice, tomlfile
from ticas.pdwa import function, sizing

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "pdwa_logic.spice"
SIZES = ROOT / "design" / "pdwa_logic.toml"
TIGHT = ROOT / "tests" / "cases" / "pdwa_tight_tt.json"
VDD = 1.62

# the bench's crossings may move this far from the tight run's
CROSSING_PS = 50

POINTERS = (0, 5, 31)
CODES = (0, 31)
NEXT_CODE = 7


def directed(cases):
    """Segments that set the pointer on cycle 7, invert on cycle 8 and show the next
    selection on cycle 9, whose reset starts the next segment."""
    codes, resets = [], []
    for pointer, code in cases:
        codes += [0] * 7 + [pointer, code, NEXT_CODE]
        resets.append(len(codes) - 1)
    return function.Stimulus(tuple(codes), tuple(resets))


# y = 0 and y = 31 on the first inversion cycle from pointers 0, 5 and 31 (design review
# DR-11), in two decks of four and two cases, so that the shorter one and the bench's
# first cycles take about as long as the longer one
CASES = tuple((pointer, code) for pointer in POINTERS for code in CODES)
HALVES = (CASES[:4], CASES[4:])


def simulate(folder, stimulus, first):
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(ngspice.model_header("tt", temp=27) + f".param vdd={VDD:g}\n")
    load_ff = sizing.sel_load_ff(tomlfile.read(SIZES), SIZES)
    return function.simulate(header, NETLIST, folder, VDD, stimulus, load_ff, first=first)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The three decks two at a time, one ngspice process each, longest first."""
    folder = tmp_path_factory.mktemp("pdwa")
    stimuli = {"directed0": directed(HALVES[0]),
               "bench": function.Stimulus(function.codes()[:function.FIRST_CYCLES]),
               "directed1": directed(HALVES[1])}
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(simulate, folder / name, stimulus, len(stimulus.codes))
                   for name, stimulus in stimuli.items()}
        return {name: (stimuli[name], future.result()) for name, future in futures.items()}


@pytest.mark.parametrize("half", range(len(HALVES)))
def test_directed_cases_agree_with_the_model(runs, half):
    stimulus, run = runs[f"directed{half}"]
    assert run.result.differing == []
    assert run.result.inversions == [start + 8 for start in range(0, len(stimulus.codes), 10)]


def test_directed_cases_reach_their_pointers():
    for cases in HALVES:
        model = function.expected(directed(cases))
        for number, (pointer, code) in enumerate(cases):
            start = 10 * number
            assert model.pointers[start + 7] == pointer
            assert model.pointers[start + 8] == function.selection.ones_complement_add(pointer, code ^ 1)


def test_bench_settings_read_as_tight_ones(runs):
    tight = json.loads(TIGHT.read_text())
    if tight["netlist_sha256"] != hashlib.sha256(NETLIST.read_bytes()).hexdigest():
        pytest.fail(f"{TIGHT} was made from another netlist; run python3 tests/cases/make_pdwa_tight.py")
    stimulus, run = runs["bench"]
    cycles = len(stimulus.codes)
    observed = function.observe(run.trace, cycles, VDD)
    selections = [["".join("?" if bit is None else str(bit) for bit in reading) for reading in cycle]
                  for cycle in observed.selections]
    assert selections == tight["selections"]
    assert list(observed.pointers) == tight["pointers"]

    crossings = function.crossings(run.trace, cycles, VDD)
    moved = []
    for cycle, (ours, theirs) in enumerate(zip(crossings, tight["crossings_ns"])):
        for net, (mine, reference) in enumerate(zip(ours, theirs)):
            assert (mine is None) == (reference is None), (cycle, net)
            if mine is not None:
                moved.append(abs(mine - reference) * 1e3)
    assert moved and max(moved) < CROSSING_PS

"""Comparison of the selection logic's function trace with the Pseudo DWA reference model."""

import numpy as np
import pytest

from ticas import selection
from ticas.pdwa import function

VDD = 1.62
NAMES = function.SEL + function.POINTER


def model_outputs(stimulus, interval=selection.INVERSION_INTERVAL):
    """Selections and pointers of a logic that follows the model with another interval."""
    selections, pointers = [], []
    start = 0
    for end in sorted(stimulus.resets) + [len(stimulus.codes) - 1]:
        chosen, after = selection.pseudo_dwa_reference(stimulus.codes[start:end + 1], interval=interval)
        selections += chosen
        pointers += after[1:]
        if end in stimulus.resets:
            pointers[-1] = 0
        start = end + 1
        if start >= len(stimulus.codes):
            break
    return selections, pointers


# a synthetic trace's selection takes each cycle's value this long after its phi1 edge,
# and its pointer the value a cycle leaves POINTER_NS after the next phi1 edge
SETTLED_NS = 2.0
POINTER_NS = 0.3


def write_trace(path, selections, pointers, cycles=None, step_ns=0.5, override=None):
    """A wrdata file whose selection settles SETTLED_NS into each cycle's phi1."""
    cycles = len(selections) if cycles is None else cycles
    edges = [function.cycle_start(cycle) + delay + offset for cycle in range(cycles + 1)
             for delay in (SETTLED_NS, POINTER_NS) for offset in (-0.01, 0)]
    times = np.union1d(np.arange(0, function.stop_ns(cycles) + step_ns, step_ns), edges)
    lines = ["time " + " ".join(f"v({name})" for name in NAMES)]
    for time in times:
        current = max([-1] + [cycle for cycle in range(cycles) if time >= function.cycle_start(cycle) + SETTLED_NS])
        left = max([-1] + [cycle for cycle in range(cycles) if time >= function.cycle_start(cycle + 1) + POINTER_NS])
        bits = [0] * len(function.SEL) if current < 0 else [int(bit) for bit in selections[current]]
        pointer = 0 if left < 0 else pointers[left]
        values = [VDD * bit for bit in bits] + [VDD * (pointer >> index & 1) for index in range(5)]
        if override:
            values = override(time, values)
        lines.append(f"{time * 1e-9:.9e} " + " ".join(f"{value:.6g}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def judge(path, stimulus, cycles=None):
    cycles = len(stimulus.codes) if cycles is None else cycles
    observed = function.observe(function.read_trace(path, NAMES), cycles, VDD)
    return function.compare(stimulus, observed)


@pytest.fixture(scope="module")
def stimulus():
    return function.Stimulus(function.codes())


def test_codes_cover_both_ends_and_the_inversion_cycles(stimulus):
    codes = stimulus.codes
    assert len(codes) == function.CYCLES == 144
    assert codes[:4] == (31, 0, 31, 0)
    assert (codes[8], codes[136]) == (0, 31)
    assert min(codes) == 0 and max(codes) == 31
    assert codes == function.codes()


def test_model_trace_reads_no_error(tmp_path, stimulus):
    selections, pointers = model_outputs(stimulus)
    result = judge(write_trace(tmp_path / "t.txt", selections, pointers), stimulus)
    assert (result.errors, result.differing) == (0, [])
    assert result.inversions == [8, 136] and result.interval_seen


@pytest.mark.parametrize("interval", [256, 10 ** 6, 127])
def test_wrong_counters_give_errors(tmp_path, stimulus, interval):
    # a period of 256, one inversion only, and inversions 127 cycles apart
    selections, pointers = model_outputs(stimulus, interval)
    result = judge(write_trace(tmp_path / "t.txt", selections, pointers), stimulus)
    assert result.errors >= 1
    assert not result.interval_seen


def test_missed_interval_counts_one_more_error(tmp_path):
    # codes of 0 only after the second inversion: the selection shows nothing, the pointer does
    codes = list(function.codes())
    codes[137:] = [0] * (len(codes) - 137)
    stimulus = function.Stimulus(tuple(codes))
    selections, pointers = model_outputs(stimulus, 256)
    result = judge(write_trace(tmp_path / "t.txt", selections, pointers), stimulus)
    assert result.differing == list(range(136, 144))
    assert result.errors == len(result.differing) + 1


def test_one_flipped_bit_is_one_error(tmp_path, stimulus):
    selections, pointers = model_outputs(stimulus)
    selections[50] = [not bit if index == 7 else bit for index, bit in enumerate(selections[50])]
    result = judge(write_trace(tmp_path / "t.txt", selections, pointers), stimulus)
    assert (result.errors, result.differing) == (1, [50])


def test_late_level_at_the_first_reading_differs(tmp_path, stimulus):
    # sel[3] only reaches its level in cycle 20 after phi1 has fallen, where the latch closed
    selections, pointers = model_outputs(stimulus)
    start = function.cycle_start(20)
    wanted = int(selections[20][3])

    def late(time, values):
        if start + SETTLED_NS <= time < start + function.READ_NS[0] + 0.5:
            values[3] = VDD * (1 - wanted)
        return values
    result = judge(write_trace(tmp_path / "t.txt", selections, pointers, override=late), stimulus)
    assert result.differing == [20]


@pytest.mark.parametrize("fraction, read", [(0.9, 1), (0.899, None), (0.1, 0), (0.101, None)])
def test_levels_at_the_thresholds(fraction, read):
    assert function.level(fraction * VDD, VDD) == read


def test_wrong_pointer_alone_is_an_error(tmp_path, stimulus):
    selections, pointers = model_outputs(stimulus)
    pointers = list(pointers)
    pointers[143] ^= 4
    result = judge(write_trace(tmp_path / "t.txt", selections, pointers), stimulus)
    assert result.differing == [143]


def test_directed_reference_cases():
    # design review DR-11: from pointer 5, y = 31 on the inversion cycle moves the pointer to 4
    codes = (0, 0, 0, 0, 0, 0, 0, 5, 31, 7)
    found = function.expected(function.Stimulus(codes))
    assert found.pointers[7:9] == (5, 4)
    assert found.inversions == (8,)
    assert found.selections[9] == tuple(index in (4, 5, 6, 7, 8, 9, 10) for index in range(31))
    # from pointer 31, y = 0 inverted is 1 and y = 31 inverted is 30
    assert function.expected(function.Stimulus((31,) + (0,) * 7 + (0,))).pointers[-1] == 1
    assert function.expected(function.Stimulus((31,) + (0,) * 7 + (31,))).pointers[-1] == 30
    # design review DR-9: 31, 0, 31, 0 from reset
    assert function.expected(function.Stimulus((31, 0, 31, 0))).pointers == (31, 31, 31, 31)


def test_reset_cycles_restart_the_model():
    codes = (3,) * 10 + (4,) * 10
    found = function.expected(function.Stimulus(codes, resets=(9,)))
    assert found.pointers[9] == 0
    assert found.pointers[10] == 4
    assert found.inversions == (8, 18)


def test_truncated_trace_fails(tmp_path, stimulus):
    selections, pointers = model_outputs(stimulus)
    path = write_trace(tmp_path / "t.txt", selections, pointers, cycles=143)
    with pytest.raises(function.FunctionError, match="before the reading of cycle 143"):
        judge(path, stimulus)


def test_missing_cycle_fails(tmp_path, stimulus):
    selections, pointers = model_outputs(stimulus)
    path = write_trace(tmp_path / "t.txt", selections, pointers)
    lines = path.read_text().splitlines()
    start, end = function.cycle_start(60), function.cycle_start(61)
    kept = [line for line in lines[1:] if not start <= float(line.split()[0]) * 1e9 < end]
    path.write_text("\n".join([lines[0]] + kept) + "\n")
    with pytest.raises(function.FunctionError, match="gap"):
        judge(path, stimulus)


@pytest.mark.parametrize("bad", ["garbled", "nan", "short"])
def test_bad_line_fails(tmp_path, stimulus, bad):
    selections, pointers = model_outputs(stimulus)
    path = write_trace(tmp_path / "t.txt", selections, pointers)
    lines = path.read_text().splitlines()
    parts = lines[500].split()
    if bad == "garbled":
        parts[3] = "1.6x"
    elif bad == "nan":
        parts[3] = "nan"
    else:
        parts = parts[:-1]
    lines[500] = " ".join(parts)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(function.FunctionError, match="line 501"):
        judge(path, stimulus)


def test_missing_trace_and_wrong_columns_fail(tmp_path, stimulus):
    with pytest.raises(function.FunctionError, match="cannot read"):
        function.read_trace(tmp_path / "none.txt", NAMES)
    selections, pointers = model_outputs(stimulus)
    path = write_trace(tmp_path / "t.txt", selections, pointers)
    with pytest.raises(function.FunctionError, match="columns"):
        function.read_trace(path, NAMES[1:])


def test_wrong_stimulus_is_refused():
    with pytest.raises(function.FunctionError, match="cycle 2"):
        function.Stimulus((1, 2, 32))
    with pytest.raises(function.FunctionError, match="reset cycle"):
        function.Stimulus((1, 2), resets=(5,))


def test_crossings_from_the_phi1_edge(tmp_path, stimulus):
    # sel[4] of cycle 30 crosses half the supply 0.4 ns after the start of its ramp, SETTLED_NS
    # after the phi1 edge
    selections, pointers = model_outputs(stimulus)
    selections[29] = [False] * 31
    selections[30] = [index == 4 for index in range(31)]
    edge = function.cycle_start(30) + SETTLED_NS

    def ramp(time, values):
        if edge <= time < edge + 0.8:
            values[4] = VDD * (time - edge) / 0.8
        return values
    path = write_trace(tmp_path / "t.txt", selections, pointers, step_ns=0.05, override=ramp)
    found = function.crossings(function.read_trace(path, NAMES), 144, VDD)
    assert found[30][4] == pytest.approx(SETTLED_NS + 0.4, abs=0.01)
    assert found[30][5] is None


def test_crossing_is_the_last_of_a_glitch(tmp_path, stimulus):
    # sel[4] of cycle 30 rises, falls back and rises again: the last crossing counts
    selections, pointers = model_outputs(stimulus)
    selections[29] = [False] * 31
    selections[30] = [index == 4 for index in range(31)]
    edge = function.cycle_start(30) + SETTLED_NS

    def glitch(time, values):
        if edge <= time < edge + 0.3:
            values[4] = VDD
        elif edge + 0.3 <= time < edge + 0.6:
            values[4] = 0.0
        return values
    path = write_trace(tmp_path / "t.txt", selections, pointers, step_ns=0.05, override=glitch)
    found = function.crossings(function.read_trace(path, NAMES), 144, VDD)
    assert SETTLED_NS + 0.55 <= found[30][4] <= SETTLED_NS + 0.6 + 1e-9


def test_sources_follow_the_cycles():
    # bit 0 rises 1.5 ns into cycle 0 (y = 31) and falls 1.5 ns into cycle 1 (y = 0); rst
    # falls mid phi1 of cycle 0 and rises again mid phi1 of the reset cycle 2
    lines = function.sources(function.Stimulus((31, 0, 5), resets=(2,)))
    therm = next(line for line in lines if line.startswith("Vtherm0 "))
    start0, start1 = function.cycle_start(0), function.cycle_start(1)
    assert f"{start0 + 1.5:.4f}n {{vdd*1}}" in therm and f"{start0 + 1.4:.4f}n {{vdd*0}}" in therm
    assert f"{start1 + 1.5:.4f}n {{vdd*0}}" in therm
    reset = next(line for line in lines if line.startswith("Vrst "))
    middle = function.PHI1_HIGH_NS / 2
    assert f"{start0 + middle + function.EDGE_NS:.4f}n {{vdd*0}}" in reset
    assert f"{function.cycle_start(2) + middle + function.EDGE_NS:.4f}n {{vdd*1}}" in reset
    assert function.cycle_start(1) - function.cycle_start(0) == pytest.approx(1e3 / 64)

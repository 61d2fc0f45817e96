"""Sizing search of the selection logic: the committed point, the trace, the bounds and the slice."""

import copy
from pathlib import Path

import pytest

from ticas import cli, gmid, tomlfile
from ticas.pdwa import delay, description, search, sizing

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ticas.limits.toml"
CACHE = ROOT / "build" / "gmid"
SIZES = ROOT / "design" / "pdwa_logic.toml"
TRACE = ROOT / "design" / search.TRACE
OTA = ROOT / "design" / "ota.toml"

REPLAYED = 3

# clock pins on ck1 outside the slice: 30 selection latches and 12 registers
OTHER_LATCHES = 30
FLOPS = 12


@pytest.fixture(scope="module")
def corners():
    return gmid.corners(LIMITS)


@pytest.fixture(scope="module")
def tables(corners):
    return [gmid.table(corner, cache=CACHE, limits=LIMITS) for corner in corners]


@pytest.fixture(scope="module")
def first(tables):
    return sizing.size(tomlfile.read(OTA), tables)


@pytest.fixture(scope="module")
def committed():
    return tomlfile.read(SIZES)


@pytest.fixture(scope="module")
def bounds():
    return search.limits(search.delay_row(tomlfile.read(LIMITS), LIMITS))


def figures(total=1.0, shifter=0.4, sel=0.9):
    edge = delay.Edge("falling", 1, None, total - shifter, shifter, sel, sel + 1.425, 6.09 - sel)
    return delay.Figures((edge,), total - shifter, shifter, sel, sel + 1.425, 6.09 - sel)


# the committed point

def test_committed_sizes_are_the_first_cut_scaled(first, committed):
    made = search.scaled(first, committed["search"]["scales"])
    assert {key: value for key, value in committed.items() if key != "search"} == made


def test_committed_search_names_its_budget(committed):
    found = committed["search"]
    assert found["seed"] == search.SEED
    assert found["trials"] == search.trials() == len(search.read_trace(TRACE))
    assert found["area_um2"] == pytest.approx(search.area_um2(committed), abs=1e-3)


def test_trace_best_is_the_committed_point(committed):
    scales, _ = min(search.read_trace(TRACE), key=lambda entry: entry[1])
    assert scales == committed["search"]["scales"]


def test_committed_point_gives_the_predicted_figures(first, committed, corners, tables, tmp_path):
    caps = sizing.capacitance(tables)
    with search.Evaluator(corners, committed, committed["sel_load_ff"], caps, tmp_path) as evaluator:
        assert search.rounded(evaluator.evaluate(committed)) == committed["search"]["predicted"]
        assert search.rounded(evaluator.evaluate(first)) == committed["search"]["first_cut"]


def test_first_trials_replay_the_trace(first, bounds, corners, tables, tmp_path):
    caps = sizing.capacitance(tables)
    slow = [corner for corner in corners if corner.process == search.SLOW]
    history = search.replay(first, bounds, slow, first["sel_load_ff"], caps, tmp_path, REPLAYED)
    assert history == search.read_trace(TRACE)[:REPLAYED]


# bounds

def test_bounds_carry_the_margin(bounds):
    assert bounds.total_ns == pytest.approx(7.8 / 1.1)
    # phi1 is 7.515 ns; the flash keeps 1.5 ns of it, and sel may take 90% of the rest
    assert bounds.shifter_ns == pytest.approx(6.015)
    assert bounds.sel_ns == pytest.approx(0.9 * 6.015)


@pytest.mark.parametrize("name", ["total", "shifter", "sel"])
def test_each_bound_just_inside_and_just_past(bounds, name):
    for scale, meets in ((0.999, True), (1.001, False)):
        parts = {"total": 1.0, "shifter": 0.4, "sel": 0.9}
        parts[name] = scale * {"total": bounds.total_ns, "shifter": bounds.shifter_ns, "sel": bounds.sel_ns}[name]
        if name == "shifter":
            parts["total"] = parts["shifter"] + 0.5
        found = {"ss_cold": figures(**parts)}
        assert (search.shortfall(bounds, found) == 0) == meets
        assert (search.misses(bounds, found) == []) == meets
        if not meets:
            assert search.misses(bounds, found)[0].startswith(f"{name}_ns")


def test_cost_is_the_area_only_when_every_corner_meets(bounds, committed):
    good, bad = figures(), figures(sel=bounds.sel_ns * 1.05)
    assert search.cost(committed, bounds, {"ss_hot": good, "ss_cold": good}) == search.area_um2(committed)
    for order in (("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")):
        found = {order[0]: good, order[1]: bad}
        assert search.cost(committed, bounds, found) > search.INFEASIBLE
        assert search.misses(bounds, found) == [f"sel_ns {bounds.sel_ns * 1.05:.3f} over {bounds.sel_ns:.3f} "
                                                f"at {order[1]}"]


def test_every_area_costs_less_than_a_miss(first):
    # a feasible point of the greatest area must not read as infeasible
    largest = search.scaled(first, {group: search.SCALES[1] for group in search.GROUPS})
    assert search.area_um2(largest) < search.INFEASIBLE
    assert search.area_um2(largest) > 1e3


def test_missing_delay_row_fails():
    with pytest.raises(search.SearchError, match="0 selection_delay rows"):
        search.delay_row({"spec": [{"name": "settling", "max": 7.8}]}, "limits")


@pytest.mark.parametrize("total", [None, 0, -7.8, float("nan"), True, "7.8"])
def test_bad_bounds_fail(total):
    with pytest.raises(search.SearchError, match="not a positive number"):
        search.limits(total)


def test_an_infeasible_result_names_the_bound_and_writes_nothing(first, bounds, monkeypatch, tmp_path, capsys):
    missed = figures(total=bounds.total_ns * 1.2)
    result = search.Result({group: 1.0 for group in search.GROUPS}, first, {"ss_cold": missed}, 1500.0, False,
                           [({group: 1.0 for group in search.GROUPS}, 1500.0)])
    monkeypatch.setattr(search, "run", lambda *arguments, **keywords: result)
    monkeypatch.chdir(ROOT)
    out = tmp_path / "pdwa_logic.toml"
    assert cli.main(["size", "logic", "--out", str(out), "--work", str(tmp_path / "work")]) == 1
    assert f"total_ns {bounds.total_ns * 1.2:.3f} over {bounds.total_ns:.3f} at ss_cold" in capsys.readouterr().err
    assert not out.exists()
    assert not (tmp_path / search.TRACE).exists()


# scaled sizes

def test_scales_keep_the_grid_and_the_minimum(first):
    sizes = search.scaled(first, {**{group: 1.0 for group in search.GROUPS}, "sel_driver": 0.1,
                                  "shift_mux": 1.234567})
    assert sizes["cells"]["sel_driver"] == {"nfet_w_um": search.MIN_WIDTH_UM,
                                            "pfet_w_um": max(search.MIN_WIDTH_UM,
                                                             sizing.grid(first["cells"]["sel_driver"]["pfet_w_um"] * 0.1))}
    assert sizes["cells"]["shift_mux"]["nfet_w_um"] == sizing.grid(first["cells"]["shift_mux"]["nfet_w_um"] * 1.234567)
    assert sizes["cells"]["latch"] == first["cells"]["latch"]
    assert first["cells"]["sel_driver"]["nfet_w_um"] > search.MIN_WIDTH_UM


@pytest.mark.parametrize("scales, message", [({"shift_mux": 1.0}, "scales for"),
                                             ({group: 0 for group in search.GROUPS}, "not a positive number")])
def test_bad_scales_fail(first, scales, message):
    with pytest.raises(search.SearchError, match=message):
        search.scaled(first, scales)


def test_area_counts_every_device(committed):
    devices = sum(len(item.kind.devices) for item in description.instances())
    assert devices == 2048
    smallest = copy.deepcopy(committed)
    for entry in smallest["cells"].values():
        entry.update(nfet_w_um=1.0, pfet_w_um=1.0)
    assert search.area_um2(smallest) == pytest.approx(devices * committed["length_um"])


# slice

def test_clock_load_outside_the_slice_counted_by_hand(first, tables):
    caps = sizing.capacitance(tables)
    loads = search.outside_loads(first, caps)

    # each clock pin of a latch or a flop holds one nfet and one pfet gate
    def gates(variant, count):
        widths = first["cells"][variant]
        return count * (widths["nfet_w_um"] * caps["gate"]["nfet"] + widths["pfet_w_um"] * caps["gate"]["pfet"])

    assert loads["ck1"] == pytest.approx(gates("latch", OTHER_LATCHES) + gates("flop", FLOPS), rel=1e-9)


def test_slice_holds_one_column_of_every_stage():
    found, shifted = search.slice_instances()
    muxes = [item for item in found if item.variant == "shift_mux"]
    assert len(muxes) == description.STAGES
    assert all(item.net("a") == item.net("b") for item in muxes)
    assert sum(item.variant == "shift_buffer" for item in found) == len(description.BUFFERED_STAGES)
    assert shifted == f"b{description.BUFFERED_STAGES[-1]}"


# trace file

def test_trace_round_trip(tmp_path):
    history = [({group: 1.0 + index / 7 for index, group in enumerate(search.GROUPS)}, 123.456789012345),
               ({group: 0.3 for group in search.GROUPS}, 1e3 * 1.25)]
    search.write_trace(tmp_path / "trace.csv", history, 1)
    assert search.read_trace(tmp_path / "trace.csv") == history


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:2], "holds no trial"),
    (lambda lines: lines[:1] + ["trial,shift_mux,cost"] + lines[2:], "has columns"),
    (lambda lines: lines[:2] + [lines[2].replace(",", ",x", 1)] + lines[3:], "does not parse"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0]] + lines[3:], "is not trial 1"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0] + ",nan"] + lines[3:], "is not trial 1"),
    (lambda lines: lines[:2] + lines[3:], "is not trial 1"),
])
def test_garbled_trace_fails(tmp_path, change, message):
    lines = TRACE.read_text().splitlines()
    path = tmp_path / "trace.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(search.SearchError, match=message):
        search.read_trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(search.SearchError, match="cannot read search trace"):
        search.read_trace(tmp_path / "absent.csv")


def test_best_before_a_share_of_the_trials():
    history = [({}, 5.0), ({}, 3.0), ({}, 4.0), ({}, 1.0)]
    assert search.best_before(history, 0.5) == 3.0
    assert search.best_before(history, 1.0) == 1.0
    assert search.best_before(list(reversed(history)), 0.5) == 1.0
    assert search.best_before(history, 0.1) == 5.0


def test_committed_search_moved_under_one_percent_in_its_last_tenth(committed):
    found = committed["search"]
    assert found["area_nine_tenths_um2"] <= found["area_um2"] * 1.01

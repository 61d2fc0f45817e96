import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ticas import kit, ngspice, tomlfile, weights

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = "benches.mc"
UNITS = 31


def case(name):
    return (CASES / f"weights_{name}.txt").read_text()


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# threshold cases
# Each side holds 15 units at mean - d, 15 at mean + d and one at the mean, so
# its sample sigma is exactly d and the figure is 100 d / 102.

def test_just_past_limit():
    measured = weights.parse(case("past_limit"), UNITS)
    result = weights.mismatch(measured.p, measured.n, UNITS)
    assert result.worse_pct > 0.5
    assert result.worse_pct == pytest.approx(100 * 0.5115 / 102, rel=1e-9)
    assert result.worse_pct == result.p_pct


def test_just_under_limit():
    measured = weights.parse(case("under_limit"), UNITS)
    result = weights.mismatch(measured.p, measured.n, UNITS)
    assert result.worse_pct < 0.5
    assert result.worse_pct == pytest.approx(100 * 0.5085 / 102, rel=1e-9)
    assert result.worse_pct == result.n_pct


# worse side

def test_worse_side_either_order():
    wide = [100.0, 101.0, 99.0, 100.5]
    narrow = [100.0, 100.1, 99.9, 100.05]
    p_worse = weights.mismatch(wide, narrow)
    n_worse = weights.mismatch(narrow, wide)

    assert p_worse.p_pct > p_worse.n_pct
    assert n_worse.n_pct > n_worse.p_pct
    assert p_worse.worse_pct == p_worse.p_pct
    assert n_worse.worse_pct == n_worse.n_pct
    assert p_worse.worse_pct == pytest.approx(n_worse.worse_pct, rel=1e-12)


def test_sample_sigma():
    result = weights.mismatch([1.0, 2.0, 3.0], [2.0, 2.0, 2.0 + 1e-9])
    assert result.p_pct == pytest.approx(50.0, rel=1e-12)
    assert result.mean_p_ff == pytest.approx(2.0)


def test_parse_orders_units():
    measured = weights.parse(case("past_limit"), UNITS)
    assert len(measured.p) == len(measured.n) == UNITS
    assert measured.p[0] == pytest.approx(101.4885)
    assert measured.p[1] == pytest.approx(102.5115)
    assert measured.p[30] == pytest.approx(102.0)
    assert measured.cross_p == [0.0] * UNITS


# bad inputs

@pytest.mark.parametrize("name, message", [
    ("missing", r"no weight for botn\[17\]"),
    ("duplicate", r"botp\[9\] is reported twice"),
    ("nan", "non-finite"),
    ("zero", "non-positive weight"),
    ("negative", r"non-positive weight in line 'weight botn\[6\] -101\.9000 0'"),
    ("negative_coupling", r"negative coupling in line 'weight botp\[21\] 102\.1000 -0\.0001'"),
    ("garbled", "garbled weight line"),
])
def test_bad_log_refused(name, message):
    with pytest.raises(weights.WeightError, match=message):
        weights.parse(case(name), UNITS)


def test_empty_output_refused():
    with pytest.raises(weights.WeightError, match="no weight"):
        weights.parse("", UNITS)


def test_infinite_weight_refused():
    text, count = re.subn(r"weight botn\[4\] \S+", "weight botn[4] inf", case("past_limit"))
    assert count == 1
    with pytest.raises(weights.WeightError, match="non-finite"):
        weights.parse(text, UNITS)


def test_extra_unit_refused():
    text = case("past_limit") + "weight botp[31] 102.0 0\n"
    with pytest.raises(weights.WeightError, match="beyond"):
        weights.parse(text, UNITS)


def test_wrong_count_refused():
    measured = weights.parse(case("past_limit"), UNITS)
    with pytest.raises(weights.WeightError, match="expected 31"):
        weights.mismatch(measured.p[:-1], measured.n, UNITS)
    with pytest.raises(weights.WeightError, match=r"no weight for botp\[31\], botn\[31\]"):
        weights.parse(case("past_limit"), UNITS + 1)


@pytest.mark.parametrize("side_p, side_n, message", [
    ([102.0], [102.0, 102.1], "at least 2"),
    ([102.0, math.nan], [102.0, 102.1], "non-finite"),
    ([102.0, 102.1], [-102.0, -102.1], "non-positive mean"),
])
def test_bad_weights_refused(side_p, side_n, message):
    with pytest.raises(weights.WeightError, match=message):
        weights.mismatch(side_p, side_n)


# ngspice runner

SMALL_DECK = """* runner check
Vdrive drive 0 dc 0 ac 1
C1 drive 0 1p
.control
ac lin 1 1e6 1e6
{line}
.endc
.end
"""


def test_runner_returns_stdout(tmp_path):
    log = ngspice.run(SMALL_DECK.format(line="echo done"), tmp_path)
    assert "done" in log.splitlines()
    assert (tmp_path / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]


def test_runner_refuses_error_on_stderr(tmp_path):
    # ngspice exits 0 after this error and prints it on stderr only
    with pytest.raises(ngspice.SimulationError, match="no such device"):
        ngspice.run(SMALL_DECK.format(line="alter vmissing acmag=1"), tmp_path)


def test_runner_refuses_long_output(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "MAX_LINES", 3)
    with pytest.raises(ngspice.SimulationError, match="more than 3 lines"):
        ngspice.run(SMALL_DECK.format(line="echo one\necho two\necho three"), tmp_path)


def test_runner_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run(SMALL_DECK.format(line="echo done"), tmp_path)


def test_model_header():
    text = ngspice.model_header(mismatch=True, seed=3, temp=-40)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert re.search(r'^\.include ".*/sky130A/libs\.tech/combined/continuous/models_capacitors\.spice"$',
                     text, re.MULTILINE)
    assert ".option seed=3\n" in text
    assert ".temp -40\n" in text
    assert ".param MC_MM_SWITCH=0\n" in ngspice.model_header()
    with pytest.raises(ValueError, match="process"):
        ngspice.model_header(process="xx")


# bench script

@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("models") / "header.spice"
    path.write_text(ngspice.model_header(mismatch=True, seed=3) + ".param vdd=1.62\n")
    return path


def bench(folder, header, netlist, drop=None, floor="80"):
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                       SIGNOFF_SEED="3", SIGNOFF_TEMP="27")
    if drop:
        del environment[drop]
    return subprocess.run([sys.executable, "-m", BENCH, "--floor-db", floor], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_bench_on_schematic(tmp_path, header, bench_netlist):
    result = bench(tmp_path, header, bench_netlist)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == {"sigma_pct", "mean_p_ff", "mean_n_ff", "peak_sndr_db", "peak_dbfs", "peak_ok",
                          "ota_gain_vv", "noise_uv", "excess"}

    # the schematic OTA of a mismatch sample, against the extracted one at tt without mismatch
    measured = tomlfile.read(ROOT / "design" / "noise.toml")["corner"]["tt"]
    assert found["excess"] == pytest.approx(measured["excess"], rel=0.15)

    unit_ff = tomlfile.read(ROOT / "design" / "unitcap.toml")["unit_ff"]
    assert 0 < found["sigma_pct"] < 0.5
    assert found["mean_p_ff"] == pytest.approx(unit_ff, rel=0.01)
    assert found["mean_n_ff"] == pytest.approx(unit_ff, rel=0.01)
    assert (tmp_path / "weights.sp").is_file()


def test_bench_on_truncated_netlist(tmp_path, header, bench_netlist):
    lines = bench_netlist.read_text().splitlines()
    truncated = tmp_path / "truncated.spice"
    truncated.write_text("\n".join(lines[:len(lines) // 2]) + "\n")

    result = bench(tmp_path, header, truncated)
    assert result.returncode != 0
    assert "mc:" in result.stderr
    assert "sigma_pct" not in result.stdout
    assert "peak_ok" not in result.stdout


def test_bench_on_netlist_without_a_unit(tmp_path, header, bench_netlist):
    text = bench_netlist.read_text()
    assert "XCN17 topn botn[17]" in text
    netlist = tmp_path / "without_unit.spice"
    netlist.write_text("\n".join(line for line in text.splitlines()
                                 if not line.startswith("XCN17 ")) + "\n")

    result = bench(tmp_path, header, netlist)
    assert result.returncode != 0
    assert "non-positive weight" in result.stderr
    assert "sigma_pct" not in result.stdout
    assert "peak_ok" not in result.stdout


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_bench_without_variable(tmp_path, header, bench_netlist, variable):
    result = bench(tmp_path, header, bench_netlist, drop=variable)
    assert result.returncode != 0
    assert variable in result.stderr
    assert result.stdout == ""


def test_model_header_without_its_section_fails(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib ff\n.param corner_factor=1\n.endl ff\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="tt_mm"):
        ngspice.model_header(mismatch=True)


def test_cases_are_what_their_generator_writes():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_logs", CASES / "make_logs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, text in module.CASES.items():
        assert case(name) == text, name

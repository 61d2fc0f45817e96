import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import common
from ticas import loop, loopbench, modulator, ngspice, selection, spectrum, tomlfile

ROOT = Path(__file__).resolve().parents[1]

# kT/C of the sampling capacitors at 27 C, in full-scale units
NOISE = modulator.thermal_sigma(3.17e-12, 27, 1.5, 1.0)


@pytest.fixture(scope="module")
def coefficients():
    return loop.coefficients(tomlfile.read(ROOT / "design" / "loop.toml"))


@pytest.fixture(scope="module")
def draws():
    return loopbench.mismatch_draws(np.ones(selection.UNITS), loopbench.TONE_MISMATCH, loopbench.TONE_SEEDS)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# tone measure (design review DR-4)

def test_ideal_dac_reads_far_under_dwa(coefficients, draws):
    tones, _ = loopbench.tone_sweep(coefficients, draws, [-34.0, -30.0, -26.0], {"ideal": None, "dwa": 0},
                                    gain=150, noise_sigma=NOISE)
    assert tones["dwa"].max() - tones["ideal"].max() >= 13


# Listed miss. Pseudo DWA's residual spurs are spread over several bins by the
# inversion, so their largest bin falls by 3 to 4 dB when the length doubles,
# while DWA's tones stay put. The margin at 131072 points is the smaller one.
@pytest.mark.xfail(strict=True, reason="listed miss: the margin grows by about 5 dB from 2^17 to 2^18 points")
def test_margin_agrees_between_lengths(coefficients, draws):
    sweep = [-32.0, -30.0, -28.0, -1.0, -0.75, -0.5, 0.0]
    short = loopbench.tone_margin(coefficients, draws, sweep, gain=150, noise_sigma=NOISE,
                                  points=2 ** 17)
    long = loopbench.tone_margin(coefficients, draws, sweep, gain=150, noise_sigma=NOISE,
                                 points=2 ** 18)
    assert short["top_dbfs"] == long["top_dbfs"]
    assert short["margin_db"] == pytest.approx(long["margin_db"], abs=1.0)


def test_tone_at_one_point_against_plain_loop(coefficients, draws):
    import plain_loop

    amplitude, points, seed = -30.0, spectrum.TONE_POINTS, 1
    schemes = {"dwa": 0, "pdwa": selection.INVERSION_INTERVAL}
    fast, _ = loopbench.tone_sweep(coefficients, draws, [amplitude], schemes, gain=150, noise_sigma=NOISE,
                                   seed=seed, points=points)

    # Each draw at the sweep's first amplitude takes the stream (seed, 0, draw) under both schemes.
    cycles = points + loopbench.WARMUP
    step = 2 * math.pi * (points // 2048) / points
    inputs = [10 ** (amplitude / 20) * math.sin(step * cycle) for cycle in range(cycles)]

    plain = {}
    for name, interval in schemes.items():
        rows = []
        for row, draw in enumerate(draws):
            column = NOISE * np.random.default_rng((seed, 0, row)).standard_normal(cycles)
            codes = plain_loop.run(coefficients, inputs, draw.tolist(), interval=interval, gain=150,
                                   noise=column.tolist())
            rows.append(codes[loopbench.WARMUP:])
        values = (2 * np.array(rows, dtype=float) - 31) / 31
        plain[name] = spectrum.largest_tone_dbfs(spectrum.averaged_spectrum(values, points), points)

    for name in schemes:
        assert fast[name][0] == pytest.approx(plain[name], abs=0.5), name
    assert fast["dwa"][0] - fast["pdwa"][0] == pytest.approx(plain["dwa"] - plain["pdwa"], abs=0.5)


def fake_sweep(monkeypatch, pdwa_sndrs):
    tones = {"dwa": np.array([-96.0, -100.0, -90.0, -80.0]), "pdwa": np.array([-110.0, -108.0, -95.0, -90.0])}
    sndrs = {"dwa": np.array([80.0, 85.0, 86.0, 30.0]), "pdwa": np.array(pdwa_sndrs)}
    monkeypatch.setattr(loopbench, "tone_sweep", lambda *arguments, **options: (tones, sndrs))
    return loopbench.tone_margin(None, np.ones((8, 31)), [-3.0, -2.0, -1.0, 0.0])


def test_margin_is_cut_at_the_peak_either_order(monkeypatch):
    early = fake_sweep(monkeypatch, [80.0, 86.0, 85.0, 30.0])
    assert early["top_dbfs"] == -2.0
    assert early["margin_db"] == pytest.approx(12.0)
    assert (early["dwa_tone_at_dbfs"], early["pdwa_tone_at_dbfs"]) == (-3.0, -2.0)

    late = fake_sweep(monkeypatch, [80.0, 85.0, 86.0, 30.0])
    assert late["top_dbfs"] == -1.0
    assert late["margin_db"] == pytest.approx(5.0)


@pytest.mark.parametrize("where", [0, -1])
def test_margin_with_nan_sndr_refused(monkeypatch, where):
    values = [80.0, 86.0, 85.0, 30.0]
    values[where] = math.nan
    with pytest.raises(spectrum.MeasurementError, match="not finite"):
        fake_sweep(monkeypatch, values)


# peak_ok

def test_peak_ok_just_past_the_floor():
    assert loopbench.peak_ok(80.0, 80.0) == 1
    assert loopbench.peak_ok(79.999, 80.0) == 0
    assert loopbench.peak_ok(80.001, 80.0) == 1


@pytest.mark.parametrize("peak, floor", [(math.nan, 80.0), (85.0, math.nan), ("85", 80.0)])
def test_peak_ok_bad_input_refused(peak, floor):
    with pytest.raises(modulator.ModelError):
        loopbench.peak_ok(peak, floor)


# inputs of the benches

def test_missing_weight_refused():
    with pytest.raises(loopbench.LoopBenchError, match="31 weights per side"):
        loopbench.element_weights(np.ones(30), np.ones(31))
    with pytest.raises(loopbench.LoopBenchError, match="finite"):
        loopbench.element_weights(np.r_[np.ones(30), np.nan], np.ones(31))


def test_sweep_with_nan_amplitude_refused(coefficients):
    with pytest.raises(loopbench.LoopBenchError, match="finite"):
        loopbench.sndr_sweep(coefficients, np.ones(31), [np.nan, -1.0, 0.0])


def modulator_file(tmp_path, monkeypatch, text):
    design = tmp_path / "modulator.toml"
    design.write_text(text)
    monkeypatch.setattr(common, "MODULATOR", design)


def test_noise_sigma_against_hand(tmp_path, monkeypatch):
    modulator_file(tmp_path, monkeypatch, "full_scale_v = 0.8\noversampling_ratio = 16\n")
    sigma = common.noise_sigma({"noise_uv": 30.0, "excess": 2.0})

    # white noise of sigma a sample puts sigma^2/OSR in band, here in full-scale units of 0.8 V
    assert (sigma * 0.8) ** 2 / 16 == pytest.approx((30e-6) ** 2, rel=1e-9)


@pytest.mark.parametrize("text, figures, message", [
    ("full_scale_v = 0.8\noversampling_ratio = 16\n", {"excess": 2.0}, "in-band noise"),
    ("full_scale_v = 0.8\noversampling_ratio = 16\n", {"noise_uv": math.nan}, "in-band noise"),
    ("full_scale_v = 0.8\noversampling_ratio = 16\n", {"noise_uv": -3.0}, "in-band noise"),
    ("full_scale_v = 0.8\noversampling_ratio = 16\n", {"noise_uv": "30"}, "in-band noise"),
    ("full_scale_v = 0.8\noversampling_ratio = 16\n", None, "in-band noise"),
    ('full_scale_v = "0.8"\noversampling_ratio = 16\n', {"noise_uv": 30.0}, "full_scale_v"),
    ("full_scale_v = 0.8\n", {"noise_uv": 30.0}, "oversampling"),
], ids=["missing", "nan", "negative", "text", "no-figures", "text-full-scale", "no-osr"])
def test_noise_sigma_refuses_a_garbled_input(tmp_path, monkeypatch, text, figures, message):
    modulator_file(tmp_path, monkeypatch, text)
    with pytest.raises(common.ERRORS, match=message):
        common.noise_sigma(figures)


@pytest.mark.parametrize("text, message", [
    ('ibias_ua = 20.0\n', "input_cm_v"),
    ('input_cm_v = "low"\nibias_ua = 20.0\n', "input_cm_v"),
    ('input_cm_v = nan\nibias_ua = 20.0\n', "input_cm_v"),
    ('input_cm_v = 0.3\nibias_ua = 0.0\n', "ibias_ua"),
    ('input_cm_v = [0.3\n', "not valid TOML"),
])
def test_gain_circuit_refuses_a_garbled_design(tmp_path, monkeypatch, text, message):
    design = tmp_path / "ota.toml"
    design.write_text(text)
    monkeypatch.setattr(common, "OTA", design)
    with pytest.raises((common.BenchError, tomlfile.DesignFileError), match=message):
        common.gain_lines()


def test_gain_circuit_missing_design_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "OTA", tmp_path / "ota.toml")
    with pytest.raises(tomlfile.DesignFileError, match="missing"):
        common.gain_lines()


def test_garbled_seed_refused():
    with pytest.raises(common.BenchError, match="SIGNOFF_SEED"):
        common.seed({"SIGNOFF_SEED": "3a"})
    assert common.seed({"SIGNOFF_SEED": ""}) == 1
    assert common.seed({"SIGNOFF_SEED": "17"}) == 17


# bench scripts on the schematic

@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("models") / "header.spice"
    path.write_text(ngspice.model_header(mismatch=True, seed=3) + ".param vdd=1.62\n")
    return path


def run_bench(module, folder, header, netlist, *arguments):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_SEED="3", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_mc_floor_decides_peak_ok(tmp_path, header, bench_netlist):
    passed = run_bench("benches.mc", tmp_path, header, bench_netlist, "--floor-db", "80")
    assert passed.returncode == 0, passed.stderr
    found = figures(passed.stdout)
    assert 82 < found["peak_sndr_db"] < 92
    assert found["peak_ok"] == 1
    # the OTA of this mismatch sample, against the sizing's figure at tt without mismatch
    predicted = tomlfile.read(ROOT / "design" / "ota.toml")["predicted"]["tt"]["gain_vv"]
    assert found["ota_gain_vv"] == pytest.approx(predicted, rel=0.15)

    above = f"{found['peak_sndr_db'] + 0.01:.4f}"
    failed = run_bench("benches.mc", tmp_path, header, bench_netlist, "--floor-db", above)
    assert failed.returncode == 0, failed.stderr
    assert figures(failed.stdout)["peak_ok"] == 0
    assert figures(failed.stdout)["peak_sndr_db"] == found["peak_sndr_db"]


@pytest.mark.parametrize("arguments", [[], ["--floor-db", "80x"], ["--floor-db", "nan"]])
def test_mc_without_a_floor_fails(tmp_path, header, bench_netlist, arguments):
    result = run_bench("benches.mc", tmp_path, header, bench_netlist, *arguments)
    assert result.returncode != 0
    assert "peak_ok" not in result.stdout


def test_loop_tone_on_schematic(tmp_path, header, bench_netlist):
    result = run_bench("benches.loop_tone", tmp_path, header, bench_netlist)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["margin_db"] == pytest.approx(found["dwa_tone_dbfs"] - found["pdwa_tone_dbfs"], abs=1e-3)
    assert -4 <= found["top_dbfs"] < 0
    assert found["dwa_tone_at_dbfs"] <= found["top_dbfs"]
    assert found["pdwa_tone_at_dbfs"] <= found["top_dbfs"]
    assert found["margin_db"] > 0

import math
from pathlib import Path

import numpy as np
import pytest

from ticas import cli, loop, modulator, selection, spectrum, study, tomlfile

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NAMES = ("ideal", "none", "dwa", "pdwa128", "pdwa64")
NOISE = modulator.thermal_sigma(3.17e-12, 27, 1.5, 1.0)


@pytest.fixture(scope="module")
def coefficients():
    return loop.coefficients(tomlfile.read(ROOT / "design" / "loop.toml"))


@pytest.fixture(scope="module")
def short(coefficients):
    # 2 runs, 7 amplitudes, tones from 32768 points
    return study.run(coefficients, study.Setup(runs=2, noise_sigma=NOISE, short=True), names=NAMES)


# orderings at the peak

def test_ideal_dac_is_at_least_as_good_as_dwa(short):
    assert short.peaks["ideal"]["sndr_db"] >= short.peaks["dwa"]["sndr_db"]


def test_no_shaping_is_far_worse(short):
    assert short.peaks["none"]["sndr_db"] < short.peaks["dwa"]["sndr_db"] - 15


def test_pseudo_dwa_is_within_2_db_of_dwa(short):
    for name in ("pdwa128", "pdwa64"):
        assert abs(short.peaks[name]["sndr_db"] - short.peaks["dwa"]["sndr_db"]) < 2


def test_pseudo_dwa_lowers_the_largest_tone_with_noise(short):
    at = list(short.tone_amplitudes).index(study.FIGURE2_DBFS)
    tones = short.tones["noisy"]
    for name in ("pdwa128", "pdwa64"):
        assert tones[name]["dbfs"][at] < tones["dwa"]["dbfs"][at] - 3


def test_every_file_names_its_generator(short, tmp_path):
    for path in study.write(short, tmp_path):
        assert "written by ticas study pdwa --runs 2 --short" in path.read_text().splitlines()[0]
    import matplotlib  # noqa: F401, CI installs the study extra
    for path in study.plot(short, tmp_path):
        assert b"ticas study pdwa --runs 2 --short" in path.read_bytes()


# selectors of the other readings

def test_other_readings_give_the_ideal_levels_with_equal_units():
    codes = np.random.default_rng(5).integers(0, 32, size=(200, 3))
    equal = np.ones((3, selection.UNITS))
    for selector in (study.SkippingRotation(equal), study.RandomizedRotations(equal, 1),
                     study.RandomizedRotations(equal, 1, rotations=2)):
        for code in codes:
            assert np.allclose(selector(code), (2 * code - 31) / 31)


def test_skipping_rotation_advances_by_the_code_plus_one():
    selector = study.SkippingRotation(np.ones((1, selection.UNITS)))
    for code, pointer in ((5, 6), (30, 6), (0, 7)):
        selector(np.array([code]))
        assert selector.pointer[0] == pointer


def test_exact_return_jumps_only_on_the_starting_unit():
    # code 10 brings the pointer back to its start after 31 cycles, having passed it twice before
    selector = study.RandomizedRotations(np.ones((1, selection.UNITS)), 1)
    jumps = []
    for cycle in range(31):
        selector(np.array([10]))
        if selector.travelled[0] == 0:
            jumps.append(cycle)
    assert jumps == [30]

    selector = study.RandomizedRotations(np.ones((1, selection.UNITS)), 1, rotations=1)
    for _ in range(4):
        selector(np.array([10]))
    assert selector.travelled[0] == 0


def test_periodic_runs_finds_a_repeating_orbit():
    # one run repeats every 2 input periods, the other never
    steady = np.tile(np.arange(4096) % 32, 8)
    wandering = np.random.default_rng(3).integers(0, 32, 32768)
    assert study.periodic_runs(np.stack([steady, wandering], axis=1)) == 1


# inputs that must fail

def test_unknown_scheme_fails(coefficients):
    with pytest.raises(study.StudyError, match="pdwa32"):
        study.sndr_sweep(coefficients, ["dwa", "pdwa32"], [-3.0, -1.0, 0.0], study.draws(2))


def test_nan_weight_fails(coefficients):
    weights = study.draws(2)
    weights[1, 5] = np.nan
    with pytest.raises(study.StudyError, match="weight 5 of run 2"):
        study.sndr_sweep(coefficients, ["dwa"], [-3.0, -1.0, 0.0], weights)


def test_sweep_short_of_the_peak_fails():
    sndrs = np.array([[80.0, 80.5], [84.0, 84.5], [86.0, 86.5]])
    with pytest.raises(study.StudyError, match="does not pass the peak"):
        study.peak(np.array([-6.0, -3.0, -1.0]), sndrs)


def test_garbled_loop_file_fails(tmp_path, capsys):
    status = cli.main(["study", "pdwa", "--runs", "2", "--short", "--out-dir", str(tmp_path),
                       "--loop", str(CASES / "study_loop_nan.toml")])
    assert status == 1
    assert "a1" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("option, value", [("--runs", "0"), ("--jobs", "4"), ("--mismatch", "nan")])
def test_counts_out_of_range_fail(tmp_path, capsys, option, value):
    status = cli.main(["study", "pdwa", "--short", option, value, "--out-dir", str(tmp_path)])
    assert status == 1
    assert option[2:] in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_tone_over_the_mean_bin_by_hand():
    # 4074 in-band bins at 131072 points (16 to 4096 less the seven signal bins)
    power = np.full(spectrum.TONE_POINTS // 2 + 1, 1e-12)
    power[61:68] = 1.0
    power[100] = 1e-10
    largest, relative = study.tone_figures(power, spectrum.TONE_POINTS)
    mean = (4073 * 1e-12 + 1e-10) / 4074
    assert largest == pytest.approx(-100.0)
    assert relative == pytest.approx(-100.0 - 10 * math.log10(mean), abs=1e-9)

import math
from pathlib import Path

import numpy as np
import pytest

from ticas import cli, loop, loopbench, modulator, ntf, selection, spectrum, tomlfile
from ticas.ota import noise

ROOT = Path(__file__).resolve().parents[1]
WARMUP = loopbench.WARMUP
POINTS = spectrum.SNDR_POINTS


@pytest.fixture(scope="module")
def designed():
    return tomlfile.read(ROOT / "design" / "loop.toml")


@pytest.fixture(scope="module")
def coefficients(designed):
    return loop.coefficients(designed)


def parameters(**changes):
    values = tomlfile.read(ROOT / "design" / "modulator.toml")
    values.update(changes)
    return values


def ideal_run(coefficients, amplitudes_dbfs, cycles=POINTS + WARMUP, **options):
    inputs = modulator.sine(10 ** (np.asarray(amplitudes_dbfs) / 20), cycles, 16, POINTS)
    return modulator.simulate(coefficients, inputs, selection.Ideal(len(amplitudes_dbfs)), **options)


# design file

def test_committed_loop_is_what_size_writes(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "loop.toml"
    sources = [f"design/{name}" for name in ("modulator.toml", "unitcap.toml", "noise.toml")]
    assert cli.main(["size", "loop", "--modulator", sources[0], "--unitcap", sources[1], "--noise", sources[2],
                     "--out", str(out)]) == 0
    assert tomlfile.read(out) == tomlfile.read(ROOT / "design/loop.toml")
    assert out.read_text().splitlines()[0] == \
        f"# Loop filter, written by ticas size loop from {sources[0]}, {sources[1]} and {sources[2]}"


def test_loop_file_names_its_generator(designed):
    assert designed["generator"] == "ticas size loop"
    assert designed["coefficients"]["a1"] == pytest.approx(1.0)
    assert designed["swing"]["settling_step_v"] == pytest.approx(1.2 * designed["swing"]["largest_step_v"], rel=1e-5)
    assert max(designed["swing"][key] for key in ("x1_v", "x2_v", "x3_v")) <= designed["swing"]["limit_v"] + 1e-6


def test_missing_parameter_refused():
    values = parameters()
    del values["out_of_band_gain"]
    with pytest.raises(tomlfile.DesignFileError, match="out_of_band_gain"):
        loop.design(values)


@pytest.mark.parametrize("gain", [0.5, 9.0])
def test_unreachable_gain_refused(gain):
    with pytest.raises(ntf.LoopDesignError, match="out-of-band gain"):
        ntf.synthesize(16, gain)


def test_garbled_coefficient_refused(designed):
    broken = dict(designed, coefficients=dict(designed["coefficients"], f2="0.17x"))
    with pytest.raises(tomlfile.DesignFileError, match="f2"):
        loop.coefficients(broken)
    with pytest.raises(tomlfile.DesignFileError, match="coefficients"):
        loop.coefficients({})


# NTF and realization

def test_ntf_zeros_and_gain():
    found = ntf.synthesize(16, 3.0)
    assert abs(ntf.response(found, math.pi)) == pytest.approx(3.0, rel=1e-6)
    assert abs(ntf.response(found, 0.0)) < 1e-12
    assert abs(ntf.response(found, math.pi / 16)) < 1e-12
    assert np.all(np.abs(found.poles) < 1)


def test_realization_gives_the_ntf(coefficients):
    found = ntf.synthesize(16, 3.0)
    omega = np.linspace(1e-3, math.pi, 400)
    assert np.allclose(ntf.loop_filter_ntf(ntf.realize(found), omega), ntf.response(found, omega), atol=1e-9)
    # the committed, scaled coefficients are rounded to six digits
    assert np.allclose(ntf.loop_filter_ntf(coefficients, omega), ntf.response(found, omega), atol=1e-4)


def test_scaling_leaves_the_output_alone():
    unscaled = ntf.realize(ntf.synthesize(16, 3.0))
    scaled = ntf.scale(unscaled, (1.0, 4.0, 6.0))
    plain = ideal_run(unscaled, [-3.0], cycles=8000, keep_states=True)
    other = ideal_run(scaled, [-3.0], cycles=8000, keep_states=True)
    assert np.mean(plain.codes == other.codes) > 0.999
    assert np.allclose(other.states[:200, 0, 1], 4.0 * plain.states[:200, 0, 1])


# second methods

def test_ideal_loop_against_pydsm(coefficients):
    from pydsm.delsig import simulateDSM

    # pydsm's quantizer has levels at the odd integers, so full scale is 31
    a1, a2, a3 = coefficients.a
    f1, f2, f3 = coefficients.f
    kg = coefficients.g
    update = np.array([[1.0, 0.0, 0.0],
                       [a2, 1.0, -kg],
                       [a3 * a2, a3, 1.0 - a3 * kg]])
    abcd = np.zeros((4, 5))
    abcd[:3, :3] = update
    abcd[0, 3], abcd[0, 4] = a1, -a1
    abcd[3, :3] = (f1, f2, f3)
    abcd[3, 3] = coefficients.f0
    inputs = modulator.sine([10 ** (-2 / 20)], 6000, 16, POINTS)
    theirs = simulateDSM(31 * inputs[0], abcd, nlev=32)[0]
    ours = ideal_run(coefficients, [-2.0], cycles=6000).codes[:, 0]
    assert np.array_equal((np.asarray(theirs) + 31) / 2, ours)


def test_ideal_peak_against_closed_form(designed, coefficients):
    amplitudes = [-1.0, -0.75, -0.5, -0.25, 0.0]
    result = ideal_run(coefficients, amplitudes)
    sndrs = spectrum.sndr_db(modulator.output(result.codes[WARMUP:].T))
    best, at = spectrum.peak(amplitudes, sndrs)
    estimate = ntf.sqnr_db(ntf.synthesize(16, designed["out_of_band_gain"]), 32, 10 ** (at / 20))
    assert best == pytest.approx(estimate, abs=1.0)
    assert best == pytest.approx(designed["peak"]["ideal_sndr_db"], abs=0.05)


def test_thermal_noise_in_the_loop_against_hand(coefficients):
    # a 100 times smaller Cs makes the kT/C term dominate the in-band noise
    cs_f, kelvin, excess, amplitude = 31.7e-15, 300.0, 1.5, 10 ** (-6 / 20)
    sigma = modulator.thermal_sigma(cs_f, kelvin - 273.15, excess, 1.0)
    assert sigma ** 2 == pytest.approx(excess * 4 * 1.380649e-23 * kelvin / cs_f, rel=1e-9)

    result = ideal_run(coefficients, [-6.0] * 8, noise_sigma=sigma, seed=2)
    sndrs = spectrum.sndr_db(modulator.output(result.codes[WARMUP:].T))
    measured = np.mean(amplitude ** 2 / 2 / 10 ** (sndrs / 10))
    hand = excess * 4 * 1.380649e-23 * kelvin / (cs_f * 16)
    assert measured == pytest.approx(hand, rel=0.08)


def test_leakage_hand_value(coefficients):
    poles, factors = modulator.leakage(coefficients, 150)
    assert poles[0] == pytest.approx(151 / 152)
    assert factors[0] == pytest.approx(150 / 152)


@pytest.mark.parametrize("gain", [math.nan, math.inf, "150", 0.5])
def test_garbled_gain_refused(coefficients, gain):
    with pytest.raises(modulator.ModelError):
        ideal_run(coefficients, [-6.0], cycles=100, gain=gain)


def test_nan_input_refused(coefficients):
    inputs = modulator.sine([0.5], 100, 16, POINTS)
    inputs[0, -1] = np.nan
    with pytest.raises(modulator.ModelError, match="non-finite"):
        modulator.simulate(coefficients, inputs, selection.Ideal(1))


# settling stimulus

@pytest.mark.parametrize("codes, cycle", [([16, 20, 16, 18], 1), ([16, 18, 16, 20], 3)],
                         ids=["largest-first", "largest-last"])
def test_largest_step_cycle_in_either_order(codes, cycle):
    found = loop.largest_step_cycle(np.zeros(4), np.array(codes), 1.0, 1.0)
    assert (found["cycle"], found["code"]) == (cycle, 20)
    assert found["step"] == pytest.approx(-9 / 31)


def test_largest_step_cycle_takes_the_pointer_of_the_model():
    # the pointer in force at cycle 3 is 10 + 20 + 5 less 31
    found = loop.largest_step_cycle(np.zeros(4), np.array([10, 20, 5, 31]), 1.0, 1.0)
    assert (found["cycle"], found["code"], found["pointer"]) == (3, 31, 4)


def test_largest_step_cycle_skips_the_warm_up():
    found = loop.largest_step_cycle(np.zeros(4), np.array([0, 20, 16, 18]), 1.0, 1.0, start=1)
    assert (found["cycle"], found["pointer"]) == (1, 0)


@pytest.mark.parametrize("inputs, codes, start", [
    (np.zeros(3), np.array([1, 2]), 0),
    (np.array([0.0, math.nan]), np.array([1, 2]), 0),
    (np.zeros(2), np.array([1, 2]), 2),
], ids=["lengths", "nan", "start"])
def test_largest_step_cycle_refuses_garbled_input(inputs, codes, start):
    with pytest.raises(ntf.LoopDesignError):
        loop.largest_step_cycle(inputs, codes, 1.0, 1.0, start=start)


@pytest.mark.parametrize("trace, step", [
    ([0.0, 0.3, 0.4, 0.2], 0.3),
    ([0.0, 0.1, 0.0, 0.3], 0.3),
    ([0.0, 0.1, -0.4, -0.3], 0.5),
], ids=["largest-first", "largest-last", "largest-falling"])
def test_largest_step_either_order_and_sign(trace, step):
    assert loop.largest_step(np.array(trace)) == pytest.approx(step)


@pytest.mark.parametrize("trace", [[0.2], [0.0, math.nan, 0.1], [[0.0, 0.1], [0.2, 0.3]]])
def test_largest_step_of_a_garbled_trace_refused(trace):
    with pytest.raises(ntf.LoopDesignError, match="trace"):
        loop.largest_step(np.array(trace))


def test_committed_step_matches_its_code_and_input(designed):
    step = designed["largest_step"]
    level = modulator.output(np.array([step["code"]]))[0]
    assert step["step_v"] == pytest.approx(designed["coefficients"]["a1"] * (step["input_v"] - level), abs=1e-5)
    assert abs(step["step_v"]) == pytest.approx(designed["swing"]["largest_step_v"], rel=1e-5)


def test_vectorized_loop_against_plain_python(coefficients):
    import plain_loop

    weights = np.array([1 + 0.005 * np.random.default_rng(seed).standard_normal(31) for seed in (1, 2)])
    inputs = modulator.sine([10 ** (-3 / 20)] * 2, 3000, 64, spectrum.TONE_POINTS)
    fast = modulator.simulate(coefficients, inputs, selection.Rotation(weights, [0, 128]), gain=150)
    for row, interval in enumerate((0, 128)):
        codes = plain_loop.run(coefficients, inputs[row].tolist(), weights[row].tolist(), interval=interval,
                               gain=150)
        assert np.array_equal(fast.codes[:, row], codes)


@pytest.mark.parametrize("states, swings", [
    ([[0.4, 0.1, 0.0], [0.1, -0.2, 0.3]], [0.4, 0.2, 0.3]),
    ([[0.1, -0.2, 0.3], [0.4, 0.1, 0.0]], [0.4, 0.2, 0.3]),
    ([[-0.5, 0.1, 0.0], [0.1, 0.3, -0.1]], [0.5, 0.3, 0.1]),
], ids=["largest-first", "largest-last", "largest-negative"])
def test_largest_swings_either_order_and_sign(states, swings):
    assert loop.largest_swings(np.array(states)) == pytest.approx(swings)


@pytest.mark.parametrize("states", [[[0.1, 0.2, 0.3]], [[0.1, math.nan, 0.0], [0.2, 0.1, 0.0]], [0.1, 0.2]])
def test_largest_swings_of_garbled_states_refused(states):
    with pytest.raises(ntf.LoopDesignError, match="states"):
        loop.largest_swings(np.array(states))


# next stage

def test_shaped_share_against_a_numeric_integral():
    omega = np.linspace(0, np.pi / 16, 200001)
    numeric = np.trapezoid(np.abs(1 - np.exp(-1j * omega)) ** 2, omega) / np.pi
    assert loop.shaped_share(16) == pytest.approx(numeric, rel=1e-6)


def test_next_stage_against_hand(designed):
    # in-band share of the shaped noise 2 (pi/16 - sin(pi/16)) / pi = 8.0164e-4, so
    # Cs2 = 3100 fF * 16 * 8.0164e-4 / (0.1 * 2.0) = 198.8 fF, two 100 fF units
    found = loop.next_stage(designed, 100.0, 31, 2.0, 150.0, 16)
    assert found["second_integrator_needed_ff"] == pytest.approx(198.8, rel=1e-3)
    assert found["second_integrator_units"] == 2
    f = designed["coefficients"]
    branch = 450.0 * f["f1"] / (f["f0"] + f["f1"] + f["f2"] + f["f3"])
    assert found["load_ff"] == pytest.approx(200.0 + branch, rel=1e-9)


def test_next_stage_just_past_a_unit_takes_another(designed):
    # the factor at which Cs2 needs exactly one unit
    exact = loop.next_stage(designed, 100.0, 31, 2.0, 150.0, 16)["second_integrator_needed_ff"] / 100.0
    assert loop.next_stage(designed, 100.0, 31, 2.0 * exact, 150.0, 16)["second_integrator_units"] == 1
    assert loop.next_stage(designed, 100.0, 31, 2.0 * exact * 0.999, 150.0, 16)["second_integrator_units"] == 2


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, "2.0", None])
def test_next_stage_refuses_a_garbled_factor(designed, value):
    with pytest.raises(tomlfile.DesignFileError):
        loop.next_stage(designed, 100.0, 31, value, 150.0, 16)


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_the_least_measured_factor_sizes_the_next_stage(tmp_path, order):
    values = {"cold": 2.0, "hot": 4.0}
    noise = tmp_path / "noise.toml"
    noise.write_text("".join(f"[corner.{name}]\nexcess = {values[name]}\n" for name in order))
    out = tmp_path / "loop.toml"
    assert cli.main(["size", "loop", "--noise", str(noise), "--out", str(out)]) == 0
    stage = tomlfile.read(out)["next_stage"]
    assert stage["excess_noise_factor"] == 2.0
    assert stage["excess_source"].endswith("corner cold")


# the loop's noise

def test_white_noise_alone_gives_its_snr(coefficients):
    # 300 uV in band is about 22 dB over the loop's quantization noise at -6 dBFS
    amplitude, noise_uv = 10 ** (-6 / 20), 300.0
    sigma = noise.sigma_fs(noise_uv, 1.0)
    result = ideal_run(coefficients, [-6.0] * 4, noise_sigma=sigma, seed=5)
    sndrs = spectrum.sndr_db(modulator.output(result.codes[WARMUP:].T))
    expected = 10 * math.log10(amplitude ** 2 / 2 / (noise_uv * 1e-6) ** 2)
    assert np.mean(sndrs) == pytest.approx(expected, abs=0.5)


def test_a_loop_does_not_depend_on_its_batch(coefficients):
    sigma = noise.sigma_fs(300.0, 1.0)
    alone = ideal_run(coefficients, [-6.0], cycles=3000, noise_sigma=sigma, seed=[(7, 3)]).codes[:, 0]
    batch = ideal_run(coefficients, [-1.0, -6.0, -20.0], cycles=3000, noise_sigma=sigma,
                      seed=[(7, 1), (7, 3), (7, 2)]).codes[:, 1]
    assert np.array_equal(alone, batch)


@pytest.mark.parametrize("seed", [[1, 2], "12", 1.5, None])
def test_noise_keys_of_the_wrong_count_or_kind_are_refused(coefficients, seed):
    with pytest.raises(modulator.ModelError, match="seed"):
        ideal_run(coefficients, [-6.0, -3.0, -1.0], cycles=100, noise_sigma=1e-4, seed=seed)

"""Loop design: NTF, feed-forward coefficients, swing scaling and the settling stimulus."""

import math

import numpy as np

from . import loopbench, modulator, ntf, selection, spectrum
from .tomlfile import DesignFileError

REQUIRED = ("oversampling_ratio", "levels", "full_scale_v", "out_of_band_gain",
            "first_integrator_gain", "integrator_swing_v", "settling_step_margin",
            "assumed_tsel_ns", "assumed_tau_ns")

# amplitude sweep of the design run, in dBFS
SWEEP_LOW = -12.0
SWEEP_STEP = 0.25


def _number(parameters, key):
    value = parameters.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignFileError(f"loop parameter {key} is missing or not a number: {value!r}")
    return float(value)


def sweep(low=SWEEP_LOW, high=0.0, step=SWEEP_STEP):
    count = int(round((high - low) / step)) + 1
    return low + step * np.arange(count)


def run_sweep(coefficients, amplitudes_dbfs, points=spectrum.SNDR_POINTS, keep_states=False):
    inputs = loopbench.sine_inputs(amplitudes_dbfs, points)
    result = modulator.simulate(coefficients, inputs, selection.Ideal(len(amplitudes_dbfs)),
                                keep_states=keep_states)
    sndrs = spectrum.sndr_db(modulator.output(result.codes[loopbench.WARMUP:].T), points)
    return inputs, result, sndrs


def largest_step(trace):
    """Largest change of a trace from one cycle to the next, rising or falling."""
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 1 or trace.size < 2:
        raise ntf.LoopDesignError(f"a step needs a trace of two or more cycles, got shape {trace.shape}")
    if not np.all(np.isfinite(trace)):
        raise ntf.LoopDesignError("the trace holds a non-finite value")
    return float(np.abs(np.diff(trace)).max())


def largest_swings(states):
    """Largest magnitude of each integrator's output over the cycles (one row a cycle)."""
    states = np.asarray(states, dtype=float)
    if states.ndim != 2 or states.shape[0] < 2:
        raise ntf.LoopDesignError(f"states need two or more cycles of each integrator, got shape {states.shape}")
    if not np.all(np.isfinite(states)):
        raise ntf.LoopDesignError("the states hold a non-finite value")
    return np.abs(states).max(axis=0)


def worst_pair(inputs, codes, a1, alpha, full_scale_v):
    """Cycle whose charge transfer leaves the most error when sel arrives late.

    For t_sel the DAC still holds the previous code, so the first integrator
    heads for T_old = a1 (u - v_old) and reaches alpha T_old, alpha being
    1 - exp(-t_sel/tau), before it turns to T_new = a1 (u - v_new). The error
    left at the end of phi2 grows with |T_new - alpha T_old|.
    """
    levels = modulator.output(codes)
    old = a1 * full_scale_v * (inputs[1:] - levels[:-1])
    new = a1 * full_scale_v * (inputs[1:] - levels[1:])
    bracket = np.abs(new - alpha * old)
    cycle = int(np.argmax(bracket)) + 1
    return {"cycle": cycle, "input": float(inputs[cycle] * full_scale_v),
            "previous_code": int(codes[cycle - 1]), "new_code": int(codes[cycle]),
            "old_step": float(old[cycle - 1]), "new_step": float(new[cycle - 1]),
            "bracket": float(bracket[cycle - 1])}


def design(parameters):
    for key in REQUIRED:
        _number(parameters, key)
    osr = _number(parameters, "oversampling_ratio")
    levels = int(_number(parameters, "levels"))
    full_scale = _number(parameters, "full_scale_v")
    a1 = _number(parameters, "first_integrator_gain")
    swing = _number(parameters, "integrator_swing_v")
    if levels != modulator.LEVELS:
        raise DesignFileError(f"the loop model has {modulator.LEVELS} levels, parameters ask for {levels}")
    if a1 <= 0 or swing <= 0 or full_scale <= 0:
        raise DesignFileError("first_integrator_gain, integrator_swing_v and full_scale_v must be positive")

    # NTF and unscaled realization
    found = ntf.synthesize(osr, _number(parameters, "out_of_band_gain"))
    unscaled = ntf.realize(found)

    # peak-SNDR input and swings of the unscaled loop
    amplitudes = sweep()
    _, result, sndrs = run_sweep(unscaled, amplitudes, keep_states=True)
    peak_sndr, peak_dbfs = spectrum.peak(amplitudes, sndrs)
    best = int(np.argmax(sndrs))
    reached = largest_swings(result.states[loopbench.WARMUP:, best, :]) * full_scale

    # integrator 1 keeps the chosen a1; integrators 2 and 3 fill the swing
    factors = (a1 / unscaled.a[0], swing / reached[1], swing / reached[2])
    scaled = ntf.scale(unscaled, factors)

    # the scaled loop at the peak input gives the swings, the step and the pair
    inputs, result, sndrs = run_sweep(scaled, [peak_dbfs], keep_states=True)
    states = result.states[loopbench.WARMUP:, 0, :] * full_scale
    swings = largest_swings(states)
    step = largest_step(states[:, 0])
    alpha = 1 - math.exp(-_number(parameters, "assumed_tsel_ns") / _number(parameters, "assumed_tau_ns"))
    pair = worst_pair(inputs[0, loopbench.WARMUP:], result.codes[loopbench.WARMUP:, 0], scaled.a[0], alpha, full_scale)
    margin = _number(parameters, "settling_step_margin")

    return {
        "generator": "ticas size loop",
        "order": 3,
        "oversampling_ratio": osr,
        "levels": levels,
        "out_of_band_gain": found.out_of_band_gain,
        "zeros_angle_rad": [float(value) for value in np.sort(np.angle(found.zeros))],
        "poles_real": [float(value) for value in found.poles.real],
        "poles_imag": [float(value) for value in found.poles.imag],
        "inband_noise_gain_db": 10 * math.log10(ntf.inband_noise_gain(found)),
        "coefficients": {
            "a1": scaled.a[0], "a2": scaled.a[1], "a3": scaled.a[2],
            "f1": scaled.f[0], "f2": scaled.f[1], "f3": scaled.f[2],
            "g": scaled.g, "f0": scaled.f0,
        },
        "peak": {
            "input_dbfs": peak_dbfs,
            "ideal_sndr_db": peak_sndr,
            "closed_form_sqnr_db": ntf.sqnr_db(found, levels, 10 ** (peak_dbfs / 20)),
            "full_scale_v": full_scale,
        },
        "swing": {
            "limit_v": swing,
            "x1_v": float(swings[0]), "x2_v": float(swings[1]), "x3_v": float(swings[2]),
            "largest_step_v": step,
            "settling_step_v": step * (1 + margin),
        },
        "worst_pair": {
            "assumed_tsel_ns": _number(parameters, "assumed_tsel_ns"),
            "assumed_tau_ns": _number(parameters, "assumed_tau_ns"),
            "input_v": pair["input"],
            "previous_code": pair["previous_code"],
            "new_code": pair["new_code"],
            "old_step_v": pair["old_step"],
            "new_step_v": pair["new_step"],
            "bracket_v": pair["bracket"],
        },
    }


def coefficients(loop):
    """Coefficients from a loop file's contents."""
    table = loop.get("coefficients")
    if not isinstance(table, dict):
        raise DesignFileError("loop file has no [coefficients] table")
    values = {}
    for key in ("a1", "a2", "a3", "f1", "f2", "f3", "g", "f0"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignFileError(f"loop coefficient {key} is missing or not a number: {value!r}")
        values[key] = float(value)
    return ntf.Coefficients(a=(values["a1"], values["a2"], values["a3"]),
                            f=(values["f1"], values["f2"], values["f3"]),
                            g=values["g"], f0=values["f0"])

"""Loop design: NTF, feed-forward coefficients, swing scaling and the settling stimulus."""

import math

import numpy as np

from . import loopbench, modulator, ntf, selection, spectrum
from .tomlfile import DesignFileError

REQUIRED = ("oversampling_ratio", "levels", "full_scale_v", "out_of_band_gain",
            "first_integrator_gain", "integrator_swing_v", "settling_step_margin")

# amplitude sweep of the design run, in dBFS
SWEEP_LOW = -12.0
SWEEP_STEP = 0.25

# The second integrator's kT/C, referred to the input, is held to a tenth of the
# first integrator's own noise.
NEXT_STAGE_SHARE = 0.1

# The passive adder ahead of the flash keeps three quarters of its charge against the
# comparators' input capacitance.
ADDER_GAIN = 0.75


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


def largest_step_cycle(inputs, codes, a1, full_scale_v, start=0):
    """Cycle from start on whose charge transfer takes the largest step, with the selection it uses.

    The first integrator moves by a1 (u - v) in a cycle, u the input sample and
    v the DAC level of the cycle's code. The pointer is the Pseudo DWA
    reference model's at that cycle, run on the codes from the first cycle on.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or inputs.shape != codes.shape or inputs.size < 1:
        raise ntf.LoopDesignError(f"inputs and codes must be 1-D of one length, got {inputs.shape} and {codes.shape}")
    if not np.all(np.isfinite(inputs)):
        raise ntf.LoopDesignError("the inputs hold a non-finite value")
    if not 0 <= start < inputs.size:
        raise ntf.LoopDesignError(f"first cycle {start} is outside the {inputs.size} cycles")
    steps = a1 * full_scale_v * (inputs - modulator.output(codes))
    cycle = start + int(np.argmax(np.abs(steps[start:])))
    _, pointers = selection.pseudo_dwa_reference(codes[:cycle + 1])
    return {"cycle": cycle, "input": float(inputs[cycle] * full_scale_v), "code": int(codes[cycle]),
            "pointer": int(pointers[cycle]), "step": float(steps[cycle])}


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

    # the scaled loop at the peak input gives the swings and the largest step with its cycle
    inputs, result, sndrs = run_sweep(scaled, [peak_dbfs], keep_states=True)
    states = result.states[loopbench.WARMUP:, 0, :] * full_scale
    swings = largest_swings(states)
    step = largest_step(states[:, 0])
    largest = largest_step_cycle(inputs[0], result.codes[:, 0], scaled.a[0], full_scale, start=loopbench.WARMUP)
    if not math.isclose(abs(largest["step"]), step, rel_tol=1e-9):
        raise ntf.LoopDesignError(f"the largest step's cycle {largest['cycle']} ({largest['step']:.6g} V) is not "
                                  f"the largest step after the warm-up ({step:.6g} V)")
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
        "largest_step": {
            "cycle": largest["cycle"],
            "input_v": largest["input"],
            "code": largest["code"],
            "pointer": largest["pointer"],
            "step_v": largest["step"],
        },
    }


def shaped_share(osr):
    """In-band share of white noise at x1 once referred to the input through (1 - 1/z)/a1, for a1 = 1."""
    if isinstance(osr, bool) or not isinstance(osr, (int, float)) or not osr > 1:
        raise DesignFileError(f"oversampling ratio must be a number above 1, got {osr!r}")
    edge = math.pi / osr
    return 2 * (edge - math.sin(edge)) / math.pi


def next_stage(loop, unit_ff, units, excess, flash_input_ff, osr):
    """Load on x1 in phi2: the second integrator's sampling capacitor and the feed-forward branch.

    The first integrator keeps excess 4kT/(Cs OSR) in band. The second samples
    x1 with 4kT/Cs2 a sample, which the first integrator's gain a1/(1 - 1/z)
    divides down on its way to the input. Cs2 is drawn from the first
    integrator's unit, so it is a whole number of units.
    """
    values = coefficients(loop)
    for name, value in (("unit capacitance", unit_ff), ("excess noise factor", excess),
                        ("flash input", flash_input_ff)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DesignFileError(f"{name} must be a positive number, got {value!r}")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise DesignFileError(f"units per side must be a positive integer, got {units!r}")
    a1 = values.a[0]
    needed = units * unit_ff * osr * shaped_share(osr) / (NEXT_STAGE_SHARE * excess * a1 ** 2)
    second_units = math.ceil(needed / unit_ff - 1e-9)

    # the adder's branches follow the feed-forward coefficients
    adder = flash_input_ff * ADDER_GAIN / (1 - ADDER_GAIN)
    feed_forward = adder * values.f[0] / (values.f0 + sum(values.f))
    return {"second_integrator_needed_ff": needed, "second_integrator_units": second_units,
            "second_integrator_ff": second_units * unit_ff, "feed_forward_ff": feed_forward,
            "load_ff": second_units * unit_ff + feed_forward}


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

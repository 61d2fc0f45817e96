"""Cycle-by-cycle model of the 3rd-order feed-forward modulator, vectorized over loops."""

import math
from dataclasses import dataclass

import numpy as np

from . import selection

BOLTZMANN = 1.380649e-23
LEVELS = selection.UNITS + 1


class ModelError(Exception):
    pass


@dataclass
class Result:
    codes: np.ndarray              # (cycles, loops) quantizer codes 0..31, as int8
    states: np.ndarray = None      # (cycles + 1, loops, 3) integrator outputs, when kept


def finite_number(name, value, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value!r}")
    if low is not None and value <= low:
        raise ModelError(f"{name} must be above {low}, got {value!r}")
    return value


def leakage(coefficients, gain):
    """Pole and gain factor of each integrator for an OTA of finite DC gain.

    A parasitic-insensitive integrator with input capacitors summing to k
    times its integration capacitor has the pole (1 + 1/A)/(1 + (1 + k)/A)
    and its inputs lose the factor 1/(1 + (1 + k)/A).
    """
    gain = finite_number("OTA gain", gain, low=1)
    a1, a2, a3 = coefficients.a
    inputs = (a1, a2 + coefficients.g, a3)
    poles = tuple((1 + 1 / gain) / (1 + (1 + k) / gain) for k in inputs)
    factors = tuple(1 / (1 + (1 + k) / gain) for k in inputs)
    return poles, factors


def thermal_sigma(cs_f, temperature_c, excess, full_scale_v):
    """Input-referred differential kT/C noise of one sample, in full-scale units."""
    cs_f = finite_number("Cs", cs_f, low=0)
    kelvin = finite_number("temperature", temperature_c) + 273.15
    excess = finite_number("excess noise factor", excess, low=0)
    full_scale_v = finite_number("full scale", full_scale_v, low=0)
    if kelvin <= 0:
        raise ModelError(f"temperature {temperature_c} C is below absolute zero")
    return math.sqrt(excess * 4 * BOLTZMANN * kelvin / cs_f) / full_scale_v


def sine(amplitudes, cycles, bin_index, length):
    amplitudes = np.asarray(amplitudes, dtype=float)
    phase = 2 * np.pi * bin_index / length * np.arange(cycles)
    return amplitudes[:, None] * np.sin(phase)[None, :]


def noise_keys(seed, loops):
    """One seed of its own for each loop: (seed, loop) from a whole number, or the given sequence."""
    if isinstance(seed, (int, np.integer)) and not isinstance(seed, bool):
        return [(int(seed), loop) for loop in range(loops)]
    if isinstance(seed, (str, bytes)) or not hasattr(seed, "__len__") or len(seed) != loops:
        raise ModelError(f"seed must be a whole number or one key for each of the {loops} loops, got {seed!r}")
    return list(seed)


def simulate(coefficients, inputs, selector, gain=None, noise_sigma=0.0, seed=1, keep_states=False):
    """Run the loop on inputs of shape (loops, cycles) in full-scale units.

    The first integrator integrates a1 (u + noise - v), the DAC output v of
    the selector. gain None is an ideal OTA. The thermal noise of the
    sampling capacitors enters with the input of the first integrator only,
    each loop's from its own stream (see noise_keys), so that a loop's result
    does not depend on the loops it is run with.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 2:
        raise ModelError(f"inputs must have shape (loops, cycles), got {inputs.shape}")
    if not np.all(np.isfinite(inputs)):
        raise ModelError("inputs hold a non-finite value")
    loops, cycles = inputs.shape
    if getattr(selector, "loops", loops) != loops:
        raise ModelError(f"selector has {selector.loops} loops, inputs have {loops}")
    noise_sigma = finite_number("noise sigma", noise_sigma)
    if noise_sigma < 0:
        raise ModelError(f"noise sigma is negative: {noise_sigma}")

    a1, a2, a3 = coefficients.a
    if gain is None:
        poles, factors = (1.0, 1.0, 1.0), (1.0, 1.0, 1.0)
    else:
        poles, factors = leakage(coefficients, gain)
    p1, p2, p3 = poles
    k1, k2, k3 = a1 * factors[0], a2 * factors[1], a3 * factors[2]
    kg = coefficients.g * factors[1]

    # State update [x1 x2 x3 u-v] M -> [x1 x2 x3]; integrator 3 takes the new
    # output of integrator 2. Two buffers take turns as old and new state.
    update = np.array([[p1, k2, k3 * k2],
                       [0.0, p2, k3 * p2],
                       [0.0, -kg, p3 - k3 * kg],
                       [k1, 0.0, 0.0]])

    # The quantizer rounds (y + 1) * 31 / 2 to the nearest code. We fold that
    # scale into the feed-forward weights and the input term to save operations
    # in the cycle loop, which numpy's per-call cost dominates.
    half_range = (LEVELS - 1) / 2
    weights = np.array(list(coefficients.f) + [0.0]) * half_range
    offset = np.ascontiguousarray(inputs.T * (coefficients.f0 * half_range) + (half_range + 0.5))
    sampled = np.ascontiguousarray(inputs.T)
    keys = noise_keys(seed, loops)
    if noise_sigma > 0:
        for column, key in enumerate(keys):
            sampled[:, column] += noise_sigma * np.random.default_rng(key).standard_normal(cycles)

    old = np.zeros((loops, 4))
    new = np.zeros((loops, 4))
    codes = np.empty((cycles, loops), dtype=np.int8)
    states = np.zeros((cycles + 1, loops, 3)) if keep_states else None
    level = np.empty(loops)

    for cycle in range(cycles):
        # levels are non-negative once clipped, so truncation is the floor
        np.dot(old, weights, out=level)
        level += offset[cycle]
        np.maximum(level, 0.0, out=level)
        np.minimum(level, LEVELS - 0.5, out=level)
        code = level.astype(np.int64)
        codes[cycle] = code

        np.subtract(sampled[cycle], selector(code), out=old[:, 3])
        np.matmul(old, update, out=new[:, :3])
        old, new = new, old
        if keep_states:
            states[cycle + 1] = old[:, :3]

    state = old[:, :3]
    if not np.all(np.isfinite(state)):
        raise ModelError("the loop state ran to a non-finite value")
    return Result(codes=codes, states=states)


def output(codes):
    """Digital output in full-scale units."""
    return (2 * np.asarray(codes, dtype=float) - (LEVELS - 1)) / (LEVELS - 1)

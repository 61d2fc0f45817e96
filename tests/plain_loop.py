"""The loop model written sample by sample in plain Python, for the speed benchmark and a cross-check."""

import math


def run(coefficients, inputs, weights, interval=0, first_inversion=8, gain=None, noise=None):
    """Codes of one loop with DWA (interval 0) or Pseudo DWA, the same model as ticas.modulator.

    noise, one value a cycle, is added to the sample that the first
    integrator takes, and not to the feed-forward path of the input.
    """
    units = len(weights)
    mean = sum(weights) / units
    weights = [weight / mean for weight in weights]
    total = sum(weights)
    a1, a2, a3 = coefficients.a
    f1, f2, f3 = coefficients.f
    g = coefficients.g
    p1 = p2 = p3 = 1.0
    k1, k2, k3, kg = a1, a2, a3, g
    if gain is not None:
        inputs_of = (a1, a2 + g, a3)
        p1, p2, p3 = ((1 + 1 / gain) / (1 + (1 + k) / gain) for k in inputs_of)
        f_1, f_2, f_3 = (1 / (1 + (1 + k) / gain) for k in inputs_of)
        k1, k2, k3, kg = a1 * f_1, a2 * f_2, a3 * f_3, g * f_2

    if noise is None:
        noise = [0.0] * len(inputs)
    if len(noise) != len(inputs):
        raise ValueError(f"{len(noise)} noise values for {len(inputs)} inputs")

    x1 = x2 = x3 = 0.0
    pointer = 0
    codes = []
    for cycle, (sample, added) in enumerate(zip(inputs, noise)):
        level = f1 * x1 + f2 * x2 + f3 * x3 + coefficients.f0 * sample
        code = min(max(math.floor((level + 1) * 15.5 + 0.5), 0), 31)
        codes.append(code)

        selected = sum(weights[(pointer + offset) % units] for offset in range(code))
        feedback = (2 * selected - total) / units
        step = code
        if interval and cycle >= first_inversion and (cycle - first_inversion) % interval == 0:
            step ^= 1
        pointer = (pointer + step) % units

        x1_next = p1 * x1 + k1 * ((sample + added) - feedback)
        x2_next = p2 * x2 + k2 * x1 - kg * x3
        x3 = p3 * x3 + k3 * x2_next
        x1, x2 = x1_next, x2_next
    return codes

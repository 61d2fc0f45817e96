"""Loop runs behind the mc and loop_tone benches and the study."""

import numpy as np

from . import modulator, selection, spectrum

WARMUP = 1024
TONE_SEEDS = tuple(range(1, 9))
TONE_MISMATCH = 0.005


class LoopBenchError(Exception):
    pass


def _amplitudes(amplitudes_dbfs):
    amplitudes = np.asarray(amplitudes_dbfs, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)):
        raise LoopBenchError("amplitudes must be a non-empty list of finite dBFS values")
    return amplitudes


def sine_inputs(amplitudes_dbfs, points):
    """Inputs at fs/2048 for the given amplitudes, with the warm-up cycles in front."""
    levels = 10 ** (np.asarray(amplitudes_dbfs, dtype=float) / 20)
    return modulator.sine(levels, points + WARMUP, points // spectrum.SIGNAL_CYCLE, points)


def element_weights(weights_p, weights_n):
    """Weight of each element of the differential DAC: its P and N units together."""
    p = np.asarray(weights_p, dtype=float)
    n = np.asarray(weights_n, dtype=float)
    if p.shape != (selection.UNITS,) or n.shape != (selection.UNITS,):
        raise LoopBenchError(f"expected {selection.UNITS} weights per side, got {p.shape} and {n.shape}")
    if not (np.all(np.isfinite(p)) and np.all(np.isfinite(n))) or np.any(p <= 0) or np.any(n <= 0):
        raise LoopBenchError("weights must be finite and positive")
    return p + n


def mismatch_draws(weights, sigma, seeds):
    """The weights times 1 + sigma N(0, 1), one row for each seed."""
    weights = np.asarray(weights, dtype=float)
    rows = [weights * (1 + sigma * np.random.default_rng(seed).standard_normal(weights.shape))
            for seed in seeds]
    return np.array(rows)


def sndr_sweep(coefficients, weights, amplitudes_dbfs, gain=None, noise_sigma=0.0, seed=1,
               intervals=selection.INVERSION_INTERVAL, points=spectrum.SNDR_POINTS):
    """SNDR of one DAC at each amplitude, with Pseudo DWA unless intervals says otherwise."""
    amplitudes = _amplitudes(amplitudes_dbfs)
    weights = np.broadcast_to(np.asarray(weights, dtype=float), (amplitudes.size, selection.UNITS))
    inputs = sine_inputs(amplitudes, points)
    selector = selection.Rotation(weights, intervals)
    result = modulator.simulate(coefficients, inputs, selector, gain=gain,
                                noise_sigma=noise_sigma, seed=seed)
    return spectrum.sndr_db(modulator.output(result.codes[WARMUP:].T), points)


def tone_sweep(coefficients, draws, amplitudes_dbfs, schemes, gain=None, noise_sigma=0.0, seed=1,
               points=spectrum.TONE_POINTS):
    """Largest in-band tone and mean SNDR at each amplitude for each scheme.

    schemes maps a name to a Pseudo DWA interval (0 is DWA, None an ideal
    DAC). Every scheme and amplitude runs all draws, and the draws' power
    spectra are averaged before the largest bin is taken.
    """
    amplitudes = _amplitudes(amplitudes_dbfs)
    draws = np.asarray(draws, dtype=float)
    if draws.ndim != 2 or draws.shape[1] != selection.UNITS:
        raise LoopBenchError(f"draws must have shape (draws, {selection.UNITS}), got {draws.shape}")
    names = list(schemes)
    count = len(draws)

    # one batch: scheme, then amplitude, then draw
    rows = [(name, amplitude) for name in names for amplitude in amplitudes for _ in range(count)]

    # a draw at an amplitude sees the same noise under every scheme
    keys = [(seed, index, draw) for _ in names for index in range(amplitudes.size) for draw in range(count)]
    intervals = np.array([0 if schemes[name] is None else schemes[name] for name, _ in rows])
    weights = np.tile(draws, (len(names) * amplitudes.size, 1))
    for index, (name, _) in enumerate(rows):
        if schemes[name] is None:
            weights[index] = 1.0
    inputs = sine_inputs([amplitude for _, amplitude in rows], points)

    result = modulator.simulate(coefficients, inputs, selection.Rotation(weights, intervals), gain=gain,
                                noise_sigma=noise_sigma, seed=keys)
    codes = result.codes[WARMUP:]

    tones = {name: np.empty(amplitudes.size) for name in names}
    sndrs = {name: np.empty(amplitudes.size) for name in names}
    for group in range(len(names) * amplitudes.size):
        name = names[group // amplitudes.size]
        columns = slice(group * count, (group + 1) * count)
        values = modulator.output(codes[:, columns].T)
        power = spectrum.averaged_spectrum(values, points)
        tones[name][group % amplitudes.size] = spectrum.largest_tone_dbfs(power, points)
        sndrs[name][group % amplitudes.size] = spectrum.sndr_db(values, points).mean()
    return tones, sndrs


def tone_margin(coefficients, draws, amplitudes_dbfs, gain=None, noise_sigma=0.0, seed=1,
                points=spectrum.TONE_POINTS, interval=selection.INVERSION_INTERVAL):
    """DWA's largest tone less Pseudo DWA's, over the sweep up to Pseudo DWA's peak SNDR.

    Past its peak the loop overloads, and what it puts in band there is not
    a DAC tone, so the sweep is cut at the peak of the mean SNDR of the
    draws, which must lie inside it.
    """
    amplitudes = _amplitudes(amplitudes_dbfs)
    tones, sndrs = tone_sweep(coefficients, draws, amplitudes, {"dwa": 0, "pdwa": interval},
                              gain=gain, noise_sigma=noise_sigma, seed=seed, points=points)
    _, top = spectrum.peak(amplitudes, sndrs["pdwa"])
    kept = amplitudes <= top
    worst = {name: int(np.argmax(np.where(kept, tones[name], -np.inf))) for name in tones}
    return {"margin_db": spectrum.margin_db(tones["dwa"][kept], tones["pdwa"][kept]),
            "dwa_tone_dbfs": float(tones["dwa"][worst["dwa"]]),
            "dwa_tone_at_dbfs": float(amplitudes[worst["dwa"]]),
            "pdwa_tone_dbfs": float(tones["pdwa"][worst["pdwa"]]),
            "pdwa_tone_at_dbfs": float(amplitudes[worst["pdwa"]]),
            "top_dbfs": top,
            "tones": tones, "sndrs": sndrs}


def peak_ok(peak_db, floor_db):
    """1 when the peak SNDR reaches the floor."""
    for name, value in (("peak SNDR", peak_db), ("floor", floor_db)):
        modulator.finite_number(name, value)
    return 1 if peak_db >= floor_db else 0

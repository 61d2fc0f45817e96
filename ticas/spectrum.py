"""SNDR, in-band tones and the peak over an amplitude sweep."""

import math

import numpy as np

SNDR_POINTS = 32768
TONE_POINTS = 131072
SIGNAL_CYCLE = 2048     # the input is fs/2048 at every length

# bins at 32768 points, scaled with the length
BAND_LOW = 4
BAND_HIGH = 1024
SIGNAL_HALF_WIDTH = 3


class MeasurementError(Exception):
    pass


def _samples(values, points):
    values = np.asarray(values, dtype=float)
    if values.shape[-1] != points:
        raise MeasurementError(f"expected {points} samples, got {values.shape[-1]}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("samples hold a non-finite value")
    return values


def bins(points):
    if points % SNDR_POINTS:
        raise MeasurementError(f"length {points} is not a multiple of {SNDR_POINTS}")
    factor = points // SNDR_POINTS
    signal = points // SIGNAL_CYCLE
    return {"low": BAND_LOW * factor, "high": BAND_HIGH * factor, "signal": signal,
            "signal_low": signal - SIGNAL_HALF_WIDTH, "signal_high": signal + SIGNAL_HALF_WIDTH}


def hann(points):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def power_spectrum(values):
    """Power of each bin in dBFS terms: a full-scale sine on a bin reads 1 there."""
    points = values.shape[-1]
    spectrum = np.fft.rfft(values * hann(points), axis=-1)
    return np.abs(spectrum) ** 2 / (points / 4) ** 2


def sndr_db(values, points=SNDR_POINTS):
    """SNDR of each row: signal bins over everything else in the band."""
    values = _samples(values, points)
    band = bins(points)
    power = power_spectrum(values)
    signal = power[..., band["signal_low"]:band["signal_high"] + 1].sum(axis=-1)
    noise = power[..., band["low"]:band["high"] + 1].sum(axis=-1) - signal
    if np.any(noise <= 0) or np.any(signal <= 0):
        raise MeasurementError("no signal or no noise in the band")
    return 10 * np.log10(signal / noise)


def averaged_spectrum(values, points=TONE_POINTS):
    """Power spectra of the rows (mismatch draws) averaged bin by bin."""
    values = _samples(values, points)
    if values.ndim != 2 or values.shape[0] < 1:
        raise MeasurementError(f"expected (draws, {points}) samples, got {values.shape}")
    return power_spectrum(values).mean(axis=0)


def tone_bins(points=TONE_POINTS):
    """Mask of the in-band bins of a one-sided spectrum, the signal's bins left out."""
    band = bins(points)
    inside = np.zeros(points // 2 + 1, dtype=bool)
    inside[band["low"]:band["high"] + 1] = True
    inside[band["signal_low"]:band["signal_high"] + 1] = False
    return inside


def largest_tone_dbfs(power, points=TONE_POINTS):
    """Largest bin in the band, the signal's bins left out, in dBFS."""
    power = np.asarray(power, dtype=float)
    if power.shape != (points // 2 + 1,):
        raise MeasurementError(f"expected a spectrum of {points // 2 + 1} bins, got {power.shape}")
    if not np.all(np.isfinite(power)) or np.any(power < 0):
        raise MeasurementError("spectrum holds a non-finite or negative bin")
    largest = power[tone_bins(points)].max()
    if largest <= 0:
        raise MeasurementError("the band holds no power")
    return 10 * math.log10(largest)


def peak(amplitudes_dbfs, sndrs_db):
    """Largest SNDR of a sweep and its amplitude; the sweep must pass the peak."""
    amplitudes = np.asarray(amplitudes_dbfs, dtype=float)
    values = np.asarray(sndrs_db, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != values.shape or amplitudes.size < 3:
        raise MeasurementError("a sweep needs at least 3 amplitudes, each with an SNDR")
    for name, array in (("amplitude", amplitudes), ("SNDR", values)):
        bad = np.flatnonzero(~np.isfinite(array))
        if bad.size:
            raise MeasurementError(f"{name} of sweep point {bad[0]} is not finite")
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasurementError("sweep amplitudes must rise")
    best = int(np.argmax(values))
    if values[-1] >= values[best]:
        raise MeasurementError(f"the sweep ends at its largest SNDR ({values[-1]:.1f} dB at "
                               f"{amplitudes[-1]:g} dBFS), so it does not pass the peak")
    return float(values[best]), float(amplitudes[best])


def margin_db(reference_tones_dbfs, improved_tones_dbfs):
    """Largest tone of the reference over a sweep less the largest of the improved scheme."""
    found = []
    for name, tones in (("reference", reference_tones_dbfs), ("improved", improved_tones_dbfs)):
        tones = np.asarray(tones, dtype=float)
        if tones.ndim != 1 or tones.size == 0:
            raise MeasurementError(f"{name} tones: expected a sweep of one or more points")
        if not np.all(np.isfinite(tones)):
            raise MeasurementError(f"{name} tones hold a non-finite value")
        found.append(float(tones.max()))
    return found[0] - found[1]

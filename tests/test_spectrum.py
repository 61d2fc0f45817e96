import math

import numpy as np
import pytest

from ticas import spectrum

TONES = spectrum.TONE_POINTS
SNDR = spectrum.SNDR_POINTS


def sine(amplitude, points, bin_index):
    return amplitude * np.sin(2 * np.pi * bin_index / points * np.arange(points))


def white(sigma, points, rows, seed):
    return sigma * np.random.default_rng(seed).standard_normal((rows, points))


# second method: known levels

def test_tone_over_floor_returns_its_level():
    # per-bin reading of white noise is 6 sigma^2 / N, so -120 dBFS needs sigma^2 = 1e-12 N / 6
    sigma = math.sqrt(1e-12 * TONES / 6)
    rows = sine(0.5, TONES, 64) + sine(1e-5, TONES, 1000) + white(sigma, TONES, 8, seed=4)
    power = spectrum.averaged_spectrum(rows)
    assert spectrum.largest_tone_dbfs(power) == pytest.approx(-100, abs=0.5)
    floor = np.delete(power[16:4097], np.r_[61 - 16:68 - 16, 999 - 16:1002 - 16])
    assert 10 * math.log10(floor.mean()) == pytest.approx(-120, abs=0.2)


def test_full_scale_sine_reads_zero_dbfs():
    power = spectrum.power_spectrum(sine(1.0, TONES, 640)[None, :])[0]
    assert 10 * math.log10(power[640]) == pytest.approx(0, abs=1e-9)


def test_sndr_against_hand_value():
    # Hann: the sine's bins hold N A^2 / 4 in all, a noise bin 3 N sigma^2 / 8 on average, and
    # the band keeps bins 4 to 1024 less the 7 signal bins, so SNDR = N A^2 / (4 * 1014 sigma^2)
    amplitude, sigma = 0.5, 1e-4
    rows = sine(amplitude, SNDR, 16) + white(sigma, SNDR, 16, seed=7)
    expected = 10 * math.log10(SNDR * amplitude ** 2 / (4 * 1014 * sigma ** 2))
    assert expected == pytest.approx(83.05, abs=0.01)
    assert np.mean(spectrum.sndr_db(rows)) == pytest.approx(expected, abs=0.15)


# SNDR band edges
# Under the Hann window a sine of amplitude B on bin k reads B^2 there and B^2 / 4 in bins
# k - 1 and k + 1. The signal (A on bin 16) then holds 1.5 A^2, a reference tone (C on bin 512)
# gives 1.5 C^2 of noise, and a probe (B on the bin under test) shares its 1.5 B^2 between the
# signal bins 13 to 19, the rest of the band 4 to 1024 and the bins outside.

@pytest.mark.parametrize("probe, signal_share, noise_share", [
    (3, 0.0, 0.25),      # 2 and 3 outside, 4 noise
    (4, 0.0, 1.25),      # 3 outside, 4 and 5 noise
    (12, 0.25, 1.25),    # 11 and 12 noise, 13 signal
    (13, 1.25, 0.25),    # 12 noise, 13 and 14 signal
    (19, 1.25, 0.25),    # 18 and 19 signal, 20 noise
    (20, 0.25, 1.25),    # 19 signal, 20 and 21 noise
    (1024, 0.0, 1.25),   # 1023 and 1024 noise, 1025 outside
    (1025, 0.0, 0.25),   # 1024 noise, 1025 and 1026 outside
])
def test_sndr_band_edges(probe, signal_share, noise_share):
    signal, reference, level = 0.5, 1e-3, 1e-3
    values = sine(signal, SNDR, 16) + sine(reference, SNDR, 512) + sine(level, SNDR, probe)
    expected = 10 * math.log10((1.5 * signal ** 2 + signal_share * level ** 2)
                               / (1.5 * reference ** 2 + noise_share * level ** 2))
    assert spectrum.sndr_db(values) == pytest.approx(expected, abs=1e-6)


def test_sndr_band_edge_hand_value():
    # probe on bin 4: 0.375 / (1.5e-6 + 1.25e-6)
    values = sine(0.5, SNDR, 16) + sine(1e-3, SNDR, 512) + sine(1e-3, SNDR, 4)
    assert spectrum.sndr_db(values) == pytest.approx(51.3470, abs=1e-4)


def test_bins_scale_with_length():
    assert spectrum.bins(SNDR) == {"low": 4, "high": 1024, "signal": 16, "signal_low": 13, "signal_high": 19}
    assert spectrum.bins(TONES) == {"low": 16, "high": 4096, "signal": 64, "signal_low": 61, "signal_high": 67}
    with pytest.raises(spectrum.MeasurementError, match="multiple"):
        spectrum.bins(30000)


# largest tone, either order

def test_largest_tone_either_order():
    floor = np.full(TONES // 2 + 1, 1e-14)
    low_first = floor.copy()
    low_first[200], low_first[3000] = 1e-10, 1e-11
    high_first = floor.copy()
    high_first[200], high_first[3000] = 1e-11, 1e-10
    assert spectrum.largest_tone_dbfs(low_first) == pytest.approx(-100)
    assert spectrum.largest_tone_dbfs(high_first) == pytest.approx(-100)


def test_signal_bins_and_out_of_band_are_left_out():
    power = np.full(TONES // 2 + 1, 1e-14)
    power[61:68] = 1.0
    power[15] = power[4097] = 1e-6
    power[16] = 1e-12
    assert spectrum.largest_tone_dbfs(power) == pytest.approx(-120)
    power[4096] = 1e-11
    assert spectrum.largest_tone_dbfs(power) == pytest.approx(-110)


@pytest.mark.parametrize("index, found", [
    (15, False), (16, True),
    (60, True), (61, False), (67, False), (68, True),
    (4096, True), (4097, False),
])
def test_tone_search_edges(index, found):
    power = np.full(TONES // 2 + 1, 1e-14)
    power[61:68] = 1.0
    power[index] = 1e-10
    assert spectrum.largest_tone_dbfs(power) == pytest.approx(-100 if found else -140)


@pytest.mark.parametrize("index", [16, 4096])
def test_nan_bin_refused(index):
    power = np.full(TONES // 2 + 1, 1e-14)
    power[index] = np.nan
    with pytest.raises(spectrum.MeasurementError, match="non-finite"):
        spectrum.largest_tone_dbfs(power)


def test_short_spectrum_refused():
    with pytest.raises(spectrum.MeasurementError, match="bins"):
        spectrum.largest_tone_dbfs(np.ones(1000))


# samples

@pytest.mark.parametrize("where", [0, -1])
def test_nan_sample_refused(where):
    values = sine(0.5, SNDR, 16)
    values[where] = np.nan
    with pytest.raises(spectrum.MeasurementError, match="non-finite"):
        spectrum.sndr_db(values)


def test_wrong_length_refused():
    with pytest.raises(spectrum.MeasurementError, match="expected 32768"):
        spectrum.sndr_db(np.ones(1000))
    with pytest.raises(spectrum.MeasurementError, match="expected 131072"):
        spectrum.averaged_spectrum(np.ones((2, SNDR)))


def test_silence_refused():
    with pytest.raises(spectrum.MeasurementError, match="no signal or no noise"):
        spectrum.sndr_db(np.zeros(SNDR))


# peak of a sweep

def test_peak_either_order():
    amplitudes = [-3.0, -2.0, -1.0, 0.0]
    assert spectrum.peak(amplitudes, [80.0, 85.0, 84.0, 20.0]) == (85.0, -2.0)
    assert spectrum.peak(amplitudes, [80.0, 84.0, 85.0, 20.0]) == (85.0, -1.0)


def test_peak_at_the_top_refused():
    with pytest.raises(spectrum.MeasurementError, match="does not pass the peak"):
        spectrum.peak([-3.0, -2.0, -1.0], [80.0, 84.0, 85.0])


def test_peak_tied_at_the_top_refused():
    with pytest.raises(spectrum.MeasurementError, match="does not pass the peak"):
        spectrum.peak([-3.0, -2.0, -1.0], [80.0, 85.0, 85.0])


@pytest.mark.parametrize("where", [0, -1])
def test_peak_with_nan_refused(where):
    values = [80.0, 85.0, 84.0, 20.0]
    values[where] = math.nan
    with pytest.raises(spectrum.MeasurementError, match="not finite"):
        spectrum.peak([-3.0, -2.0, -1.0, 0.0], values)


def test_peak_with_missing_point_refused():
    with pytest.raises(spectrum.MeasurementError, match="each with an SNDR"):
        spectrum.peak([-3.0, -2.0, -1.0, 0.0], [80.0, 85.0, 84.0])
    with pytest.raises(spectrum.MeasurementError, match="must rise"):
        spectrum.peak([-3.0, -1.0, -2.0, 0.0], [80.0, 85.0, 84.0, 20.0])


# margin

def test_margin_just_past_the_bound():
    assert spectrum.margin_db([-96.0, -99.0], [-106.001, -110.0]) == pytest.approx(10.001)
    assert spectrum.margin_db([-96.0, -99.0], [-105.999, -110.0]) == pytest.approx(9.999)


def test_margin_either_order():
    assert spectrum.margin_db([-99.0, -96.0], [-110.0, -108.0]) == pytest.approx(12.0)
    assert spectrum.margin_db([-96.0, -99.0], [-108.0, -110.0]) == pytest.approx(12.0)


@pytest.mark.parametrize("reference, improved", [
    ([math.nan, -96.0], [-108.0, -110.0]),
    ([-96.0, math.nan], [-108.0, -110.0]),
    ([-96.0, -99.0], [-108.0, math.nan]),
    ([], [-108.0]),
])
def test_margin_bad_input_refused(reference, improved):
    with pytest.raises(spectrum.MeasurementError):
        spectrum.margin_db(reference, improved)

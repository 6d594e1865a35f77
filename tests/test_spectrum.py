"""Known answers for the coherent spectrum."""

import math

import numpy as np
import pytest

from model import spectrum

N = spectrum.RECORD


def flat_noise(sigma, seed):
    """Noise with the same power in every bin and random phases."""
    rng = np.random.default_rng(seed)
    bins = N // 2 + 1
    phases = np.exp(2j * math.pi * rng.random(bins))
    phases[0] = phases[-1] = 0.0
    noise = np.fft.irfft(phases, N)
    return noise * sigma / np.std(noise)


def test_tone_power_known_answer():
    bins = spectrum.power(spectrum.tone(0.5))
    assert bins[spectrum.TONE_BIN] == pytest.approx(0.125, rel=1e-9)
    assert np.sum(bins) == pytest.approx(0.125, rel=1e-9)


@pytest.mark.parametrize("sigma", [1e-3, 1e-5])
def test_tone_in_white_noise_known_sndr(sigma):
    # average 16 records, because neighbouring bins add through the window with random phases
    amplitude = 10 ** (-3 / 20)
    readings = [spectrum.inband(spectrum.tone(amplitude) + flat_noise(sigma, seed))
                for seed in range(16)]
    signal = np.mean([reading[0] for reading in readings])
    noise = np.mean([reading[1] for reading in readings])
    inband = sigma ** 2 * len(spectrum.noise_bins()) / (N // 2 - 1)
    assert signal == pytest.approx(amplitude ** 2 / 2, rel=1e-4)
    assert 10 * math.log10(signal / noise) == pytest.approx(
        10 * math.log10(amplitude ** 2 / 2 / inband), abs=0.2)


def test_gaussian_noise_lands_near_its_sndr():
    rng = np.random.default_rng(5)
    sigma = 1e-4
    record = spectrum.tone(1.0) + rng.normal(0.0, sigma, N)
    expected = 10 * math.log10(0.5 / (sigma ** 2 * len(spectrum.noise_bins()) * 2 / N))
    assert spectrum.sndr_db(record) == pytest.approx(expected, abs=1.0)


def test_band_leaves_out_the_dc_and_signal_bins():
    assert spectrum.signal_bins() == [66, 67, 68]
    bins = spectrum.noise_bins()
    assert bins[0] == 2 and bins[-1] == spectrum.BAND_EDGE_BIN
    assert len(bins) == spectrum.BAND_EDGE_BIN - 1 - 3


def test_windowed_tone_fills_its_own_bin_and_one_either_side():
    bins = spectrum.windowed_power(spectrum.tone(0.5))
    assert bins[spectrum.TONE_BIN] == pytest.approx(0.125 / 1.5, rel=1e-9)
    assert bins[spectrum.TONE_BIN - 1] == pytest.approx(0.125 / 6, rel=1e-9)
    assert bins[spectrum.TONE_BIN + 1] == pytest.approx(0.125 / 6, rel=1e-9)
    assert np.sum(bins[spectrum.signal_bins()]) == pytest.approx(0.125, rel=1e-9)
    assert np.sum(bins) - np.sum(bins[spectrum.signal_bins()]) < 1e-20


@pytest.mark.parametrize("level", [0.01, -3e-3, 1e-4])
def test_dc_lands_in_its_bins_at_its_size(level):
    record = level + spectrum.tone(0.5)
    assert spectrum.dc_level(record) == pytest.approx(level, rel=1e-9)
    assert spectrum.dc_power(record) == pytest.approx(level ** 2, rel=1e-9)
    assert spectrum.inband(record)[1] < 1e-20


def test_strong_tone_off_its_bin_beyond_the_band_stays_out_of_it():
    # quantization noise near fs/2 that is not periodic in the record
    n = np.arange(N)
    record = spectrum.tone(0.5) + 0.5 * np.sin(2 * math.pi * (N / 4 + 0.5) * n / N)
    assert spectrum.inband(record)[1] < 1e-15


def test_harmonic_lands_on_its_bin_with_its_level():
    third = 41 * 3
    record = spectrum.tone(0.7, 41) + spectrum.tone(1e-3, third)
    bins = spectrum.power(record)
    assert spectrum.harmonic_bin(41, 3) == third
    assert bins[third] == pytest.approx(0.5e-6, rel=1e-6)
    assert spectrum.sndr_db(record, tone_bin=41) == pytest.approx(
        10 * math.log10(0.49 / 1e-6), abs=0.01)


def test_harmonic_beyond_half_the_rate_folds():
    order = 600
    position = spectrum.harmonic_bin(spectrum.TONE_BIN, order)
    assert position == N - spectrum.TONE_BIN * order
    record = spectrum.tone(2e-3, spectrum.TONE_BIN * order)
    assert spectrum.power(record)[position] == pytest.approx(2e-6, rel=1e-6)


def test_harmonics_of_the_budget_tone_leave_the_band():
    assert spectrum.harmonic_bin(spectrum.TONE_BIN, 2) > spectrum.BAND_EDGE_BIN
    record = spectrum.tone(0.7) + spectrum.tone(1e-3, 2 * spectrum.TONE_BIN)
    assert spectrum.inband(record)[1] < 1e-20


@pytest.mark.parametrize("points", [N - 1, N // 2, 2 * N, 0])
def test_wrong_record_length_fails(points):
    with pytest.raises(spectrum.SpectrumError, match="expected 65536"):
        spectrum.sndr_db(np.zeros(points))


def test_non_finite_record_fails():
    record = spectrum.tone(0.5)
    record[7] = np.inf
    with pytest.raises(spectrum.SpectrumError, match="non-finite"):
        spectrum.power(record)


@pytest.mark.parametrize("offset", [0.3, 0.05, 0.01])
def test_non_coherent_tone_fails(offset):
    n = np.arange(N)
    record = 0.5 * np.sin(2 * math.pi * (spectrum.TONE_BIN + offset) * n / N)
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.sndr_db(record)


def test_even_tone_bin_fails():
    with pytest.raises(spectrum.SpectrumError, match="not odd"):
        spectrum.sndr_db(spectrum.tone(0.5, 66), tone_bin=66)


def test_best_picks_the_largest_in_either_order():
    assert spectrum.best([-6, -3], [80.0, 85.0]) == (-3, 85.0)
    assert spectrum.best([-6, -3], [85.0, 80.0]) == (-6, 85.0)
    assert spectrum.best([-1, -2, -3], [70.0, 90.0, 89.0]) == (-2, 90.0)


def test_inband_power_leaves_out_dc_and_the_tone():
    record = 0.1 + spectrum.tone(0.5) + spectrum.tone(1e-3, 11)
    assert spectrum.inband_power(record) == pytest.approx(0.5e-6, rel=1e-6)


@pytest.mark.parametrize("bin_number", [1, 129])
def test_tone_bin_whose_window_leaves_the_band_fails(bin_number):
    with pytest.raises(spectrum.SpectrumError, match="outside the band"):
        spectrum.sndr_db(spectrum.tone(0.5, bin_number), tone_bin=bin_number)

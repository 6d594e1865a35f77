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
    record = spectrum.tone(10 ** (-3 / 20)) + flat_noise(sigma, 3)
    inband = sigma ** 2 * (spectrum.BAND_EDGE_BIN - 1) / (N // 2 - 1)
    expected = 10 * math.log10(0.25 / inband)
    assert spectrum.sndr_db(record) == pytest.approx(expected, abs=0.2)


def test_gaussian_noise_lands_near_its_sndr():
    rng = np.random.default_rng(5)
    sigma = 1e-4
    record = spectrum.tone(1.0) + rng.normal(0.0, sigma, N)
    expected = 10 * math.log10(0.5 / (sigma ** 2 * 127 * 2 / N))
    assert spectrum.sndr_db(record) == pytest.approx(expected, abs=1.0)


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

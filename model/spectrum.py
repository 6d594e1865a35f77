"""Coherent spectrum of a modulator record."""

import math

import numpy as np

RECORD = 65536
SAMPLE_RATE_HZ = 4.096e6
BAND_EDGE_BIN = 128      # 8 kHz
TONE_BIN = 67            # about 4.2 kHz, as in the budget

# A coherent tone puts next to nothing in the bins beside it, while a tone
# off its bin by a hundredth of a bin puts 1e-4 of its power there.
LEAKAGE_LIMIT = 1e-6
NEIGHBOURS = 3


class SpectrumError(ValueError):
    pass


def tone(amplitude, bin_number=TONE_BIN, points=RECORD):
    n = np.arange(points)
    return amplitude * np.sin(2.0 * math.pi * bin_number * n / points)


def check_record(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) != RECORD:
        raise SpectrumError(f"record has {record.size} points, expected {RECORD}")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("record holds non-finite values")
    return record


def check_tone_bin(bin_number):
    if int(bin_number) != bin_number or bin_number % 2 != 1:
        raise SpectrumError(f"tone bin {bin_number} is not odd, so the tone is not coherent")
    if not 0 < bin_number <= BAND_EDGE_BIN:
        raise SpectrumError(f"tone bin {bin_number} lies outside the band")
    return int(bin_number)


def power(record):
    """Power of each bin, one-sided, in the record's unit squared, no window."""
    record = check_record(record)
    transform = np.fft.rfft(record)
    bins = 2.0 * np.abs(transform) ** 2 / len(record) ** 2
    bins[0] /= 2.0
    bins[-1] /= 2.0
    return bins


def noise_bins(tone_bin=TONE_BIN, band_edge=BAND_EDGE_BIN):
    return [k for k in range(1, band_edge + 1) if k != tone_bin]


def check_coherent(bins, tone_bin):
    signal = bins[tone_bin]
    if signal <= 0:
        raise SpectrumError(f"no tone at bin {tone_bin}")
    beside = [k for k in range(tone_bin - NEIGHBOURS, tone_bin + NEIGHBOURS + 1)
              if k != tone_bin and k > 0]
    floor = np.median(bins[noise_bins(tone_bin)])
    leakage = np.mean(bins[beside])
    if leakage > LEAKAGE_LIMIT * signal and leakage > 30 * floor:
        share = 10 * math.log10(leakage / signal)
        raise SpectrumError(f"tone is not coherent: the bins beside bin {tone_bin} "
                            f"hold {share:.1f} dBc each")


def inband(record, tone_bin=TONE_BIN, band_edge=BAND_EDGE_BIN):
    """Tone power and in-band noise and distortion power."""
    tone_bin = check_tone_bin(tone_bin)
    bins = power(record)
    check_coherent(bins, tone_bin)
    return float(bins[tone_bin]), float(np.sum(bins[noise_bins(tone_bin, band_edge)]))


def sndr_db(record, tone_bin=TONE_BIN, band_edge=BAND_EDGE_BIN):
    signal, noise = inband(record, tone_bin, band_edge)
    return 10.0 * math.log10(signal / noise)


def inband_power(sequence, tone_bin=TONE_BIN, band_edge=BAND_EDGE_BIN):
    """In-band power of an error sequence, less its DC and tone bins."""
    bins = power(sequence)
    return float(np.sum(bins[noise_bins(tone_bin, band_edge)]))


def harmonic_bin(tone_bin, order, points=RECORD):
    """Bin where a harmonic lands, folded about fs/2."""
    position = (tone_bin * order) % points
    return min(position, points - position)


def best(levels, values):
    """Largest value and the level that gave it."""
    if len(levels) != len(values) or not values:
        raise ValueError("levels and values must pair up")
    index = max(range(len(values)), key=lambda i: values[i])
    return levels[index], values[index]

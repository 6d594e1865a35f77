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

# The Hann window holds a coherent tone in its own bin and one bin either
# side, and DC in bins 0 and 1. Every power below is divided by the
# window's noise bandwidth, so a sum over named bins is a true power.
SIGNAL_SPREAD = 1
DC_BINS = (0, 1)
NOISE_BANDWIDTH_BINS = 1.5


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
    if not DC_BINS[-1] + SIGNAL_SPREAD < bin_number <= BAND_EDGE_BIN - SIGNAL_SPREAD:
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


def window(points=RECORD):
    """Periodic Hann window, which vanishes with its slope at both ends of the record."""
    return 0.5 - 0.5 * np.cos(2.0 * math.pi * np.arange(points) / points)


def windowed_transform(record):
    record = check_record(record)
    weights = window(len(record))
    return np.fft.rfft(record * weights), float(np.sum(weights))


def windowed_power(record):
    """Power of each bin through the Hann window, over its noise bandwidth."""
    transform, gain = windowed_transform(record)
    bins = 2.0 * np.abs(transform) ** 2 / gain ** 2 / NOISE_BANDWIDTH_BINS
    bins[0] /= 2.0
    bins[-1] /= 2.0
    return bins


def signal_bins(tone_bin=TONE_BIN):
    return list(range(tone_bin - SIGNAL_SPREAD, tone_bin + SIGNAL_SPREAD + 1))


def noise_bins(tone_bin=TONE_BIN, band_edge=BAND_EDGE_BIN):
    signal = signal_bins(tone_bin)
    return [k for k in range(DC_BINS[-1] + 1, band_edge + 1) if k not in signal]


def check_coherent(bins, tone_bin):
    """Refuse a tone off its bin, read on the spectrum without a window."""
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
    check_coherent(power(record), tone_bin)
    bins = windowed_power(record)
    return (float(np.sum(bins[signal_bins(tone_bin)])),
            float(np.sum(bins[noise_bins(tone_bin, band_edge)])))


def sndr_db(record, tone_bin=TONE_BIN, band_edge=BAND_EDGE_BIN):
    signal, noise = inband(record, tone_bin, band_edge)
    return 10.0 * math.log10(signal / noise)


def inband_power(sequence, tone_bin=TONE_BIN, band_edge=BAND_EDGE_BIN):
    """In-band power of an error sequence, less its DC and tone bins."""
    bins = windowed_power(sequence)
    return float(np.sum(bins[noise_bins(tone_bin, band_edge)]))


def dc_power(record):
    """Power in the DC bins, the square of a constant in the record."""
    return float(np.sum(windowed_power(record)[list(DC_BINS)]))


def dc_level(record):
    """Signed DC of the record, read off bin 0 of the windowed transform."""
    transform, gain = windowed_transform(record)
    return float(transform[0].real / gain)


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

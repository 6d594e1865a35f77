"""Second-order modulator loop equations and in-band spectrum."""

import math

import numpy as np

RECORD = 65536
BAND_EDGE_BIN = 128      # 8 kHz at 4.096 MHz / 65536
TONE_BIN = 67            # prime, about 4.2 kHz


def sine(amplitude, bins=TONE_BIN, points=RECORD):
    n = np.arange(points)
    return amplitude * np.sin(2.0 * math.pi * bins * n / points)


def run(x, g1=0.5, g2=0.5, leak1=0.0, leak2=0.0, offset=0.0, hysteresis=0.0,
        gain1=None):
    """Run the delaying-integrator loop; return the bits and both states.

    All values are in units of the differential reference.  leak1 and leak2
    are the per-cycle integrator leakage, offset and hysteresis belong to the
    comparator, and gain1 (a callable of v1) scales the first integrator's
    charge transfer where its OTA gain depends on the output level.
    """
    points = len(x)
    y = np.empty(points)
    v1_trace = np.empty(points)
    v2_trace = np.empty(points)
    v1 = v2 = 0.0
    bit = 1.0
    for n in range(points):
        level = v2 - offset
        if level > hysteresis / 2:
            bit = 1.0
        elif level < -hysteresis / 2:
            bit = -1.0
        y[n] = bit
        v1_trace[n] = v1
        v2_trace[n] = v2
        step1 = g1 * (x[n] - bit)
        if gain1 is not None:
            step1 -= v1 * gain1(v1)
        v1, v2 = (1.0 - leak1) * v1 + step1, (1.0 - leak2) * v2 + g2 * (v1 - bit)
    return y, v1_trace, v2_trace


def _check_record(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) != RECORD:
        raise ValueError(f"record has {record.size} points, expected {RECORD}")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds non-finite values")
    return record


def spectrum(record):
    """One-sided power per bin (V^2) of a Hann-windowed record."""
    record = _check_record(record)
    window = np.hanning(len(record))
    transform = np.fft.rfft((record - record.mean()) * window)
    power = 2.0 * np.abs(transform) ** 2 / (len(record) * np.sum(window ** 2))
    power[0] /= 2.0
    return power


def inband(record, tone_bin=TONE_BIN, band_edge=BAND_EDGE_BIN, lobe=3):
    """Split a record into in-band signal power and in-band noise power."""
    power = spectrum(record)
    signal_bins = list(range(tone_bin - lobe, tone_bin + lobe + 1))
    signal = float(np.sum(power[signal_bins]))
    noise_bins = [k for k in range(lobe, band_edge + 1) if k not in signal_bins]
    noise = float(np.sum(power[noise_bins])) * band_edge / len(noise_bins)
    return signal, noise


def sndr_db(record, **kwargs):
    signal, noise = inband(record, **kwargs)
    return 10.0 * math.log10(signal / noise)

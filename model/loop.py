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

"""DC figures of a modulator bitstream."""

import math
import pathlib

import numpy as np

FULL_SCALE_V = 2.0      # differential input range, -Vref to +Vref
CYCLES = 256
SINC_LENGTH = 128


class BitstreamError(ValueError):
    pass


def read_bits(path, cycles=CYCLES):
    """Read one bit a line (0 or 1, or a logic level in volts with its threshold)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BitstreamError(f"no bitstream at {path}")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        try:
            level, threshold = (float(word) for word in text.split())
        except ValueError as error:
            raise BitstreamError(f"{path}:{number}: unreadable line {text!r}") from error
        if not (math.isfinite(level) and math.isfinite(threshold)):
            raise BitstreamError(f"{path}:{number}: non-finite level")
        bits.append(1 if level > threshold else 0)
    return check(bits, cycles)


def check(bits, cycles=CYCLES):
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or len(bits) != cycles:
        raise BitstreamError(f"bitstream has {bits.size} bits, expected {cycles}")
    if not np.all((bits == 0) | (bits == 1)):
        raise BitstreamError("bitstream holds values other than 0 and 1")
    return bits


def average(bits, reference_v=1.0):
    """Bitstream average as a differential voltage."""
    bits = check(bits, len(bits))
    return (2.0 * bits.mean() - 1.0) * reference_v


def sinc2_weights(length=SINC_LENGTH):
    box = np.ones(length)
    return np.convolve(box, box)


def sinc2(bits, reference_v=1.0, length=SINC_LENGTH):
    """One sinc2 output over the last 2 length - 1 bits, as a differential voltage."""
    bits = check(bits, len(bits))
    weights = sinc2_weights(length)
    if len(bits) < len(weights):
        raise BitstreamError(f"sinc2 needs {len(weights)} bits, got {len(bits)}")
    levels = 2.0 * bits[-len(weights):] - 1.0
    return float(np.dot(weights, levels) / weights.sum()) * reference_v


def error_pct_fs(value_v, input_v):
    return (value_v - input_v) / FULL_SCALE_V * 100.0


def figures(bits, input_v, reference_v=1.0):
    bits = check(bits)
    return {
        "ones": int(bits.sum()),
        "error_pct_fs": error_pct_fs(average(bits, reference_v), input_v),
        "sinc2_error_pct_fs": error_pct_fs(sinc2(bits, reference_v), input_v),
    }

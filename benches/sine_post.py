"""Compare the sine run's bits with the ideal loop on the same input."""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import bitstream, loop  # noqa: E402

CYCLES = 1024
AMPLITUDE = 2 * 0.353553     # differential, -3 dBFS
DECIMATION = 32


def decimate(levels):
    weights = bitstream.sinc2_weights(DECIMATION)
    return np.convolve(levels, weights / weights.sum(), mode="valid")[::DECIMATION]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'bits.txt'}")
    try:
        bits = bitstream.read_bits(folder / "bits.txt", cycles=CYCLES)
    except bitstream.BitstreamError as error:
        print(f"sine_post: {error}", file=sys.stderr)
        return 1

    # ideal loop on the input as sampled in each phase 1
    n = np.arange(CYCLES)
    x = AMPLITUDE * np.sin(2 * math.pi * (n + 0.5) / CYCLES)
    ideal = loop.run(x)[0]

    measured = decimate(2.0 * bits - 1.0)
    expected = decimate(ideal)
    difference = (measured - expected) / bitstream.FULL_SCALE_V * 100
    print(f"ones = {int(bits.sum())}")
    print(f"ideal_ones = {int((ideal > 0).sum())}")
    print(f"sinc2_rms_difference_pct_fs = {float(np.sqrt(np.mean(difference ** 2)))}")
    print(f"sinc2_peak_difference_pct_fs = {float(np.max(np.abs(difference)))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Single-ended slew of each OTA output through a fully steered step."""

import os
import pathlib
import sys

import numpy as np

SPAN = 5e-9             # slope taken over this span, longer than any switch kick
KICK = 15e-9            # the charge-sharing kick ends within this after the switches close


class SlewError(Exception):
    pass


def read_sides(path):
    """Time and both outputs from wrdata's x-y column pairs."""
    if not path.is_file():
        raise SlewError(f"no waveforms at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SlewError(f"{path}: {error}") from error
    if table.shape[1] != 4 or table.shape[0] < 50:
        raise SlewError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise SlewError(f"{path}: non-finite value")
    return table[:, 0], table[:, 1], table[:, 3]


def side_slew(time, output, start, stop):
    """Steepest slope over SPAN of one output, rising or falling, after its kick.

    The output first jumps the wrong way as the charge of the sampling
    capacitor shares onto it, so the slope is taken from the extreme of that
    kick onwards.
    """
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise SlewError("too few points in the step")
    final = output[window][-1]
    kick_window = window & (time <= start + KICK)
    rising = final > np.interp(start, time, output)
    kick = time[kick_window][np.argmin(output[kick_window]) if rising
                             else np.argmax(output[kick_window])]
    grid = np.arange(kick, stop - SPAN, 0.1e-9)
    slope = (np.interp(grid + SPAN, time, output) - np.interp(grid, time, output)) / SPAN
    return rising, float(np.max(slope) if rising else -np.min(slope))


def slews(time, positive, negative, start, stop):
    """Rising and falling slew, one from each side."""
    found = {}
    for output in (positive, negative):
        rising, slew = side_slew(time, output, start, stop)
        found["rise" if rising else "fall"] = slew
    if set(found) != {"rise", "fall"}:
        raise SlewError("both outputs moved the same way, so the step was not differential")
    return found["rise"], found["fall"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if len(sys.argv) != 3:
        print("usage: slew.py START_NS STOP_NS", file=sys.stderr)
        return 2
    start, stop = float(sys.argv[1]) * 1e-9, float(sys.argv[2]) * 1e-9
    try:
        time, positive, negative = read_sides(folder / "settle_sides.txt")
        rise, fall = slews(time, positive, negative, start, stop)
    except SlewError as error:
        print(f"slew: {error}", file=sys.stderr)
        return 1
    print(f"slew_rise_v_us = {rise / 1e6:.4g}")
    print(f"slew_fall_v_us = {fall / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""OTA gain against output level, read from the AC points of a gain run."""

import os
import pathlib
import sys

import numpy as np

SWING_V = 1.6           # 0.8 V per side, differential
FALLBACK = "transient op"


class GainError(Exception):
    pass


def read_rows(path, columns):
    if not path.is_file():
        raise GainError(f"no {path.name} in {path.parent}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise GainError(f"{path}: {error}") from error
    if table.shape[1] != columns:
        raise GainError(f"{path}: {table.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(table)):
        raise GainError(f"{path}: non-finite value")
    return table


def read_curve(folder):
    """Output level, gate difference and small-signal gain of each point, by output."""
    folder = pathlib.Path(folder)
    levels = read_rows(folder / "gain_levels.txt", 2)
    gains = read_rows(folder / "gain_points.txt", 1)
    if len(levels) != len(gains) or len(levels) < 5:
        raise GainError(f"{len(levels)} operating points against {len(gains)} AC points")
    order = np.argsort(levels[:, 0])
    output, gate, gain = levels[order, 0], levels[order, 1], gains[order, 0]
    if np.any(np.diff(output) <= 0):
        raise GainError("two operating points share an output level")
    if np.any(gain <= 0):
        raise GainError("an AC point gave no gain")
    return output, gate, gain


def check_log(text):
    """Refuse a run in which any operating point came from ngspice's transient fallback."""
    if FALLBACK in text.lower():
        raise GainError("an operating point needed ngspice's transient fallback")


def figures(output, gain):
    """Gain at rest, and the lower of the gains at 0.8 V per side where both are reached."""
    gain_db = 20 * np.log10(gain)
    if not output[0] <= 0 <= output[-1]:
        raise GainError("the points do not hold the output at rest")
    result = {"gain_rest_db": float(np.interp(0.0, output, gain_db)),
              "out_low_v": float(output[0]), "out_high_v": float(output[-1])}
    if output[0] <= -SWING_V and output[-1] >= SWING_V:
        result["gain_08_db"] = float(min(np.interp(-SWING_V, output, gain_db),
                                         np.interp(SWING_V, output, gain_db)))
    return result


def needed_input(output, gain):
    """Input that holds each output, from rest, the integral of 1 / gain."""
    steps = np.diff(output) * 0.5 * (1 / gain[1:] + 1 / gain[:-1])
    needed = np.concatenate([[0.0], np.cumsum(steps)])
    return needed - np.interp(0.0, output, needed)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = folder / "run.log"
        if not log.is_file():
            raise GainError(f"no run.log in {folder}")
        check_log(log.read_text(errors="replace"))
        output, _, gain = read_curve(folder)
        result = figures(output, gain)
    except GainError as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if "gain_08_db" not in result:
        print(f"output reaches only {result['out_low_v']:.3f} to {result['out_high_v']:.3f} V, "
              "short of 0.8 V per side")
    return 0


if __name__ == "__main__":
    sys.exit(main())

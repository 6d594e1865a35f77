"""Recovery from a low pulse of en in conversion, read from the en_pulse run.

A pulse of en resets the sequencer at once and raises pd for its width.
When en rises again the macro must wake as from power-down: rst falls at
cycle 10 and valid rises at cycle 12 of the restarted gated clock, and
every bias current, vcm, both output common modes and both CMFB control
nodes return within 1% (the bias currents) or 15 mV (the others) of their
running values. wake_us is timed from the rise of en that ends the pulse,
as the wakeup bench times it from the first rise of en.
"""

import math
import os
import pathlib
import sys

import numpy as np

NODES = ["ib1", "ib2", "vcm", "cm1", "cm2", "cmc1", "cmc2"]
BAND_V = 15e-3          # 1% of the 1.5 V common mode
RELEASE_CYCLE = 10
READY_CYCLE = 12


class PulseError(Exception):
    pass


def read_edges(path):
    if not path.is_file():
        raise PulseError(f"no edge list at {path}")
    edges = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 2:
            raise PulseError(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(words[1])
        except ValueError as error:
            raise PulseError(f"{path}:{number}: unreadable value {words[1]!r}") from error
        if not math.isfinite(value):
            raise PulseError(f"{path}:{number}: {words[0]} is not finite")
        edges[words[0]] = value
    needed = ["period", "half", "en_fall", "en_rise", "pd_peak", "pd_fall", "rst_rise",
              "valid_fall", "gclk_restart", "rst_fall", "valid_rise", "band_ib"]
    missing = [name for name in needed if name not in edges]
    if missing:
        raise PulseError(f"{path}: no {', '.join(missing)} (an edge the run did not reach)")
    return edges


def read_samples(path):
    if not path.is_file():
        raise PulseError(f"no samples at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PulseError(f"{path}: {error}") from error
    if table.shape[1] != 1 + len(NODES) or table.shape[0] < 8:
        raise PulseError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise PulseError(f"{path}: non-finite sample")
    return table[:, 0], table[:, 1:]


def judge(edges, when, values):
    """The figures of the run, or PulseError where the sequence went wrong."""
    period = edges["period"]
    if edges["pd_peak"] < edges["half"]:
        raise PulseError(f"pd peaked at {edges['pd_peak']:.3f} V in the pulse, so no power-down was tested")
    rst_cycle = (edges["rst_fall"] - edges["gclk_restart"]) / period
    valid_cycle = (edges["valid_rise"] - edges["gclk_restart"]) / period
    if abs(rst_cycle - RELEASE_CYCLE) > 0.5 or abs(valid_cycle - READY_CYCLE) > 0.5:
        raise PulseError(f"after the pulse rst fell at cycle {rst_cycle:.3f} and valid rose "
                         f"at {valid_cycle:.3f}, not {RELEASE_CYCLE} and {READY_CYCLE}")

    # the mid-scale input gives the loop a two-cycle idle pattern, so each
    # sample is judged against the last sample of the same parity
    last = len(when) - 1
    reference = np.array([values[last if (last - k) % 2 == 0 else last - 1] for k in range(len(when))])
    deviation = np.abs(values - reference)
    band = np.array([edges["band_ib"], edges["band_ib"]] + [BAND_V] * (len(NODES) - 2))
    bad = np.any(deviation > band, axis=1)

    # the later of the settling before the release and the last excursion
    # after it, counted from the rise of en; samples before the pulse are
    # the running state that the pulse must return to
    after_pulse = when > edges["en_rise"]
    if not np.any(after_pulse):
        raise PulseError("no sample after the pulse")
    settled = when[np.argmax(after_pulse)]
    for k in range(last):
        if bad[k] and after_pulse[k]:
            settled = max(settled, when[k + 1])
    # the last two samples are the references, so a node that is settled
    # only there is still moving
    if settled >= when[last - 1]:
        raise PulseError("a node is still moving at the end of the run")
    before = when < edges["en_fall"]
    if not np.any(before):
        raise PulseError("no sample before the pulse")
    return {
        "pd_pulse_ns": (edges["pd_fall"] - edges["en_fall"]) * 1e9,
        "rst_rise_ns": (edges["rst_rise"] - edges["en_fall"]) * 1e9,
        "valid_fall_ns": (edges["valid_fall"] - edges["en_fall"]) * 1e9,
        "en_to_gclk_ns": (edges["gclk_restart"] - edges["en_rise"]) * 1e9,
        "rst_cycle": rst_cycle,
        "valid_cycle": valid_cycle,
        "before_dev_mv": float(np.max(deviation[before, 2:])) * 1e3,
        "wake_us": (settled - edges["en_rise"]) * 1e6,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        edges = read_edges(folder / "edges.txt")
        when, values = read_samples(folder / "samples.txt")
        figures = judge(edges, when, values)
    except PulseError as error:
        print(f"en_pulse_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Wake-up of sdm read from a run: settling, release and valid, timed from en."""

import math
import os
import pathlib
import sys

import numpy as np

NODES = ["ib1", "ib2", "vcm", "cm1", "cm2", "cmc1", "cmc2"]
BAND_V = 15e-3          # 1% of the 1.5 V common mode
RELEASE_CYCLE = 2
READY_CYCLE = 4
FINE_STEP = 15e-9       # sample step before the core's clock starts
END_GAP = 3e-9          # end-of-phase point before each clk edge


class WakeError(Exception):
    pass


def read_edges(path, needed):
    if not path.is_file():
        raise WakeError(f"no edge list at {path}")
    edges = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 2:
            raise WakeError(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(words[1])
        except ValueError as error:
            raise WakeError(f"{path}:{number}: unreadable value {words[1]!r}") from error
        if not math.isfinite(value):
            raise WakeError(f"{path}:{number}: {words[0]} is not finite")
        edges[words[0]] = value
    missing = [name for name in needed if name not in edges]
    if missing:
        raise WakeError(f"{path}: no {', '.join(missing)} (an edge the run did not reach)")
    return edges


def read_waves(path):
    """Time and the seven judged nodes from wrdata's x-y column pairs."""
    if not path.is_file():
        raise WakeError(f"no waveforms at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WakeError(f"{path}: {error}") from error
    # ib1 ib2 vcm v1p v1n v2p v2n cmc1 cmc2, each with its own time column
    if table.shape[1] != 18 or table.shape[0] < 100:
        raise WakeError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise WakeError(f"{path}: non-finite value")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WakeError(f"{path}: time does not rise")
    columns = table[:, 1::2]
    values = np.column_stack([columns[:, 0], columns[:, 1], columns[:, 2],
                              (columns[:, 3] + columns[:, 4]) / 2,
                              (columns[:, 5] + columns[:, 6]) / 2,
                              columns[:, 7], columns[:, 8]])
    return time, values


def bands(band_ib):
    return np.array([band_ib, band_ib] + [BAND_V] * (len(NODES) - 2))


def sample_times(origin, period, start, stop):
    """Sample points, and the point of the running clock that each is judged at.

    Before the first gated edge the core is not switching, so it is sampled
    every FINE_STEP. From then on it is sampled at the end of each phase,
    END_GAP before the clk edge, because the switching transients of the
    running and the reset states differ in shape while the end-of-phase
    levels are comparable. Each point is judged at the end of its own phase.
    """
    fine = np.arange(start, min(origin, stop), FINE_STEP)
    first = math.floor((max(start, origin) - origin) / (period / 2))
    last = math.floor((stop - origin) / (period / 2))
    ends = origin + (np.arange(first, last + 1) + 1) * period / 2 - END_GAP
    ends = ends[(ends >= max(start, origin)) & (ends <= stop)]
    when = np.concatenate([fine, ends])
    half = np.floor((when - origin) / (period / 2))
    anchor = origin + (half + 1) * period / 2 - END_GAP
    return when, anchor


def settling(time, values, period, origin, band_ib, en_rise, rst_fall, end):
    """Settling before the release and the last excursion after it, from en.

    Each sample is judged against the running value at the same point of
    the clock and the same parity of the cycle, from the last two cycles
    before end, because the mid-scale input gives the loop a two-cycle
    idle pattern.
    """
    window = 2 * period
    when, anchor = sample_times(origin, period, en_rise, end - window)
    if len(when) < 4:
        raise WakeError("fewer than four samples between the rise of en and the reference")
    reference_when = anchor + window * np.floor((end - anchor) / window)
    if np.any(reference_when > time[-1]) or np.any(when < time[0]):
        raise WakeError("the samples reach past the waveforms")

    deviation = np.empty((len(when), len(NODES)))
    for index in range(len(NODES)):
        deviation[:, index] = np.abs(np.interp(when, time, values[:, index])
                                     - np.interp(reference_when, time, values[:, index]))
    bad = np.any(deviation > bands(band_ib), axis=1)

    # the two cycles before the reference must already be settled
    if np.any(bad & (when >= end - 2 * window)):
        raise WakeError("a node is still moving at the end of the run")

    # a node is settled from the sample after its last bad one
    settled_before = when[0]
    excursion_after = when[0]
    for k in np.flatnonzero(bad):
        if when[k] < rst_fall:
            settled_before = max(settled_before, when[k + 1])
        else:
            excursion_after = max(excursion_after, when[k + 1])
    after = when >= rst_fall
    worst_after_mv = float(np.max(deviation[after, 2:])) * 1e3 if np.any(after) else 0.0
    return {
        "settle_us": (settled_before - en_rise) * 1e6,
        "wake_us": (max(settled_before, excursion_after) - en_rise) * 1e6,
        "after_dev_mv": worst_after_mv,
    }


def sequence(period, en_rise, gclk, rst_fall, valid_rise, release_cycle, ready_cycle):
    """Cycle counts of the sequencer and the times from en."""
    rst_cycle = (rst_fall - gclk) / period
    valid_cycle = (valid_rise - gclk) / period
    if abs(rst_cycle - release_cycle) > 0.5 or abs(valid_cycle - ready_cycle) > 0.5:
        raise WakeError(f"rst fell at cycle {rst_cycle:.3f} and valid rose at {valid_cycle:.3f}, "
                        f"not {release_cycle} and {ready_cycle}")
    return {
        "en_to_gclk_ns": (gclk - en_rise) * 1e9,
        "rst_cycle": rst_cycle,
        "valid_cycle": valid_cycle,
        "release_us": (rst_fall - en_rise) * 1e6,
        "valid_us": (valid_rise - en_rise) * 1e6,
    }


def judge(edges, time, values, release_cycle=RELEASE_CYCLE, ready_cycle=READY_CYCLE):
    """Figures of the wakeup run, or WakeError where the sequence went wrong."""
    figures = sequence(edges["period"], edges["en_rise"], edges["gclk_first"], edges["rst_fall"],
                       edges["valid_rise"], release_cycle, ready_cycle)
    figures.update(settling(time, values, edges["period"], edges["gclk_first"], edges["band_ib"],
                            edges["en_rise"], edges["rst_fall"], time[-1]))
    figures["release_margin"] = margin(figures)
    return figures


def margin(figures):
    """Release time over settling time, both from en."""
    return figures["release_us"] / max(figures["settle_us"], 1e-3)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    release_cycle = int(sys.argv[1]) if len(sys.argv) > 1 else RELEASE_CYCLE
    ready_cycle = int(sys.argv[2]) if len(sys.argv) > 2 else READY_CYCLE
    needed = ["period", "en_rise", "gclk_first", "rst_fall", "valid_rise", "band_ib"]
    try:
        edges = read_edges(folder / "edges.txt", needed)
        time, values = read_waves(folder / "waves.txt")
        figures = judge(edges, time, values, release_cycle, ready_cycle)
    except WakeError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

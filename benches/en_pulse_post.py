"""Wake-up with en just before a clk edge, and recovery from two low pulses of en."""

import os
import pathlib
import sys

import numpy as np

import wake

NEEDED = ["period", "half", "en_first", "gclk_first", "rst_first", "valid_first",
          "en_fall", "en_rise", "pd_peak", "pd_fall", "rst_rise", "valid_fall",
          "gclk_restart", "rst_fall", "valid_rise",
          "runt_fall", "runt_rise", "runt_pd_peak", "runt_valid_min", "band_ib"]
RESTART = ["runt_gclk", "runt_rst_fall", "runt_valid_rise"]


def first_wake(edges, time, values, release_cycle, ready_cycle):
    """Wake-up from power-down, judged against the cycles before the first pulse."""
    figures = wake.sequence(edges["period"], edges["en_first"], edges["gclk_first"],
                            edges["rst_first"], edges["valid_first"], release_cycle, ready_cycle)
    figures.update(wake.settling(time, values, edges["period"], edges["gclk_first"],
                                 edges["band_ib"], edges["en_first"], edges["rst_first"],
                                 edges["en_fall"]))
    figures["release_margin"] = wake.margin(figures)
    return figures


def pulse(edges, time, values, release_cycle, ready_cycle):
    """The 5 ns pulse: power-down at once, then a full wake-up from its end."""
    if edges["pd_peak"] < edges["half"]:
        raise wake.WakeError(f"pd peaked at {edges['pd_peak']:.3f} V in the pulse, "
                             "so no power-down was tested")
    figures = wake.sequence(edges["period"], edges["en_rise"], edges["gclk_restart"],
                            edges["rst_fall"], edges["valid_rise"], release_cycle, ready_cycle)
    figures.update(wake.settling(time, values, edges["period"], edges["gclk_restart"],
                                 edges["band_ib"], edges["en_rise"], edges["rst_fall"],
                                 edges["runt_fall"]))
    figures["pd_pulse_ns"] = (edges["pd_fall"] - edges["en_fall"]) * 1e9
    figures["rst_rise_ns"] = (edges["rst_rise"] - edges["en_fall"]) * 1e9
    figures["valid_fall_ns"] = (edges["valid_fall"] - edges["en_fall"]) * 1e9
    return figures


def runt(edges, time, values, release_cycle, ready_cycle):
    """The 0.5 ns runt: a fresh wake-up, or valid held with every node in its band."""
    period = edges["period"]
    end = time[-1]
    figures = {"runt_pd_peak_v": edges["runt_pd_peak"]}
    if edges["runt_valid_min"] < edges["half"]:
        missing = [name for name in RESTART if name not in edges]
        if missing:
            raise wake.WakeError(f"valid fell at the runt but the run has no {', '.join(missing)}")
        restart = wake.sequence(period, edges["runt_rise"], edges["runt_gclk"],
                                edges["runt_rst_fall"], edges["runt_valid_rise"],
                                release_cycle, ready_cycle)
        restart.update(wake.settling(time, values, period, edges["runt_gclk"], edges["band_ib"],
                                     edges["runt_rise"], edges["runt_rst_fall"], end))
        figures["runt_reset"] = 1
        figures["runt_valid_us"] = restart["valid_us"]
        figures["runt_wake_us"] = restart["wake_us"]
        return figures

    # valid held, so no node may leave its band at any end-of-phase point
    when, anchor = wake.sample_times(edges["gclk_restart"], period, edges["runt_fall"],
                                     end - 2 * period)
    reference_when = anchor + 2 * period * np.floor((end - anchor) / (2 * period))
    worst = 0.0
    for index, band in enumerate(wake.bands(edges["band_ib"])):
        deviation = np.abs(np.interp(when, time, values[:, index])
                           - np.interp(reference_when, time, values[:, index]))
        worst = max(worst, float(np.max(deviation)) / band)
    if worst > 1:
        raise wake.WakeError(f"valid stayed high through the runt while a node left its band "
                             f"by {worst:.2f} times")
    figures["runt_reset"] = 0
    figures["runt_valid_us"] = 0.0
    figures["runt_wake_us"] = 0.0
    return figures


def judge(edges, time, values, release_cycle=wake.RELEASE_CYCLE, ready_cycle=wake.READY_CYCLE):
    figures = {}
    for name, value in first_wake(edges, time, values, release_cycle, ready_cycle).items():
        figures["first_" + name] = value
    figures.update(pulse(edges, time, values, release_cycle, ready_cycle))
    figures.update(runt(edges, time, values, release_cycle, ready_cycle))
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        edges = wake.read_edges(folder / "edges.txt", NEEDED)
        time, values = wake.read_waves(folder / "waves.txt")
        figures = judge(edges, time, values)
    except wake.WakeError as error:
        print(f"en_pulse_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

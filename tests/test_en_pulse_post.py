"""Known answers for the reading of the en-pulse run."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import en_pulse_post as post  # noqa: E402

PERIOD = 244.140625e-9
RUNNING = np.array([0.9, 0.95, 1.5, 1.5, 1.5, 1.2, 1.3])


def edges():
    """A pulse 60 ns into cycle 21, and a restart that releases on time."""
    en_fall = 21 * PERIOD + 60e-9
    en_rise = en_fall + 6e-9
    gclk = en_rise + 3 * PERIOD
    return {
        "period": PERIOD, "half": 0.6, "en_fall": en_fall, "en_rise": en_rise,
        "pd_peak": 1.2, "pd_fall": en_rise + 0.1e-9, "rst_rise": en_fall + 0.5e-9,
        "valid_fall": en_fall + 0.5e-9, "gclk_restart": gclk,
        "rst_fall": gclk + 10 * PERIOD + 1e-9, "valid_rise": gclk + 12 * PERIOD + 1e-9,
        "band_ib": 1e-3,
    }


def samples(late_excursion_cycle=None):
    """End-of-phase-2 samples of cycles 19 to 47, running values throughout."""
    when = np.array([k * PERIOD - 3e-9 for k in range(19, 48)])
    values = np.tile(RUNNING, (len(when), 1))
    # the pulse pulls vcm 40 mV off in the samples of cycles 23 and 24
    values[(when > 22 * PERIOD) & (when < 24 * PERIOD), 2] -= 0.04
    if late_excursion_cycle is not None:
        values[np.argmin(np.abs(when - (late_excursion_cycle * PERIOD - 3e-9))), 4] += 0.02
    return when, values


def test_recovery_is_timed_from_the_rise_of_en():
    figures = post.judge(edges(), *samples())
    # the first good sample after the pulse is that of cycle 25
    expected = (25 * PERIOD - 3e-9 - edges()["en_rise"]) * 1e6
    assert figures["wake_us"] == pytest.approx(expected, rel=1e-9)
    assert figures["rst_cycle"] == pytest.approx(10, abs=0.01)
    assert figures["valid_cycle"] == pytest.approx(12, abs=0.01)
    assert figures["before_dev_mv"] == pytest.approx(0, abs=1e-9)


def test_an_excursion_after_the_release_counts():
    figures = post.judge(edges(), *samples(late_excursion_cycle=40))
    expected = (41 * PERIOD - 3e-9 - edges()["en_rise"]) * 1e6
    assert figures["wake_us"] == pytest.approx(expected, rel=1e-9)


def test_the_bias_band_is_the_replica_band():
    when, values = samples()
    values[-12, 0] += 2e-3          # ib1 2 mV off, twice the 1 mV band
    figures = post.judge(edges(), when, values)
    assert figures["wake_us"] == pytest.approx((when[-11] - edges()["en_rise"]) * 1e6, rel=1e-9)


def test_a_pulse_that_never_raised_pd_fails():
    bad = edges()
    bad["pd_peak"] = 0.3
    with pytest.raises(post.PulseError, match="no power-down"):
        post.judge(bad, *samples())


def test_a_release_off_its_cycle_fails():
    bad = edges()
    bad["rst_fall"] += PERIOD
    with pytest.raises(post.PulseError, match="cycle 11"):
        post.judge(bad, *samples())


def test_still_moving_at_the_end_fails():
    when, values = samples()
    values[-2:, 5] += 0.05
    with pytest.raises(post.PulseError, match="end of the run"):
        post.judge(edges(), when, values)


def test_a_missing_edge_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("".join(f"{name} {value}\n" for name, value in edges().items() if name != "rst_fall"))
    with pytest.raises(post.PulseError, match="rst_fall"):
        post.read_edges(path)


def test_an_unreadable_edge_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("en_rise failed\n")
    with pytest.raises(post.PulseError, match="unreadable"):
        post.read_edges(path)


def test_a_short_sample_table_fails(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("1e-6 0.9 0.95 1.5 1.5 1.5 1.2\n")
    with pytest.raises(post.PulseError):
        post.read_samples(path)

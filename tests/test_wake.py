"""Known answers for the reading of the wakeup and en_pulse runs."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import en_pulse_post  # noqa: E402
import wake  # noqa: E402

PERIOD = 244.140625e-9
RUNNING = np.array([0.9, 0.95, 1.5, 1.5, 1.5, 1.2, 1.3])
GRID = 5e-9
RELEASE = wake.RELEASE_CYCLE
READY = wake.READY_CYCLE


def grid(cycles):
    return np.arange(0, cycles * PERIOD + GRID / 2, GRID)


def flat(time):
    return np.tile(RUNNING, (len(time), 1))


def wakeup_edges(en_rise=4 * PERIOD + 2e-9):
    gclk = 7 * PERIOD + 0.3e-9
    return {"period": PERIOD, "en_rise": en_rise, "gclk_first": gclk,
            "rst_fall": gclk + RELEASE * PERIOD + 0.5e-9, "valid_rise": gclk + READY * PERIOD + 0.5e-9,
            "band_ib": 1e-3}


def settle_from(time, values, node, start, step, tau):
    """A node that steps off its running value at start and decays back."""
    later = time >= start
    values[later, node] += step * np.exp(-(time[later] - start) / tau)


def test_settling_is_read_on_the_fine_grid():
    time = grid(19)
    values = flat(time)
    edges = wakeup_edges()
    # vcm 100 mV low at en, tau 100 ns: inside 15 mV after 190 ns
    settle_from(time, values, 2, edges["en_rise"], -0.1, 100e-9)
    figures = wake.judge(edges, time, values)
    crossing = 100e-9 * np.log(0.1 / 15e-3)
    assert figures["settle_us"] * 1e-6 == pytest.approx(crossing, abs=wake.FINE_STEP + GRID)
    assert figures["wake_us"] == figures["settle_us"]
    assert figures["rst_cycle"] == pytest.approx(RELEASE, abs=0.01)
    assert figures["valid_us"] == pytest.approx((edges["valid_rise"] - edges["en_rise"]) * 1e6)
    assert figures["release_margin"] == pytest.approx(figures["release_us"] / figures["settle_us"])


def test_slower_settling_reads_later():
    time = grid(19)
    edges = wakeup_edges()
    fast = flat(time)
    settle_from(time, fast, 2, edges["en_rise"], -0.1, 50e-9)
    slow = flat(time)
    settle_from(time, slow, 2, edges["en_rise"], -0.1, 100e-9)
    ratio = wake.judge(edges, time, slow)["settle_us"] / wake.judge(edges, time, fast)["settle_us"]
    assert ratio == pytest.approx(2, rel=0.15)


def test_the_latest_node_sets_the_settling_in_either_order():
    time = grid(19)
    edges = wakeup_edges()
    figures = []
    for early, late in [(2, 5), (5, 2)]:
        values = flat(time)
        settle_from(time, values, early, edges["en_rise"], 0.1, 50e-9)
        settle_from(time, values, late, edges["en_rise"], 0.1, 150e-9)
        figures.append(wake.judge(edges, time, values)["settle_us"])
    assert figures[0] == pytest.approx(figures[1])
    assert figures[0] * 1e-6 == pytest.approx(150e-9 * np.log(0.1 / 15e-3), abs=2 * wake.FINE_STEP)


def test_an_excursion_after_the_release_counts_in_wake_us_only():
    time = grid(19)
    edges = wakeup_edges()
    values = flat(time)
    # cm2 20 mV off over the first end of phase after the release
    first = edges["gclk_first"] + (RELEASE + 0.5) * PERIOD - wake.END_GAP
    after = (time > edges["rst_fall"]) & (time < first + 10e-9)
    values[after, 4] += 0.02
    figures = wake.judge(edges, time, values)
    assert figures["settle_us"] < 0.02
    assert figures["wake_us"] == pytest.approx((first + PERIOD / 2 - edges["en_rise"]) * 1e6,
                                               abs=1e-6)
    assert figures["after_dev_mv"] == pytest.approx(20, abs=0.01)


def test_the_bias_band_is_the_replica_band():
    time = grid(19)
    edges = wakeup_edges()
    values = flat(time)
    early = time < 5 * PERIOD
    values[early, 0] += 2e-3          # ib1 2 mV off, twice the 1 mV band
    assert wake.judge(edges, time, values)["settle_us"] * 1e-6 == pytest.approx(
        5 * PERIOD - edges["en_rise"], abs=wake.FINE_STEP)
    values = flat(time)
    values[early, 0] += 0.5e-3
    assert wake.judge(edges, time, values)["settle_us"] < 0.02


def test_an_idle_pattern_of_two_cycles_is_running_not_moving():
    time = grid(19)
    edges = wakeup_edges()
    values = flat(time)
    # cm1 10 mV up and down in alternate cycles: 20 mV against the other parity
    cycle = np.floor((time - edges["gclk_first"]) / PERIOD)
    running = time > edges["gclk_first"]
    values[running, 3] += np.where(cycle[running] % 2 == 0, 0.01, -0.01)
    figures = wake.judge(edges, time, values)
    assert figures["wake_us"] < 0.02


def test_a_release_off_its_cycle_fails():
    time = grid(19)
    edges = wakeup_edges()
    edges["rst_fall"] += PERIOD
    with pytest.raises(wake.WakeError, match=f"cycle {RELEASE + 1}"):
        wake.judge(edges, time, flat(time))


def test_still_moving_at_the_end_fails():
    time = grid(19)
    edges = wakeup_edges()
    values = flat(time)
    values[time > 16.5 * PERIOD, 2] -= 0.05
    with pytest.raises(wake.WakeError, match="still moving"):
        wake.judge(edges, time, values)


def test_missing_and_garbled_inputs_fail(tmp_path):
    (tmp_path / "edges.txt").write_text("period 2.44e-7\nen_rise\n")
    with pytest.raises(wake.WakeError, match="unreadable line"):
        wake.read_edges(tmp_path / "edges.txt", ["period"])
    (tmp_path / "edges.txt").write_text("period 2.44e-7\n")
    with pytest.raises(wake.WakeError, match="no en_rise"):
        wake.read_edges(tmp_path / "edges.txt", ["period", "en_rise"])
    with pytest.raises(wake.WakeError, match="no waveforms"):
        wake.read_waves(tmp_path / "waves.txt")
    (tmp_path / "waves.txt").write_text("\n".join("0 1 0 2" for _ in range(200)))
    with pytest.raises(wake.WakeError, match="columns"):
        wake.read_waves(tmp_path / "waves.txt")


def test_waves_pair_their_columns(tmp_path):
    time = grid(3)
    columns = []
    for index, level in enumerate([0.9, 0.95, 1.5, 1.4, 1.6, 1.7, 1.5, 1.2, 1.3]):
        columns += [time, np.full(len(time), level)]
    np.savetxt(tmp_path / "waves.txt", np.column_stack(columns))
    read_time, values = wake.read_waves(tmp_path / "waves.txt")
    assert read_time == pytest.approx(time)
    assert values[0] == pytest.approx([0.9, 0.95, 1.5, 1.5, 1.6, 1.2, 1.3])


# en_pulse: a first wake-up with en just before a clk edge, a 5 ns pulse
# and a 0.5 ns runt in conversion, as the deck places them
def pulse_edges(runt_reset):
    edges = {"period": PERIOD, "half": 0.6, "band_ib": 1e-3,
             "en_first": 4 * PERIOD - 3e-9, "gclk_first": 6 * PERIOD + 0.3e-9}
    edges["rst_first"] = edges["gclk_first"] + RELEASE * PERIOD + 0.5e-9
    edges["valid_first"] = edges["gclk_first"] + READY * PERIOD + 0.5e-9
    edges["en_fall"] = (READY + 12) * PERIOD + 60e-9
    edges["en_rise"] = edges["en_fall"] + 6e-9
    edges.update({"pd_peak": 1.2, "pd_fall": edges["en_rise"] + 0.1e-9,
                  "rst_rise": edges["en_fall"] + 0.5e-9, "valid_fall": edges["en_fall"] + 0.5e-9,
                  "gclk_restart": (READY + 15) * PERIOD + 0.3e-9})
    edges["rst_fall"] = edges["gclk_restart"] + RELEASE * PERIOD + 0.5e-9
    edges["valid_rise"] = edges["gclk_restart"] + READY * PERIOD + 0.5e-9
    edges["runt_fall"] = (2 * READY + 20) * PERIOD + 60e-9
    edges["runt_rise"] = edges["runt_fall"] + 0.5e-9
    edges["runt_pd_peak"] = 0.9
    edges["runt_valid_min"] = 0.0 if runt_reset else 1.2
    if runt_reset:
        edges["runt_gclk"] = (2 * READY + 23) * PERIOD + 0.3e-9
        edges["runt_rst_fall"] = edges["runt_gclk"] + RELEASE * PERIOD + 0.5e-9
        edges["runt_valid_rise"] = edges["runt_gclk"] + READY * PERIOD + 0.5e-9
    return edges


def test_pulse_run_reads_each_wake_up_from_its_own_en():
    time = grid(2 * READY + 32)
    edges = pulse_edges(runt_reset=True)
    values = flat(time)
    settle_from(time, values, 0, edges["en_first"], -0.05, 100e-9)
    settle_from(time, values, 2, edges["en_rise"], -0.04, 60e-9)
    figures = en_pulse_post.judge(edges, time, values)
    assert figures["first_valid_us"] == pytest.approx(
        (edges["valid_first"] - edges["en_first"]) * 1e6)
    assert figures["first_settle_us"] * 1e-6 == pytest.approx(
        100e-9 * np.log(0.05 / 1e-3), abs=wake.FINE_STEP + GRID)
    assert figures["settle_us"] * 1e-6 == pytest.approx(
        60e-9 * np.log(0.04 / 15e-3), abs=wake.FINE_STEP + GRID)
    assert figures["valid_us"] == pytest.approx((edges["valid_rise"] - edges["en_rise"]) * 1e6)
    assert figures["runt_reset"] == 1
    assert figures["runt_valid_us"] == pytest.approx(
        (edges["runt_valid_rise"] - edges["runt_rise"]) * 1e6)


def test_a_held_valid_through_a_quiet_runt_passes():
    time = grid(2 * READY + 32)
    figures = en_pulse_post.judge(pulse_edges(runt_reset=False), time, flat(time))
    assert figures["runt_reset"] == 0


def test_a_held_valid_with_the_bias_low_fails():
    time = grid(2 * READY + 32)
    edges = pulse_edges(runt_reset=False)
    values = flat(time)
    settle_from(time, values, 0, edges["runt_fall"], -0.02, 300e-9)
    with pytest.raises(wake.WakeError, match="valid stayed high"):
        en_pulse_post.judge(edges, time, values)


def test_a_pulse_that_never_raised_pd_fails():
    time = grid(2 * READY + 32)
    edges = pulse_edges(runt_reset=True)
    edges["pd_peak"] = 0.3
    with pytest.raises(wake.WakeError, match="no power-down"):
        en_pulse_post.judge(edges, time, flat(time))


def test_a_reset_runt_without_its_restart_edges_fails():
    time = grid(2 * READY + 32)
    edges = pulse_edges(runt_reset=True)
    del edges["runt_valid_rise"]
    with pytest.raises(wake.WakeError, match="runt_valid_rise"):
        en_pulse_post.judge(edges, time, flat(time))

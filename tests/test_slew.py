"""Known answers for the single-ended slew of the settle benches."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import slew  # noqa: E402

START = 366e-9
STOP = 470e-9


def side(time, rate, direction, kick=0.15):
    """A kick the wrong way, a ramp at rate, then a linear settle 0.5 V away.

    The settle starts at the slope of the ramp, so the steepest slope is rate.
    """
    output = np.full(len(time), 1.5)
    after = time >= START
    elapsed = time[after] - START
    jump = -direction * kick * np.minimum(elapsed / 1e-9, 1.0)
    ramp_time = (0.5 + kick) * 0.7 / rate
    tau = (0.5 + kick) * 0.3 / rate
    moved = np.where(elapsed < 1e-9, 0.0,
                     np.where(elapsed < 1e-9 + ramp_time, rate * (elapsed - 1e-9),
                              rate * ramp_time + (0.5 + kick - rate * ramp_time)
                              * (1 - np.exp(-(elapsed - 1e-9 - ramp_time) / tau))))
    output[after] += jump + direction * moved
    return output


def test_each_side_is_read_in_its_own_direction():
    time = np.arange(300e-9, 480e-9, 0.1e-9)
    rise, fall = slew.slews(time, side(time, 20e6, +1), side(time, 35e6, -1), START, STOP)
    assert rise == pytest.approx(20e6, rel=0.01)
    assert fall == pytest.approx(35e6, rel=0.01)


def test_swapped_sides_give_the_same_figures():
    time = np.arange(300e-9, 480e-9, 0.1e-9)
    first = slew.slews(time, side(time, 20e6, +1), side(time, 35e6, -1), START, STOP)
    second = slew.slews(time, side(time, 35e6, -1), side(time, 20e6, +1), START, STOP)
    assert first == pytest.approx(second)


def test_the_kick_is_not_read_as_slew():
    time = np.arange(300e-9, 480e-9, 0.1e-9)
    rise, _ = slew.slews(time, side(time, 20e6, +1, kick=0.3), side(time, 35e6, -1), START, STOP)
    assert rise == pytest.approx(20e6, rel=0.01)


def test_a_common_mode_step_fails():
    time = np.arange(300e-9, 480e-9, 0.1e-9)
    with pytest.raises(slew.SlewError, match="same way"):
        slew.slews(time, side(time, 20e6, +1), side(time, 30e6, +1), START, STOP)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(slew.SlewError, match="no waveforms"):
        slew.read_sides(tmp_path / "settle_sides.txt")
    (tmp_path / "settle_sides.txt").write_text("\n".join("0 1.5 0" for _ in range(80)))
    with pytest.raises(slew.SlewError, match="columns"):
        slew.read_sides(tmp_path / "settle_sides.txt")

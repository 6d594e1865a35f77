"""Known answers for the reading of the OTA gain runs."""

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gain  # noqa: E402


def write_run(folder, output, gate, small_signal, order=None):
    order = np.arange(len(output)) if order is None else order
    np.savetxt(folder / "gain_levels.txt", np.column_stack([output[order], gate[order]]))
    np.savetxt(folder / "gain_points.txt", small_signal[order])


def soft_amplifier(rest_db=80.0, knee_v=1.2):
    """Gain that falls with the square of the output, 6 dB down at knee_v."""
    output = np.linspace(-1.8, 1.8, 37)
    small_signal = 10 ** (rest_db / 20) / (1 + 1.0 * (output / knee_v) ** 2)
    return output, small_signal


def test_gain_at_rest_and_at_the_swing():
    output, small_signal = soft_amplifier()
    result = gain.figures(output, small_signal)
    assert result["gain_rest_db"] == pytest.approx(80.0, abs=1e-9)
    expected = 80.0 - 20 * math.log10(1 + (1.6 / 1.2) ** 2)
    assert result["gain_08_db"] == pytest.approx(expected, abs=0.05)


def test_the_lower_side_sets_the_swing_gain_in_either_order():
    output, small_signal = soft_amplifier()
    low_side = small_signal * np.where(output < 0, 0.5, 1.0)
    high_side = small_signal * np.where(output > 0, 0.5, 1.0)
    first = gain.figures(output, low_side)["gain_08_db"]
    second = gain.figures(output, high_side)["gain_08_db"]
    assert first == pytest.approx(second)
    assert first == pytest.approx(gain.figures(output, small_signal)["gain_08_db"] - 6.02, abs=0.01)


def test_a_short_swing_gives_no_swing_gain():
    output, small_signal = soft_amplifier()
    inside = np.abs(output) < 1.5
    result = gain.figures(output[inside], small_signal[inside])
    assert "gain_08_db" not in result


def test_needed_input_is_the_integral_of_the_inverse_gain():
    output = np.linspace(-1.8, 1.8, 361)
    small_signal = np.full(len(output), 1e4)
    needed = gain.needed_input(output, small_signal)
    assert needed == pytest.approx(output / 1e4, abs=1e-12)
    _, soft = soft_amplifier()
    soft_output = np.linspace(-1.8, 1.8, 37)
    soft_needed = gain.needed_input(soft_output, soft)
    assert np.all(np.diff(soft_needed) > 0)
    # more input is needed for the last volt than for the first
    assert soft_needed[-1] - np.interp(0.9, soft_output, soft_needed) > np.interp(0.9, soft_output, soft_needed)


def test_points_are_read_in_output_order(tmp_path):
    output, small_signal = soft_amplifier()
    gate = -output / small_signal
    shuffled = np.random.default_rng(7).permutation(len(output))
    write_run(tmp_path, output, gate, small_signal, shuffled)
    read_output, read_gate, read_gain = gain.read_curve(tmp_path)
    assert read_output == pytest.approx(output)
    assert read_gain == pytest.approx(small_signal)
    assert read_gate == pytest.approx(gate)


def test_unpaired_points_fail(tmp_path):
    output, small_signal = soft_amplifier()
    write_run(tmp_path, output, output * 0, small_signal)
    np.savetxt(tmp_path / "gain_points.txt", small_signal[:-1])
    with pytest.raises(gain.GainError, match="operating points against"):
        gain.read_curve(tmp_path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(gain.GainError, match="no gain_levels.txt"):
        gain.read_curve(tmp_path)
    (tmp_path / "gain_levels.txt").write_text("0.1 1e-5\nnan 2e-5\n")
    (tmp_path / "gain_points.txt").write_text("1e4\n1e4\n")
    with pytest.raises(gain.GainError, match="non-finite"):
        gain.read_curve(tmp_path)


def test_a_transient_fallback_fails():
    gain.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(gain.GainError, match="transient fallback"):
        gain.check_log("Warning: source stepping failed\nNote: Transient op started\n")

"""Known answers for the noise budget and the spectrum code."""

import math

import numpy as np
import pytest

from model import budget, loop, spectrum


def test_ktc_known_answer():
    # 0.9 pF at 85 C over OSR 256
    assert budget.ktc_noise(0.9e-12, 85.0, 256) == pytest.approx(8.6e-11, rel=0.02)


def test_ideal_loop_quantization_known_answer():
    bits = loop.run(loop.sine(10 ** (-3 / 20)))[0]
    assert spectrum.inband(bits)[1] == pytest.approx(3.0e-11, rel=0.15)


def test_tone_and_white_noise_known_answer():
    rng = np.random.default_rng(7)
    sigma = 1e-3
    record = loop.sine(0.5) + rng.normal(0.0, sigma, loop.RECORD)
    signal, noise = spectrum.inband(record)
    assert signal == pytest.approx(0.125, rel=0.01)
    expected = sigma ** 2 * loop.BAND_EDGE_BIN / (loop.RECORD / 2)
    assert noise == pytest.approx(expected, rel=0.25)


def test_sndr_of_synthetic_tone():
    rng = np.random.default_rng(11)
    record = loop.sine(1.0) + rng.normal(0.0, 1e-4, loop.RECORD)
    expected = 10 * math.log10(0.5 / (1e-8 * loop.BAND_EDGE_BIN / (loop.RECORD / 2)))
    assert spectrum.sndr_db(record) == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("points", [loop.RECORD - 1, loop.RECORD // 2, 0])
def test_truncated_record_is_rejected(points):
    with pytest.raises(ValueError):
        spectrum.inband(np.zeros(points))


def test_non_finite_record_is_rejected():
    record = loop.sine(0.5)
    record[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.inband(record)


def _corners(first, second):
    return [first, second]


def test_worst_ktc_corner_either_order():
    hot = {"name": "hot", "temp_c": 85.0, "cap_scale": 0.9}
    cold = {"name": "cold", "temp_c": -20.0, "cap_scale": 1.1}
    for corners in (_corners(hot, cold), _corners(cold, hot)):
        corner, noise = budget.worst_ktc_corner(corners, 1e-12, 256)
        assert corner["name"] == "hot"
        assert noise == pytest.approx(budget.ktc_noise(0.9e-12, 85.0, 256))


def test_worst_ktc_corner_small_cap_beats_heat():
    warm = {"name": "warm", "temp_c": 40.0, "cap_scale": 1.2}
    small = {"name": "small", "temp_c": 30.0, "cap_scale": 0.5}
    for corners in (_corners(warm, small), _corners(small, warm)):
        assert budget.worst_ktc_corner(corners, 1e-12, 256)[0]["name"] == "small"


def test_linear_settling_known_answer():
    error = budget.settling_error(10e-9, 0.1, 100e6, 100e-9)
    assert error == pytest.approx(math.exp(-10.0), rel=1e-9)


def test_default_budget_meets_design_target(capsys):
    assert budget.main([]) == 0
    printed = capsys.readouterr().out
    assert "sndr_db = " in printed
    assert "OTA1 DC gain at rest (dB)" in printed


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(budget.BudgetError):
        budget.load(tmp_path / "absent.toml")
    assert budget.main([str(tmp_path / "absent.toml")]) == 1


def _write_without(tmp_path, line_start):
    text = budget.DEFAULT_INPUTS.read_text()
    kept = [line for line in text.splitlines() if not line.startswith(line_start)]
    path = tmp_path / "inputs.toml"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_missing_key_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="thermal_ktc"):
        budget.load(_write_without(tmp_path, "thermal_ktc"))


def _write_replaced(tmp_path, old, new):
    text = budget.DEFAULT_INPUTS.read_text()
    assert old in text
    path = tmp_path / "inputs.toml"
    path.write_text(text.replace(old, new))
    return path


def test_garbled_value_fails(tmp_path):
    path = _write_replaced(tmp_path, "oversampling = 256", 'oversampling = "256x"')
    with pytest.raises(budget.BudgetError, match="oversampling"):
        budget.load(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "inputs.toml"
    path.write_text("[modulator\nsample_rate_hz = 4.096e6\n")
    with pytest.raises(budget.BudgetError):
        budget.load(path)


def test_negative_allocation_fails(tmp_path):
    path = _write_replaced(tmp_path, "settling = 1e-11", "settling = -1e-11")
    with pytest.raises(budget.BudgetError, match="settling"):
        budget.load(path)

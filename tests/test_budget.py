"""Known answers for the noise budget and the spectrum code."""

import math
import pathlib
import sys

import numpy as np
import pytest

from model import budget, loop, modulator, spectrum

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).with_name("cases")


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
    expected = sigma ** 2 * len(spectrum.noise_bins()) / (loop.RECORD / 2)
    assert noise == pytest.approx(expected, rel=0.25)


def test_sndr_of_synthetic_tone():
    rng = np.random.default_rng(11)
    record = loop.sine(1.0) + rng.normal(0.0, 1e-4, loop.RECORD)
    noise = 1e-8 * len(spectrum.noise_bins()) / (loop.RECORD / 2)
    assert spectrum.sndr_db(record) == pytest.approx(10 * math.log10(0.5 / noise), abs=1.0)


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


# Slew rates

def test_slew_rate_known_answer():
    # 1 V in a fifth of 110 ns
    assert budget.slew_rate_for(1.0, 0.2, 110e-9) == pytest.approx(1.0 / 22e-9, rel=1e-12)


@pytest.fixture(scope="module")
def targets():
    return budget.derive(budget.load())["targets"]


def test_ota1_slew_rate_per_side(targets):
    # 0.5 (1 + 10^(-3/20)) V over 22 ns is 38.8 V/us differential
    assert targets["OTA1 slew rate per side (V/us)"] == pytest.approx(19.4, abs=0.05)


def test_ota2_slew_rate_per_side(targets):
    # 0.5 max|v1 - y| at -3 dBFS is 0.867 V, over 22 ns is 39.4 V/us differential
    bits, v1, _ = loop.run(loop.sine(10 ** (-3 / 20)))
    step = 0.5 * np.max(np.abs(v1 - bits))
    assert step == pytest.approx(0.867, abs=0.001)
    assert targets["OTA2 slew rate per side (V/us)"] == pytest.approx(step / 22e-9 / 2e6,
                                                                     rel=1e-9)
    assert targets["OTA2 slew rate per side (V/us)"] == pytest.approx(19.7, abs=0.05)


# Offsets that the SNDR must hold

def test_offset_allocations(targets):
    ota1, comparator = budget.offset_allocations(budget.load())
    assert targets["OTA1 offset, 3 sigma (mV)"] == pytest.approx(2.11, abs=0.01)
    assert ota1 == pytest.approx(2.5e-3)
    assert comparator == pytest.approx(65.3e-3, abs=0.1e-3)


@pytest.mark.parametrize("value, expected_mv", [(3.0, 3.0), (1.0, 2.109)])
def test_ota1_allocation_is_the_larger_of_input_and_target(tmp_path, value, expected_mv):
    path = _write_replaced(tmp_path, "ota1_offset_mv = 2.5", f"ota1_offset_mv = {value}")
    ota1, _ = budget.offset_allocations(budget.load(path))
    assert ota1 * 1e3 == pytest.approx(expected_mv, abs=1e-3)


def test_missing_offset_allocation_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="ota1_offset_mv"):
        budget.load(_write_without(tmp_path, "ota1_offset_mv"))


# Budget bench figures

def test_budget_bench_prints_the_worst_case_with_its_offsets(monkeypatch, tmp_path, capsys):
    sys.path.insert(0, str(ROOT / "benches"))
    import budget as bench  # noqa: E402  the bench script, not model.budget
    sys.path.remove(str(ROOT / "benches"))

    def sweep(parameters, loop, levels=modulator.LEVELS_DBFS, terms=None, noise=None):
        low = parameters.ota1.offset_v < -1e-3 and parameters.comparator_offset_v > 0.01
        return [(83.5 if low else 91.0) - abs(level + 2) for level in levels]

    corner = modulator.load(CASES / "blocks_tt.toml", need_noise=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(bench.blocks, "all_parameters", lambda folder: corner)
    monkeypatch.setattr(modulator, "sndr_sweep", sweep)
    monkeypatch.setattr(modulator, "term_powers",
                        lambda *args, **kw: {"quantization": 2.5e-11, "thermal": 1e-10})
    assert bench.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert figures["sndr_db"] == "83.50"
    assert figures["peak_level_dbfs"] == "-2"
    assert figures["sndr_offset_free_db"] == "91.00"
    assert figures["sndr_worst_ota1_mv"] == "-2.500"
    assert float(figures["sndr_worst_comparator_mv"]) == pytest.approx(65.3, abs=0.1)
    assert figures["quantization_snr_db"] == "100.00"

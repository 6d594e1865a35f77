"""Known answers for the modulator model."""

import copy
import math
import pathlib

import numpy as np
import pytest

from model import bitstream, loop, modulator, spectrum

CASES = pathlib.Path(__file__).with_name("cases")
LOOP = modulator.constants()
MINUS_3_DBFS = 10 ** (-3 / 20)


@pytest.fixture(scope="module")
def corner():
    return modulator.load(CASES / "blocks_tt.toml", need_noise=True)


def ideal(**changes):
    parameters = modulator.Parameters.ideal()
    for name, value in changes.items():
        setattr(parameters, name, value)
    return parameters


# Loop equations

def test_ideal_model_follows_the_loop_equations():
    x = spectrum.tone(MINUS_3_DBFS)[:4096]
    bits = modulator.run(x, ideal(), LOOP)[0]
    assert np.array_equal(bits, loop.run(x)[0])


def test_ideal_loop_gives_the_quantization_term():
    bits = modulator.run(spectrum.tone(MINUS_3_DBFS), ideal(), LOOP)[0]
    assert spectrum.inband(bits)[1] == pytest.approx(3.3e-11, rel=0.15)


def test_finite_gain_leaks_by_gain_over_a():
    amplifier = modulator.Amplifier.flat(60.0)
    kept = modulator.transfer(1.0, 0.0, amplifier, LOOP, curve=False)
    # the pole moves to 1 - (Cs / Ci) / A
    assert kept == pytest.approx(1.0 - LOOP["gain"] / 1000.0, rel=2e-6)


def test_finite_gain_shrinks_the_step():
    amplifier = modulator.Amplifier.flat(40.0)
    step = modulator.transfer(0.0, 0.5, amplifier, LOOP, curve=False)
    assert step == pytest.approx(0.5 / (1.0 + LOOP["transfer_factor"] / 100.0), rel=1e-9)


def test_dc_curve_is_read_at_the_output_level():
    amplifier = modulator.Amplifier(np.array([-2.0, 0.0, 1.0, 2.0]),
                                    np.array([-0.02, 0.0, 1e-3, 0.1]), 60.0)
    assert amplifier.gain(-1.0) == pytest.approx(100.0)
    assert amplifier.gain(1.0) == pytest.approx(1000.0)
    assert amplifier.gain(0.0) == pytest.approx(1000.0)
    assert amplifier.swing_v == 2.0


def test_curve_transfer_matches_the_linear_one_for_a_straight_curve():
    amplifier = modulator.Amplifier.flat(50.0, swing_v=1.5)
    for level, step in [(0.3, 0.2), (-0.8, 0.4), (0.0, -0.5)]:
        linear = modulator.transfer(level, step, amplifier, LOOP, curve=False)
        curved = modulator.transfer(level, step, amplifier, LOOP, curve=True)
        assert curved == pytest.approx(linear, rel=1e-9)


def test_curve_transfer_clips_at_the_end_of_the_sweep():
    amplifier = modulator.Amplifier.flat(50.0, swing_v=0.5)
    assert modulator.transfer(0.4, 0.5, amplifier, LOOP, curve=True) == pytest.approx(0.5)
    assert modulator.transfer(-0.4, -0.5, amplifier, LOOP, curve=True) == pytest.approx(-0.5)


def test_settling_residue_known_answers():
    parameters = ideal(slew_v_per_s=5e7, tau_s=10e-9)
    window = LOOP["window_s"]
    small = modulator.settled(0.01, parameters, LOOP)
    assert small == pytest.approx(0.01 * math.exp(-window / 10e-9), rel=1e-9)
    assert modulator.settled(-0.01, parameters, LOOP) == pytest.approx(-small)
    # 1 V slews for 10 ns down to the 0.5 V knee, which then decays
    large = modulator.settled(1.0, parameters, LOOP)
    assert large == pytest.approx(0.5 * math.exp(-(window - 10e-9) / 10e-9), rel=1e-9)


# Offsets and hysteresis

@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_ota1_offset_moves_the_dc_reading_by_itself(offset):
    parameters = ideal()
    parameters.ota1 = modulator.Amplifier.flat(200.0, offset_v=offset)
    value = modulator.dc_sinc2(parameters, LOOP, 0.15)[0]
    assert value - 0.15 == pytest.approx(offset, abs=1e-3)


def test_comparator_offset_is_held_by_the_loop():
    plain = modulator.dc_sinc2(ideal(), LOOP, 0.15)[0]
    moved = modulator.dc_sinc2(ideal(comparator_offset_v=0.03), LOOP, 0.15)[0]
    assert abs(moved - plain) < 1e-3


@pytest.mark.parametrize("offset, first", [(2e-3, -1.0), (-2e-3, 1.0)])
def test_first_decision_follows_the_comparator_offset(offset, first):
    bits = modulator.run(np.full(8, 0.15), ideal(comparator_offset_v=offset), LOOP)[0]
    assert bits[0] == first


OTA1_OFFSETS = [1e-4, -1e-4, 1e-3, -1e-3]


def offset_bits(offset):
    parameters = ideal()
    parameters.ota1 = modulator.Amplifier.flat(200.0, offset_v=offset)
    return modulator.run(spectrum.tone(MINUS_3_DBFS), parameters, LOOP)[0]


@pytest.fixture(scope="module")
def offset_free_sndr():
    return spectrum.sndr_db(offset_bits(0.0))


@pytest.mark.parametrize("offset", OTA1_OFFSETS)
def test_ota1_offset_is_not_read_as_noise(offset, offset_free_sndr):
    # an offset moves the quantization pattern, so the figure may rise a few dB
    sndr = spectrum.sndr_db(offset_bits(offset))
    print(f"OTA1 offset {offset * 1e3:+.1f} mV: {sndr:.2f} dB, "
          f"offset-free {offset_free_sndr:.2f} dB")
    assert offset_free_sndr - 1.0 < sndr < offset_free_sndr + 6.0


@pytest.mark.parametrize("offset", OTA1_OFFSETS)
def test_ota1_offset_lands_in_the_dc_bins(offset):
    bits = offset_bits(offset)
    assert spectrum.dc_level(bits) == pytest.approx(offset, rel=1e-3)
    assert spectrum.dc_power(bits) == pytest.approx(offset ** 2, rel=2e-3)


def test_hysteresis_keeps_the_last_decision_inside_its_band():
    band = 0.3
    x = spectrum.tone(0.5)[:4096]
    bits, _, v2, _ = modulator.run(x, ideal(hysteresis_v=band), LOOP)
    changes = np.nonzero(np.diff(bits))[0] + 1
    assert np.all(np.abs(v2[changes]) > band / 2)
    assert np.all(np.sign(v2[changes]) == bits[changes])
    held = np.nonzero((np.sign(v2) != bits) & (np.abs(v2) > 1e-9))[0]
    assert len(held) > 100
    assert np.all(np.abs(v2[held]) <= band / 2)


def test_clipping_holds_v1_at_the_swing():
    parameters = ideal()
    parameters.ota1 = modulator.Amplifier.flat(200.0, swing_v=0.6)
    v1 = modulator.run(spectrum.tone(0.9)[:8192], parameters, LOOP)[1]
    assert np.max(np.abs(v1)) == pytest.approx(0.6)


# Thermal noise

def test_ktc_known_answer():
    # 0.9 pF at 85 C, in band over OSR 256
    assert modulator.ktc_variance(0.9e-12, 85.0) / 256 == pytest.approx(8.6e-11, rel=0.02)


def test_white_noise_sequence_has_its_density():
    rng = np.random.default_rng(1)
    density = 1e-15
    noise = modulator.shaped_noise(density, 0.0, spectrum.RECORD, LOOP["sample_rate_hz"], rng)
    assert np.var(noise) == pytest.approx(density * LOOP["sample_rate_hz"] / 2, rel=0.03)
    band = LOOP["sample_rate_hz"] / 2 / LOOP["oversampling"]
    assert spectrum.inband_power(noise) == pytest.approx(density * band, rel=0.3)


def test_flicker_noise_sequence_has_its_corner():
    rng = np.random.default_rng(2)
    rate = LOOP["sample_rate_hz"]
    density, corner = 1e-16, 50e3
    noise = modulator.shaped_noise(density, corner, spectrum.RECORD, rate, rng)
    bins = spectrum.power(noise)
    step = rate / spectrum.RECORD
    low = np.mean(bins[1:9]) / step
    high = np.mean(bins[20000:30000]) / step
    assert high == pytest.approx(density, rel=0.1)
    expected_low = density * (1 + corner / (5 * step))
    assert low == pytest.approx(expected_low, rel=0.6)
    assert low > 100 * high


def test_thermal_term_of_the_corner_matches_its_parts(corner):
    noise = modulator.input_noise(corner, LOOP)
    band = LOOP["sample_rate_hz"] / 2 / LOOP["oversampling"]
    lowest = LOOP["sample_rate_hz"] / spectrum.RECORD
    ktc = modulator.ktc_variance(corner.sampling_cap_f, corner.temp_c) / LOOP["oversampling"]
    white = corner.white_v_rthz ** 2 / (4 * corner.tau_s) / LOOP["oversampling"]
    flicker = corner.white_v_rthz ** 2 * corner.flicker_corner_hz * math.log(band / lowest)
    assert spectrum.inband_power(noise) == pytest.approx(ktc + white + flicker, rel=0.3)


def test_noise_is_the_same_for_the_same_seed(corner):
    first = modulator.input_noise(corner, LOOP)
    second = modulator.input_noise(corner, LOOP)
    assert np.array_equal(first, second)


# Terms and sweep

def test_terms_run_alone_at_the_corner(corner):
    powers = modulator.term_powers(corner, LOOP)
    assert set(powers) == set(modulator.TERMS)
    assert powers["quantization"] == pytest.approx(3.3e-11, rel=0.5)
    assert 3e-11 < powers["thermal"] < 3e-10
    assert powers["settling"] < 1e-15
    assert powers["distortion"] < 1e-12


def test_falling_gain_puts_distortion_in_band():
    falling = ideal()
    falling.ota1 = modulator.Amplifier(np.array([-1.8, -0.9, 0.0, 0.9, 1.8]),
                                       np.array([-0.06, -1e-3, 0.0, 1e-3, 0.06]), 60.0)
    flat = ideal()
    flat.ota1 = modulator.Amplifier.flat(60.0)
    assert "distortion" not in modulator.term_powers(flat, LOOP)
    errors = modulator.run(spectrum.tone(MINUS_3_DBFS), flat, LOOP, ["distortion"])[3]
    assert spectrum.inband_power(errors["distortion"]) < 1e-25
    assert modulator.term_powers(falling, LOOP)["distortion"] > 1e-10


def test_ota2_gain_below_unity_removes_one_order_of_shaping():
    strong, weak = ideal(), ideal()
    strong.ota2 = modulator.Amplifier.flat(60.0)
    weak.ota2 = modulator.Amplifier.flat(-6.0)
    assert modulator.sndr_sweep(strong, LOOP, levels=[-3])[0] > 90.0
    assert max(modulator.sndr_sweep(weak, LOOP, levels=[-6, -3, -1])) < 80.0


def test_unknown_term_fails():
    with pytest.raises(ValueError, match="unknown terms"):
        modulator.run(np.zeros(16), ideal(), LOOP, ["jitter"])


def test_thermal_term_needs_noise_figures():
    with pytest.raises(modulator.ParameterError, match="noise"):
        modulator.run(np.zeros(16), ideal(), LOOP, ["thermal"])


def test_evaluate_picks_the_peak_of_the_sweep(monkeypatch, corner):
    for sweep in ([81.0, 84.0, 90.0, 88.0, 86.0, 83.0], [83.0, 86.0, 88.0, 90.0, 84.0, 81.0]):
        monkeypatch.setattr(modulator, "sndr_sweep", lambda *args, values=sweep, **kw: values)
        monkeypatch.setattr(modulator, "term_powers", lambda *args, **kw: {})
        result = modulator.evaluate(corner, LOOP)
        assert result["sndr_db"] == 90.0
        assert result["peak_level_dbfs"] == modulator.LEVELS_DBFS[sweep.index(90.0)]


def test_offset_cases_cover_each_offset_alone_and_both_of_both_signs():
    cases = modulator.offset_cases(2e-3, 0.05)
    assert len(cases) == 8 and len(set(cases)) == 8
    assert (0.0, 0.0) not in cases
    for case in [(2e-3, 0.0), (-2e-3, 0.0), (0.0, 0.05), (0.0, -0.05), (2e-3, -0.05),
                 (-2e-3, 0.05)]:
        assert case in cases


def test_offsets_add_to_the_corner_own(corner):
    moved = modulator.with_offsets(corner, -2.5e-3, 0.065)
    assert moved.ota1.offset_v == pytest.approx(corner.ota1.offset_v - 2.5e-3, rel=1e-12)
    assert moved.comparator_offset_v == pytest.approx(corner.comparator_offset_v + 0.065)
    assert moved.ota2.offset_v == corner.ota2.offset_v
    assert corner.ota1.offset_v == pytest.approx(-2.76954e-11)


def fake_offset_sweep(table):
    """A sweep that depends on the signs of the OTA1 and comparator offsets."""
    def sweep(parameters, loop, levels=modulator.LEVELS_DBFS, terms=None, noise=None):
        key = (int(np.sign(parameters.ota1.offset_v)),
               int(np.sign(parameters.comparator_offset_v)))
        return [table.get(key, 95.0) - abs(level + 3) for level in levels]
    return sweep


@pytest.mark.parametrize("table, ota1_v, comparator_v, expected", [
    ({(-1, 1): 84.0, (1, -1): 86.0}, -2e-3, 0.05, 84.0),
    ({(-1, 1): 86.0, (1, -1): 84.0}, 2e-3, -0.05, 84.0),
    ({(0, 0): 90.0}, 0.0, 0.0, 90.0),
])
def test_evaluate_carries_the_worst_offset_case(monkeypatch, table, ota1_v, comparator_v,
                                                expected):
    monkeypatch.setattr(modulator, "sndr_sweep", fake_offset_sweep(table))
    monkeypatch.setattr(modulator, "term_powers", lambda *args, **kw: {})
    result = modulator.evaluate(ideal(), LOOP, offsets=(2e-3, 0.05))
    assert result["sndr_db"] == expected
    assert result["peak_level_dbfs"] == -3
    assert result["worst_ota1_v"] == ota1_v
    assert result["worst_comparator_v"] == comparator_v
    assert result["offset_free_db"] == table.get((0, 0), 95.0)
    assert len(result["offset_cases"]) == 8


def test_loop_stuck_on_one_decision_reads_0_db():
    # a comparator offset beyond a collapsed OTA2 swing, as under the planted OTA2 fault
    parameters = ideal(comparator_offset_v=0.065)
    parameters.ota2 = modulator.Amplifier.flat(-10.9, swing_v=0.032)
    assert modulator.sndr_sweep(parameters, LOOP, levels=[-3, -1]) == [0.0, 0.0]
    parameters.comparator_offset_v = 0.0
    assert modulator.sndr_sweep(parameters, LOOP, levels=[-3])[0] > 40.0


def test_worst_of_no_cases_fails():
    with pytest.raises(ValueError, match="no cases"):
        modulator.worst([])


# Parameter files

def test_parameter_file_round_trip(tmp_path, corner):
    path = tmp_path / "blocks.toml"
    modulator.dump(corner, path)
    again = modulator.load(path, need_noise=True)
    assert again.corner == "tt"
    assert again.tau_s == pytest.approx(corner.tau_s, rel=1e-5)
    assert again.ota2.gain_rest_db == pytest.approx(corner.ota2.gain_rest_db, rel=1e-5)
    assert np.allclose(again.ota2.input_v, corner.ota2.input_v, rtol=1e-5, atol=1e-12)


def test_dc_parameters_need_no_noise(tmp_path, corner):
    dc = copy.deepcopy(corner)
    dc.tau_s = dc.slew_v_per_s = dc.sampling_cap_f = None
    path = tmp_path / "blocks.toml"
    modulator.dump(dc, path)
    assert not modulator.load(path).has_noise()
    with pytest.raises(modulator.ParameterError, match="needs the"):
        modulator.load(path, need_noise=True)


@pytest.mark.parametrize("name, message", [
    ("blocks_garbled.toml", "unreadable"),
    ("blocks_no_ota2_offset.toml", r"\[ota2\]: missing offset_v"),
    ("blocks_text_value.toml", "hysteresis_v is not a finite number"),
    ("absent.toml", "no block parameters"),
])
def test_bad_parameter_file_fails(name, message):
    with pytest.raises(modulator.ParameterError, match=message):
        modulator.load(CASES / name)


def test_sweep_read_backwards_fails(tmp_path, corner):
    backwards = copy.deepcopy(corner)
    backwards.ota1.output_v = corner.ota1.output_v[::-1]
    backwards.ota1.input_v = corner.ota1.input_v[::-1]
    path = tmp_path / "blocks.toml"
    modulator.dump(backwards, path)
    with pytest.raises(modulator.ParameterError, match="rise through zero"):
        modulator.load(path)


def test_main_reports_a_bad_file(capsys):
    assert modulator.main([str(CASES / "blocks_garbled.toml")]) == 1
    assert "unreadable" in capsys.readouterr().err


# DC reading against the bitstream code

def test_dc_reading_of_the_ideal_loop():
    value, bits = modulator.dc_sinc2(ideal(), LOOP, 0.15)
    assert len(bits) == bitstream.CYCLES
    assert bitstream.error_pct_fs(value, 0.15) == pytest.approx(0.0, abs=0.05)

"""Known answers for the bitstream figures."""

import numpy as np
import pytest

from model import bitstream, loop


def test_all_ones_reads_full_scale():
    result = bitstream.figures(np.ones(256, dtype=int), 1.0)
    assert result["ones"] == 256
    assert result["error_pct_fs"] == pytest.approx(0.0)
    assert result["sinc2_error_pct_fs"] == pytest.approx(0.0)


def test_alternating_bits_read_zero():
    bits = np.tile([1, 0], 128)
    result = bitstream.figures(bits, 0.15)
    assert result["ones"] == 128
    assert result["error_pct_fs"] == pytest.approx(-7.5)


def test_error_sign_follows_the_bits():
    ones_heavy = np.array([1] * 150 + [0] * 106)
    assert bitstream.figures(ones_heavy, 0.0)["error_pct_fs"] > 0
    assert bitstream.figures(1 - ones_heavy, 0.0)["error_pct_fs"] < 0


def test_ideal_loop_dc_known_answer():
    bits = (loop.run(np.full(256, 0.15))[0] > 0).astype(int)
    result = bitstream.figures(bits, 0.15)
    # ideal loop from reset errs by 1.56 mV, 0.078 %FS
    assert result["error_pct_fs"] == pytest.approx(-0.078, abs=0.01)
    assert abs(result["sinc2_error_pct_fs"]) < 0.05


def test_sinc2_weights_are_a_triangle():
    weights = bitstream.sinc2_weights(4)
    assert list(weights) == [1, 2, 3, 4, 3, 2, 1]


def test_reader_thresholds_levels(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{level} 0.6\n" for level in [1.2, 0.01] * 128))
    assert list(bitstream.read_bits(path)[:4]) == [1, 0, 1, 0]


@pytest.mark.parametrize("count", [0, 255, 257])
def test_wrong_length_fails(tmp_path, count):
    path = tmp_path / "bits.txt"
    path.write_text("1.2 0.6\n" * count)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.read_bits(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1.2 0.6\n" * 100 + "dout nan\n" + "1.2 0.6\n" * 155)
    with pytest.raises(bitstream.BitstreamError):
        bitstream.read_bits(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(bitstream.BitstreamError):
        bitstream.read_bits(tmp_path / "absent.txt")

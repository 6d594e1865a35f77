"""The dc bench sets its deck's input from its argument."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import dc  # noqa: E402


def test_input_replaces_the_deck_value():
    text = (ROOT / "benches" / "dc.sp").read_text()
    assert ".param vin=0.15\n" in text
    changed = dc.with_input(text, -0.45)
    assert ".param vin=-0.45\n" in changed
    assert ".param vin=0.15" not in changed


def test_deck_without_the_input_parameter_fails():
    with pytest.raises(blocks.BlockError):
        dc.with_input("title\nvinp inp 0 1.575\n.end\n", 0.15)


def test_deck_with_two_input_parameters_fails():
    with pytest.raises(blocks.BlockError):
        dc.with_input("title\n.param vin=0.1\n.param vin=0.2\n.end\n", 0.15)

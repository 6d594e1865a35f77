"""Known answers for the block-deck runner of the model benches."""

import math
import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402

CASES = pathlib.Path(__file__).with_name("cases")


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "deck_netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("CASE_LIBRARY", str(CASES))
    return tmp_path


# Composer

def test_composed_deck_keeps_its_title_and_takes_the_signoff_files(signoff_env):
    lines = blocks.compose(CASES / "deck_top.sp").splitlines()
    assert lines[0] == "composer case, title line"
    assert lines[1] == f".include {os.environ['SIGNOFF_HEADER']}"
    assert lines[2] == f".include {os.environ['SIGNOFF_NETLIST']}"


def test_composed_deck_runs_one_thread(signoff_env):
    lines = blocks.compose(CASES / "deck_top.sp").splitlines()
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_includes_are_inlined_with_variables_expanded(signoff_env):
    text = blocks.compose(CASES / "deck_top.sp")
    assert ".subckt top a b" in text
    assert ".subckt libcell y a" in text
    assert ".include" not in text.split("\n", 3)[3]


def test_cells_of_the_signoff_netlist_win(signoff_env):
    text = blocks.compose(CASES / "deck_top.sp")
    assert ".subckt leaf" not in text
    assert "xleaf a b leaf" in text


def test_extra_lines_go_before_endc(signoff_env):
    lines = blocks.compose(CASES / "deck_top.sp", ["wrdata extra.txt v(a)"]).splitlines()
    assert lines[lines.index(".endc") - 1] == "wrdata extra.txt v(a)"


def test_unset_variable_fails(signoff_env, monkeypatch):
    monkeypatch.delenv("CASE_LIBRARY")
    with pytest.raises(blocks.BlockError, match="cannot expand"):
        blocks.compose(CASES / "deck_top.sp")


def test_missing_signoff_header_fails(signoff_env, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(blocks.BlockError, match="SIGNOFF_HEADER"):
        blocks.compose(CASES / "deck_top.sp")


# Runs, with a stand-in for ngspice

def fake_ngspice(folder, monkeypatch, output, status=0):
    tools = folder / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'END'\n" + output + "\nEND\nexit " + str(status) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_figures_are_parsed(signoff_env, monkeypatch):
    fake_ngspice(signoff_env, monkeypatch, "gain_rest_db = 8.0e+01\na_rest  =  7.9e+01 at= 0\n")
    figures, _ = blocks.run(CASES / "deck_top.sp", "case")
    assert figures["gain_rest_db"] == [80.0]
    assert figures["a_rest"] == [79.0]
    assert (signoff_env / "case.sp").is_file()
    assert (signoff_env / "case.log").is_file()


@pytest.mark.parametrize("output, status", [
    ("Error: measure  a_high  find(AT) : out of interval", 0),
    ("gain_rest_db = 80\nsimulation(s) aborted", 0),
    ("gain_rest_db = 80", 1),
])
def test_ngspice_failure_fails(signoff_env, monkeypatch, output, status):
    fake_ngspice(signoff_env, monkeypatch, output, status)
    with pytest.raises(blocks.BlockError, match="ngspice failed"):
        blocks.run(CASES / "deck_top.sp", "case")


def test_missing_figure_fails():
    with pytest.raises(blocks.BlockError, match="printed no gain_08_db"):
        blocks.figure({"gain_rest_db": [80.0]}, "gain_08_db", "ota2_gain")


def test_check_figure_is_not_an_error():
    assert not blocks.ERROR.search("check_error_pct = -4.5e-04")


# Block figures

def test_slew_and_time_constant_of_a_known_step():
    data = blocks.read_columns(CASES / "settle_wave.txt", 2)
    slew, tau = blocks.slew_and_tau(data[:, 0], data[:, 1])
    assert slew == pytest.approx(50e6, rel=0.01)
    assert tau == pytest.approx(8e-9, rel=0.02)


def test_step_without_a_tail_fails():
    time = np.linspace(0, 1e-7, 50)
    with pytest.raises(blocks.BlockError, match="tail"):
        blocks.slew_and_tau(time, np.where(time > 5e-8, 1.0, 0.0))


@pytest.mark.parametrize("white, corner", [(13e-9, 25e3), (20e-9, 2e3), (13e-9, 0.0)])
def test_white_and_corner_known_answer(white, corner):
    low = white * math.sqrt(1 + corner / 8e3)
    high = white * math.sqrt(1 + corner / 1e6)
    found_white, found_corner = blocks.white_and_corner(low, high)
    assert found_white == pytest.approx(white, rel=1e-9)
    assert found_corner == pytest.approx(corner, abs=1e-6)


def test_project_root_is_filled_in(signoff_env, tmp_path):
    deck = tmp_path / "root.sp"
    deck.write_text("root case\n.include $ROOT/tests/cases/deck_library.spice\n"
                    "adut [a] [b] cosim\n.model cosim d_cosim simulation=\"$ROOT/build/seq.so\"\n.end\n")
    text = blocks.compose(deck)
    assert ".subckt libcell y a" in text
    assert f'simulation="{ROOT}/build/seq.so"' in text

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("twotone", ROOT / "bench" / "twotone.py")
twotone = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(twotone)


@pytest.fixture(autouse=True)
def signoff_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


# DECKS

def test_deck_prints_the_operating_point_and_includes_the_guess():
    text = twotone.deck_text("oro_tia", 16)
    assert f".include {twotone.GUESS}" in text
    assert "print v(out) v(in) > op.txt" in text
    assert "tran " in text


def test_operating_point_deck_without_guess():
    text = twotone.deck_text("oro_tia", 16, op_only=True, guess=False)
    assert str(twotone.GUESS) not in text
    assert "tran " not in text and "wrdata" not in text


# OPERATING POINT CHECK

def test_output_offset(tmp_path):
    (tmp_path / "op.txt").write_text("v(out) = 2.951036530435e+00\nv(in) = 1.549658189512e+00\n")
    assert twotone.output_offset(tmp_path) == pytest.approx(1.4014, abs=1e-4)


def test_unreadable_operating_point_fails(tmp_path):
    (tmp_path / "op.txt").write_text("v(out) = 1.5\n")
    with pytest.raises(twotone.SimulationFailed):
        twotone.output_offset(tmp_path)

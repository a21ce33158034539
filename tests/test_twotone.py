import importlib.util
from pathlib import Path

import numpy as np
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


# MISMATCH DRAWS OF THE TWO TOPS

def im2_bench():
    spec = importlib.util.spec_from_file_location("im2_bench", ROOT / "bench" / "im2.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_equal_draws_pass():
    draws = [("@q.xdut.xpair.xq1a.qnpn13g2[area]", 0.93), ("@c.xdut.xloop.x14.c1[scale]", 1.004)]
    assert im2_bench().compare_draws(draws, list(draws)) == 2


@pytest.mark.parametrize("ref", [
    [("@q.xdut.xpair.xq1a.qnpn13g2[area]", 0.93), ("@c.xdut.xloop.x14.c1[scale]", 1.005)],
    [("@c.xdut.xloop.x14.c1[scale]", 1.004), ("@q.xdut.xpair.xq1a.qnpn13g2[area]", 0.93)],
    [("@q.xdut.xpair.xq1a.qnpn13g2[area]", 0.93)],
])
def test_differing_draws_fail(ref):
    tia = [("@q.xdut.xpair.xq1a.qnpn13g2[area]", 0.93), ("@c.xdut.xloop.x14.c1[scale]", 1.004)]
    bench = im2_bench()
    with pytest.raises(bench.SimulationFailed, match="draw"):
        bench.compare_draws(tia, ref)


# STEP

def test_default_step_is_the_im2_benchs():
    text = twotone.deck_text("oro_tia", 16)
    assert "tran 1.25e-11 3e-06 0 1.25e-11" in text
    assert twotone.deck_text("oro_tia", 16, step=twotone.STEP) == text


def test_finer_step_is_printed_in_full():
    text = twotone.deck_text("oro_tia_ref", 16, step=twotone.STEP / 3)
    assert "tran 4.16666666667e-12 3e-06 0 4.16666666667e-12" in text


def test_check_steps_follows_the_step():
    step = twotone.STEP / 2
    time = np.arange(0, round(twotone.STOP / step) + 1) * step
    twotone.check_steps("waves.txt", time, step)
    with pytest.raises(twotone.SimulationFailed, match="cut"):
        twotone.check_steps("waves.txt", time)

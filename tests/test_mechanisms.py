import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("mechanisms", ROOT / "bench" / "mechanisms.py")
mechanisms = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mechanisms)
import twotone  # noqa: E402  (on the path once mechanisms is loaded)


# TONE STEPS

@pytest.mark.parametrize("low", mechanisms.TONE_LOWS)
def test_tone_step_keeps_the_400_mhz_resolution(low):
    step = mechanisms.tone_step(low)
    assert 1 / (step * low) >= 1 / (mechanisms.STEP * mechanisms.TONES[0]) - 1e-6
    for length in (mechanisms.im2.WINDOW, twotone.STOP):
        assert abs(length / step - round(length / step)) < 1e-6


def test_400_mhz_keeps_the_im2_benchs_step():
    assert mechanisms.tone_step(400e6) == mechanisms.STEP

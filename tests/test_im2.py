import math
from pathlib import Path

import numpy as np
import pytest

from oro_tia import im2

CASES = Path(__file__).parent / "cases"
F1 = 400e6
F2 = 401e6
BEAT = 37e-6


def load(name, column=1):
    return im2.read_wrdata(CASES / name, column)


# BEAT EXTRACTION

@pytest.mark.parametrize("name, phase", [("two_tone_plus50.txt", 50.0),
                                         ("two_tone_minus50.txt", -50.0)])
def test_known_beat(name, phase):
    result = im2.beat(*load(name), F1, F2)

    assert result.amplitude == pytest.approx(BEAT, rel=0.01)
    assert result.phase_deg == pytest.approx(phase, abs=2.0)
    assert result.frequency == pytest.approx(1e6)
    assert result.tones_seen


def test_default_window_is_last_two_microseconds():
    time, value = load("two_tone_plus50.txt")
    default = im2.beat(time, value, F1, F2)
    explicit = im2.beat(time, value, F1, F2, start=1e-6, stop=3e-6)

    assert default.phasor == pytest.approx(explicit.phasor, rel=1e-9)


def test_swapped_tones_rejected():
    time, value = load("two_tone_plus50.txt")

    with pytest.raises(ValueError, match="lower first"):
        im2.beat(time, value, F2, F1)
    with pytest.raises(ValueError, match="lower first"):
        im2.beat(time, value, F1, F1)


def test_swapped_reference_flips_phase():
    time, value = load("two_tone_plus50.txt")
    tone1, tone2 = (im2.phasor(time, value, f, 1e-6, 3e-6) for f in (F1, F2))
    swapped = im2.phasor(time, value, F1 - F2, 1e-6, 3e-6) * np.exp(
        -1j * (np.angle(tone1) - np.angle(tone2)))

    assert math.degrees(np.angle(swapped)) == pytest.approx(-50.0, abs=2.0)
    assert im2.beat(time, value, F1, F2).phase_deg == pytest.approx(50.0, abs=2.0)


def test_without_tones_drive_phase_is_reference():
    time = np.linspace(0.0, 2e-6, 20001)
    value = BEAT * np.cos(2 * math.pi * 1e6 * time + math.radians(-120.0))
    result = im2.beat(time, value, F1, F2)

    assert not result.tones_seen
    assert result.phase_deg == pytest.approx(-120.0, abs=0.5)


# JOINT FIT

@pytest.mark.parametrize("name, phase", [("drift_plus120.txt", 120.0),
                                         ("drift_minus120.txt", -120.0)])
def test_fit_with_drift(name, phase):
    result = im2.fit(*load(name), F1, F2)

    assert result.beat.amplitude == pytest.approx(BEAT, rel=0.01)
    assert result.beat.phase_deg == pytest.approx(phase, abs=2.0)
    assert result.drift == pytest.approx(10.0, rel=0.05)
    assert abs(result.harmonics[0]) == pytest.approx(5e-6, rel=0.05)
    assert [abs(tone) for tone in result.tones] == pytest.approx([1e-3, 1e-3], rel=1e-3)


def test_drift_misleads_a_plain_transform():
    time, value = load("drift_plus120.txt")
    fitted = im2.fit(time, value, F1, F2)
    tone1, tone2 = fitted.tones
    absolute = fitted.beat.phasor * np.exp(1j * (np.angle(tone2) - np.angle(tone1)))
    plain = im2.phasor(time, value, F2 - F1, 1e-6, 3e-6)

    assert abs(plain - absolute) > 0.05 * BEAT


def test_fit_on_uniform_grid():
    step = 1e-6 / 160400
    time = 1e-6 + step * np.arange(320801)
    value = (0.8 + 3e-4 * np.cos(2 * math.pi * F1 * time) + 3e-4 * np.cos(2 * math.pi * F2 * time + 1.0)
             + 2e-8 * np.cos(2 * math.pi * 1e6 * time + 1.0 - 0.5) + 1e3 * 1e-9 * time)
    result = im2.fit(time, value, F1, F2)

    assert result.beat.amplitude == pytest.approx(2e-8, rel=1e-3)
    assert result.beat.phase_deg == pytest.approx(math.degrees(-0.5), abs=0.1)


def test_fit_window_checks():
    time, value = load("drift_plus120.txt")

    with pytest.raises(ValueError, match="at least one"):
        im2.fit(time, value, F1, F2, 2e-6, 2.5e-6)
    with pytest.raises(ValueError, match="outside"):
        im2.fit(time, value, F1, F2, 2e-6, 4e-6)
    with pytest.raises(ValueError, match="lower first"):
        im2.fit(time, value, F2, F1)


def test_phasor_window_checks():
    time, value = load("two_tone_plus50.txt")

    with pytest.raises(ValueError, match="at least one"):
        im2.phasor(time, value, 1e6, 2e-6, 2.5e-6)
    with pytest.raises(ValueError, match="whole number"):
        im2.phasor(time, value, 1e6, 1e-6, 2.5e-6)
    with pytest.raises(ValueError, match="outside"):
        im2.phasor(time, value, 1e6, 2e-6, 4e-6)


# WAVEFORM FILES

def test_second_vector_column():
    time, value = load("two_vectors.txt", column=3)
    _, first = load("two_vectors.txt")

    assert len(time) == 40
    assert np.array_equal(value, -first)


@pytest.mark.parametrize("name, problem", [
    ("empty.txt", "empty"),
    ("garbled_text.txt", "line 13 holds a field that is not a number"),
    ("truncated_row.txt", "line 21 has 1 columns"),
    ("odd_columns.txt", "odd column count"),
    ("time_not_increasing.txt", "time does not increase at line 26"),
    ("nan_value.txt", "line 31 holds a non-finite value"),
    ("too_short.txt", "only 5 points"),
])
def test_bad_file_rejected(name, problem):
    with pytest.raises(ValueError, match=problem) as error:
        load(name)
    assert name in str(error.value)


def test_missing_file_rejected():
    with pytest.raises(FileNotFoundError):
        load("no_such_case.txt")


# TRIM HELPERS

def test_projection_sign_across_null():
    step = 2e-6 * np.exp(1j * math.radians(110.0))
    residue = 0.3e-6 * np.exp(1j * math.radians(200.0))
    phasors = [(code - 0.5) * step + residue for code in range(-3, 4)]
    direction = im2.direction_deg(phasors[0], phasors[-1])

    assert direction == pytest.approx(110.0)
    assert [np.sign(im2.projection(p, direction)) for p in phasors] == [-1, -1, -1, -1, 1, 1, 1]
    assert [np.sign(im2.projection(p, direction + 180.0)) for p in phasors] == [1, 1, 1, 1, -1, -1, -1]


def test_projection_in_degrees():
    assert im2.projection(2j, 90.0) == pytest.approx(2.0)
    assert im2.projection(2j, -90.0) == pytest.approx(-2.0)
    assert im2.projection(3 * np.exp(1j * math.radians(60.0)), 0.0) == pytest.approx(1.5)


@pytest.mark.parametrize("codes, amplitudes, best", [
    ([0, 1, 2, 3], [1.0, 2.0, 3.0, 4.0], 0),
    ([0, 1, 2, 3], [4.0, 3.0, 2.0, 1.0], 3),
    ([0, 1, 2, 3], [3.0, 1.0, 2.0, 1.0], 1),
    ([3, 2, 1, 0], [1.0, 2.0, 3.0, 1.0], 0),
])
def test_best_code(codes, amplitudes, best):
    assert im2.best_code(codes, amplitudes) == best


def test_best_code_bad_input():
    with pytest.raises(ValueError, match="no codes"):
        im2.best_code([], [])
    with pytest.raises(ValueError, match="3 codes but 2"):
        im2.best_code([0, 1, 2], [1.0, 2.0])


# NULL FROM A FEW CODES

@pytest.mark.parametrize("direction_deg", [20.0, -160.0])
def test_null_line_known_answer(direction_deg):
    slope = 9e-9 / 1e-15 * np.exp(1j * math.radians(direction_deg))
    floor = 2e-9 * np.exp(1j * math.radians(direction_deg + 90.0))
    caps = np.array([2e-15, 6e-15, 9e-15])
    phasors = (caps - 6.5e-15) * slope + floor

    null, fitted, left, scatter = im2.null_line(caps, phasors)

    assert null == pytest.approx(6.5e-15, rel=1e-9)
    assert fitted == pytest.approx(slope, rel=1e-9)
    assert left == pytest.approx(2e-9, rel=1e-9)
    assert scatter == pytest.approx(0.0, abs=1e-18)


def test_null_line_order_does_not_matter():
    caps = [9e-15, 2e-15, 6e-15]
    phasors = [(c - 4e-15) * (5e-9 / 1e-15) + 1e-9j for c in caps]

    forward = im2.null_line(caps, phasors)
    backward = im2.null_line(caps[::-1], phasors[::-1])

    assert forward[0] == pytest.approx(4e-15) == backward[0]


def test_null_line_reports_a_bent_set():
    caps = [0.0, 1e-15, 2e-15]
    phasors = [0.0, 1e-9, 4e-9]

    assert im2.null_line(caps, phasors)[3] > 0.3e-9


@pytest.mark.parametrize("caps, phasors, problem", [
    ([1e-15], [1e-9], "at least two"),
    ([1e-15, 1e-15], [1e-9, 2e-9], "same capacitance"),
    ([1e-15, 2e-15], [1e-9, 1e-9], "does not change"),
    ([1e-15, 2e-15], [1e-9, float("nan")], "finite"),
    ([1e-15, 2e-15, 3e-15], [1e-9, 2e-9], "equal length"),
])
def test_null_line_bad_input(caps, phasors, problem):
    with pytest.raises(ValueError, match=problem):
        im2.null_line(caps, phasors)


def test_code_position():
    table = [1.0, 2.0, 4.0, 5.0]

    assert im2.code_position(table, 3.0) == pytest.approx(1.5)
    assert im2.code_position(table, 0.5) == pytest.approx(-0.5)
    assert im2.code_position(table, 6.0) == pytest.approx(4.0)
    with pytest.raises(ValueError, match="rise"):
        im2.code_position([1.0, 3.0, 2.0], 2.5)

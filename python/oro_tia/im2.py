import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WINDOW = 2e-6           # two periods of the 1 MHz beat
MIN_POINTS = 16
PERIOD_TOLERANCE = 1e-3  # of one period
STEPS_PER_PERIOD = 8
TONE_FLOOR = 1e-3       # relative to the beat
BEAT_HARMONICS = 6
EDGE = 1e-9             # of the window, for time points printed a digit short


@dataclass(frozen=True)
class Beat:
    frequency: float
    amplitude: float
    phase_deg: float
    phasor: complex
    tones_seen: bool


@dataclass(frozen=True)
class Fit:
    beat: Beat
    tones: tuple
    harmonics: tuple  # beat harmonics from the second on
    offset: float
    drift: float      # per second
    residual_rms: float


# WAVEFORM FILES

def read_wrdata(path, column=1):
    path = Path(path)
    text = path.read_text()
    rows = []
    lines = []
    width = None

    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if width is None:
            width = len(fields)
            if width % 2:
                raise ValueError(f"{path}: line {number} has an odd column count ({width}), "
                                 "expected time/value pairs")
        elif len(fields) != width:
            raise ValueError(f"{path}: line {number} has {len(fields)} columns, expected {width} "
                             "(truncated row?)")
        try:
            rows.append([float(field) for field in fields])
            lines.append(number)
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a field that is not a number: "
                             f"{line.strip()!r}") from None

    if not rows:
        raise ValueError(f"{path}: empty file, no data rows")
    if column < 1 or column % 2 == 0 or column >= width:
        raise ValueError(f"{path}: column {column} is not a value column of a "
                         f"{width}-column file (use 1, 3, ...)")
    if len(rows) < MIN_POINTS:
        raise ValueError(f"{path}: only {len(rows)} points, at least {MIN_POINTS} are needed")

    data = np.array(rows)
    time = data[:, column - 1]
    value = data[:, column]

    bad = ~np.isfinite(data[:, [column - 1, column]]).all(axis=1)
    if bad.any():
        raise ValueError(f"{path}: line {lines[np.argmax(bad)]} holds a non-finite value "
                         "(NaN or inf)")

    # Equal neighbours usually mean too few printed digits, not a simulator fault.
    stalled = np.diff(time) <= 0
    if stalled.any():
        row = np.argmax(stalled) + 1
        raise ValueError(f"{path}: time does not increase at line {lines[row]} "
                         f"(t = {time[row]:g} s), print more digits with 'set numdgt' "
                         "if the steps are tiny")

    return time, value


# SPECTRAL TERMS

def _window(time, value, start, stop):
    if not start < stop:
        raise ValueError(f"window start {start:g} s is not before stop {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the data "
                         f"({time[0]:g} to {time[-1]:g} s)")

    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate((edges[:1], value[inside], edges[1:]))
    return grid, samples


def _trapezoid(grid, samples):
    return np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be 1-D arrays of equal length, "
                         "with at least two points")
    return time, value


def phasor(time, value, frequency, start, stop):
    """Peak amplitude and cosine phase at t = 0 of the component at frequency."""
    time, value = _arrays(time, value)
    grid, samples = _window(time, value, start, stop)

    length = stop - start
    periods = abs(frequency) * length
    if periods < 1 - PERIOD_TOLERANCE:
        raise ValueError(f"window of {length:g} s holds {periods:.3g} periods of "
                         f"{frequency:g} Hz, at least one is needed")
    if abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise ValueError(f"window of {length:g} s holds {periods:.6g} periods of "
                         f"{frequency:g} Hz, not a whole number")

    step = np.max(np.diff(grid))
    if step * abs(frequency) * STEPS_PER_PERIOD > 1:
        raise ValueError(f"time step of {step:g} s is too coarse for {frequency:g} Hz "
                         f"(at most 1/{STEPS_PER_PERIOD} of a period)")

    # Remove the window mean first. The output sits at a DC level far above the beat,
    # and any error in the window length would leak it into the result.
    samples = samples - _trapezoid(grid, samples) / length

    rotated = samples * np.exp(-2j * math.pi * frequency * grid)
    return complex(2 * _trapezoid(grid, rotated) / length)


def _wrap_degrees(angle):
    wrapped = math.remainder(angle, 360.0)
    return 180.0 if wrapped == -180.0 else wrapped


def _weights(grid):
    """Trapezoidal weights, so that a sum of squares on any grid is the integral over the window."""
    steps = np.diff(grid)
    weights = np.zeros_like(grid)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps
    return weights


def fit(time, value, f1, f2, start=None, stop=None, harmonics=BEAT_HARMONICS):
    """Least-squares fit over the window of an offset, a linear drift, both tones and the beat.

    The beat's harmonics are fitted too. The samples are taken as they are, without
    interpolation, and weighted by their share of the window.
    """
    if not f2 > f1:
        raise ValueError(f"tones must be given lower first, got f1 = {f1:g} Hz "
                         f"and f2 = {f2:g} Hz")

    time, value = _arrays(time, value)
    if stop is None:
        stop = time[-1]
    if start is None:
        start = stop - WINDOW
    if not start < stop:
        raise ValueError(f"window start {start:g} s is not before stop {stop:g} s")
    if start < time[0] - EDGE * (stop - start) or stop > time[-1] + EDGE * (stop - start):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the data "
                         f"({time[0]:g} to {time[-1]:g} s)")

    frequency = f2 - f1
    length = stop - start
    if frequency * length < 1 - PERIOD_TOLERANCE:
        raise ValueError(f"window of {length:g} s holds {frequency * length:.3g} periods of the "
                         f"{frequency:g} Hz beat, at least one is needed")

    inside = (time >= start - EDGE * length) & (time <= stop + EDGE * length)
    grid, samples = time[inside], value[inside]
    step = np.max(np.diff(grid))
    if step * f2 * STEPS_PER_PERIOD > 1:
        raise ValueError(f"time step of {step:g} s is too coarse for {f2:g} Hz "
                         f"(at most 1/{STEPS_PER_PERIOD} of a period)")

    # COLUMNS
    middle = 0.5 * (start + stop)
    frequencies = [f1, f2] + [k * frequency for k in range(1, harmonics + 1)]
    columns = [np.ones_like(grid), (grid - middle) / length]
    for each in frequencies:
        angle = 2 * math.pi * each * grid
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.stack(columns, axis=1)

    # WEIGHTED SOLVE
    root = np.sqrt(_weights(grid) / length)
    solution, *_ = np.linalg.lstsq(matrix * root[:, None], samples * root, rcond=None)
    residual = samples - matrix @ solution
    phasors = [complex(solution[2 + 2 * index], -solution[3 + 2 * index])
               for index in range(len(frequencies))]
    tone1, tone2, product = phasors[:3]

    # Without both tones there is no phase to refer to, so the drive's own
    # difference phase (both sines start at zero) is used instead.
    tones_seen = min(abs(tone1), abs(tone2)) > TONE_FLOOR * abs(product)
    reference = np.angle(tone2) - np.angle(tone1) if tones_seen else 0.0
    referred = complex(product * np.exp(-1j * reference))

    return Fit(beat=Beat(frequency=frequency,
                         amplitude=abs(referred),
                         phase_deg=_wrap_degrees(math.degrees(np.angle(referred))),
                         phasor=referred,
                         tones_seen=bool(tones_seen)),
               tones=(tone1, tone2),
               harmonics=tuple(phasors[3:]),
               offset=float(solution[0]),
               drift=float(solution[1] / length),
               residual_rms=float(np.sqrt(np.sum(_weights(grid) * residual ** 2) / length)))


def beat(time, value, f1, f2, start=None, stop=None):
    """IM2 beat at f2 - f1, with its phase referred to the tones' difference phase."""
    return fit(time, value, f1, f2, start, stop).beat


# TRIM SEARCH HELPERS

def projection(beat_phasor, direction_deg):
    """Signed component of the beat phasor along direction_deg."""
    return (complex(beat_phasor) * complex(np.exp(-1j * math.radians(direction_deg)))).real


def direction_deg(phasor_low_code, phasor_high_code):
    change = complex(phasor_high_code) - complex(phasor_low_code)
    if change == 0:
        raise ValueError("beat does not change between the two codes, direction undefined")
    return math.degrees(np.angle(change))


def null_line(capacitances, phasors):
    """Straight line through beat phasors against trim capacitance, and where it meets its null.

    The null is where the line's component along its own slope (the in-phase part, the one the
    trim can cancel) is zero. Returns the null's capacitance, the slope (complex, per farad),
    the line's distance from zero at the null (the floor the trim cannot reach) and the largest
    distance of a given point from the line.
    """
    x = np.asarray(capacitances, dtype=float)
    y = np.asarray(phasors, dtype=complex)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError("capacitances and phasors must be 1-D and of equal length")
    if x.size < 2:
        raise ValueError(f"{x.size} points given, a line needs at least two")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("capacitances and phasors must be finite")
    if np.ptp(x) == 0:
        raise ValueError("all points have the same capacitance")

    centre = x.mean()
    matrix = np.stack([np.ones_like(x), x - centre], axis=1).astype(complex)
    (offset, slope), *_ = np.linalg.lstsq(matrix, y, rcond=None)
    if abs(slope) * np.ptp(x) <= 1e-9 * np.max(np.abs(y)):
        raise ValueError("the beat does not change with the trim")
    along = offset * np.conj(slope) / abs(slope) ** 2
    null = centre - along.real
    floor = abs(along.imag) * abs(slope)
    scatter = float(np.max(np.abs(matrix @ np.array([offset, slope]) - y)))
    return float(null), complex(slope), float(floor), scatter


def code_position(capacitances, farad):
    """Fractional code of a capacitance on a rising table of capacitance per code.

    Outside the table the end steps are extended.
    """
    table = np.asarray(capacitances, dtype=float)
    if table.ndim != 1 or table.size < 2:
        raise ValueError("the table needs at least two codes")
    if np.any(np.diff(table) <= 0):
        raise ValueError("capacitance must rise with every code")
    codes = np.arange(table.size, dtype=float)
    if farad < table[0]:
        return float((farad - table[0]) / (table[1] - table[0]))
    if farad > table[-1]:
        return float(codes[-1] + (farad - table[-1]) / (table[-1] - table[-2]))
    return float(np.interp(farad, table, codes))


def best_code(codes, amplitudes):
    codes = list(codes)
    amplitudes = list(amplitudes)
    if not codes:
        raise ValueError("no codes given")
    if len(codes) != len(amplitudes):
        raise ValueError(f"{len(codes)} codes but {len(amplitudes)} amplitudes")
    if not all(math.isfinite(amplitude) for amplitude in amplitudes):
        raise ValueError("amplitudes must be finite")

    return min(zip(amplitudes, codes))[1]

#!/usr/bin/env python3
# Generates the waveform case files in this folder.
import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
SEED = 7

F1 = 400e6
F2 = 401e6
TONE = 1e-3
TONE_PHASES_DEG = (-100.0, -60.0)
BEAT = 37e-6
OFFSET = 1.25
TAIL = 0.2
TAIL_TAU = 60e-9
STOP = 3e-6
DRIFT = 10.0            # V/s, 10 uV a microsecond
HARMONIC = 5e-6         # second harmonic of the beat


# TWO-TONE OUTPUTS

def time_grid(rng):
    # Steps are coarse up to 0.95 us and 200 to 250 ps after it, well above the
    # bench's 100 ps, to keep each file under 300 kB.
    points = [0.0]
    while points[-1] < STOP:
        step = rng.uniform(1e-9, 2e-9) if points[-1] < 0.95e-6 else rng.uniform(200e-12, 250e-12)
        points.append(min(points[-1] + step, STOP))
    return np.array(points)


def two_tone(time, beat_phase_deg):
    phase1, phase2 = (math.radians(phase) for phase in TONE_PHASES_DEG)
    beat_phase = phase2 - phase1 + math.radians(beat_phase_deg)
    return (OFFSET
            + TAIL * np.exp(-time / TAIL_TAU)
            + TONE * np.cos(2 * math.pi * F1 * time + phase1)
            + TONE * np.cos(2 * math.pi * F2 * time + phase2)
            + BEAT * np.cos(2 * math.pi * (F2 - F1) * time + beat_phase))


def drifting(time, beat_phase_deg):
    phase1, phase2 = (math.radians(phase) for phase in TONE_PHASES_DEG)
    beat_phase = phase2 - phase1 + math.radians(beat_phase_deg)
    return (two_tone(time, beat_phase_deg)
            + DRIFT * (time - STOP / 2)
            + HARMONIC * np.cos(4 * math.pi * (F2 - F1) * time + 2 * beat_phase + 0.3))


def write_two_tone(name, time, value):
    with open(HERE / name, "w") as file:
        for point, sample in zip(time, value):
            file.write(f"{point:.8e} {sample:.7e}\n")


# BROKEN FILES

def ngspice_rows(columns):
    return ["".join(f"{field: .8e} " for field in row) + "\n" for row in zip(*columns)]


def write_lines(name, lines):
    (HERE / name).write_text("".join(lines))


def main():
    rng = np.random.default_rng(SEED)

    time = time_grid(rng)
    write_two_tone("two_tone_plus50.txt", time, two_tone(time, 50.0))
    write_two_tone("two_tone_minus50.txt", time, two_tone(time, -50.0))
    write_two_tone("drift_plus120.txt", time, drifting(time, 120.0))
    write_two_tone("drift_minus120.txt", time, drifting(time, -120.0))

    short_time = np.arange(40) * 100e-12
    short_value = 1e-3 * np.sin(2 * math.pi * F1 * short_time)
    clean = ngspice_rows([short_time, short_value])

    write_lines("empty.txt", [])
    write_lines("garbled_text.txt", clean[:12] + [" 1.20000000e-09  -2.3e-04x \n"] + clean[13:])
    write_lines("truncated_row.txt", clean[:20] + [" 2.00000000e-09\n"] + clean[21:])
    write_lines("odd_columns.txt", [row.rstrip() + "  0.00000000e+00 \n" for row in clean])
    write_lines("time_not_increasing.txt", clean[:25] + clean[24:])
    write_lines("nan_value.txt", clean[:30] + [" 3.00000000e-09  nan \n"] + clean[31:])
    write_lines("too_short.txt", clean[:5])
    write_lines("two_vectors.txt", ngspice_rows([short_time, short_value, short_time, -short_value]))


if __name__ == "__main__":
    main()

# Test cases

## IM2 extraction cases

The waveform files here are written by `make_cases.py` with a fixed seed, and are in the
format of ngspice `wrdata` (time and value columns, no header). Rerun the script
from any folder to regenerate them.

### Two-tone outputs

The two-tone files stand for the amplifier output of the two-tone bench. They hold
1 mV tones at 400 MHz (-100 deg) and 401 MHz (-60 deg), a 37 uV beat at 1 MHz, a
1.25 V offset and a 0.2 V settling tail with a 60 ns time constant. The beat phase
is given against the tones' difference phase of 40 deg. The grid is random, with
1 to 2 ns steps up to 0.95 us and 200 to 250 ps steps up to 3 us.

| File | Beat phase | Expected |
|------|------------|----------|
| `two_tone_plus50.txt` | +50 deg | 37 uV within 1 %, +50 deg within 2 deg |
| `two_tone_minus50.txt` | -50 deg | 37 uV within 1 %, -50 deg within 2 deg |

The two drift files hold the same tones and beat, at +120 and -120 deg, with a
10 uV/us linear drift and a 5 uV second harmonic of the beat. The fit must give
37 uV within 1 %, the phase within 2 deg, the drift within 5 % and the harmonic
within 5 %, where a plain transform of the window is off by more than 5 % of the beat.

| File | Beat phase | Expected |
|------|------------|----------|
| `drift_plus120.txt` | +120 deg | as above |
| `drift_minus120.txt` | -120 deg | as above |

The tail is below 20 nV by 1 us, so only a window that starts earlier than the
default one (the last 2 us) sees it.

### Broken files

The broken files start from 40 rows of a 400 MHz sine at 100 ps steps, written
exactly as ngspice does, and each carries one fault. Reading must fail with a
`ValueError` that names the file and the fault.

| File | Fault |
|------|-------|
| `empty.txt` | no rows |
| `garbled_text.txt` | text in a value on line 13 |
| `truncated_row.txt` | line 21 holds a time only |
| `odd_columns.txt` | three columns on every line |
| `time_not_increasing.txt` | line 26 repeats the time of line 25 |
| `nan_value.txt` | `nan` on line 31 |
| `too_short.txt` | five rows |

`two_vectors.txt` is the same sine written as `wrdata` does for two vectors, with
the second vector negated, and checks that column 3 is read.

## Model parameter files

The `model_*.params` files are the real-number model's parameters of oro_tia,
written by `make model_cases`, which runs bench/model_params.py (the `params` bench
of bench/mechanisms.toml) under `signoff sim` on the extracted core and copies the
oro_tia file of each run here. They have no header line, because the model reads
them as "name value" pairs in a fixed order. bench/logic.py runs the logic
testbench on them beside the file it measures at tt.

| File | Run |
|------|-----|
| `model_ss_cold.params` | corner ss_cold |
| `model_ff_hot.params` | corner ff_hot |
| `model_mismatch_1.params` | tt with mismatch, 3.0 V, -40 C, sample 1 |
| `model_mismatch_2.params` | tt with mismatch, 3.0 V, -40 C, sample 2 |

The mismatch samples have the same seeds as samples 1 and 2 of `make mismatch`.

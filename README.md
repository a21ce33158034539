# oro-tia

oro-tia is a single-ended transimpedance amplifier for the baseband of a radio receiver, built at transistor level on IHP SG13G2. A signal current into `in` appears at `out` as 10 kOhm times the current. Out-of-band interferers mix down to the band in the input pair's second-order intermodulation (IM2), so the amplifier carries a loop of npn13G2 current mirrors that takes copies of the pair's collector currents out of the pair's common emitter node, after the local-feedback compensation of Totev et al. (Out-of-Band Immunity to Interference of Single-Ended Baseband Amplifiers Through IM2 Cancellation, Section III). A 5-bit trimmed balancing capacitor is meant to null what the loop leaves. In this cut neither the loop nor the trim reaches the IM2 target, as the results below show. An otherwise identical reference, oro_tia_ref, has the loop's feed capacitors tied to ground, and every suppression figure is taken against it.

This is the first cut: every block is kit transistors, simulated at the three corners of the specification; nothing is drawn yet, and the trim search, the real-number model and the tester procedure come later.

## Block diagram

```
              vdd
               |
   oro_bias    +-- fold sources --+-- re-fold sources --------------+-- load
   (iref,      |                  |                                 |
    vcm,       fa, fb (cascoded)  ga, gb, ha (cascoded, own gate)   |
    servo)     |                  |                                 |
 in --+-- Q1a -+-> S_a mirror ----+-> ha --------> n1 <-- F_b copy   |
      |   |                       +-> ga -> F_a diode               |
      |  tail <--- F_a, F_b feed outputs (AC-coupled, servo DC)      |
      |   |   \__ Cbal from in, trim array (oro_trim)               |
      |  Q1b (base at vcm) -> S_b mirror -> gb -> F_b diode          |
      |                                          n1 -> Q2, cascode, Miller -> out (2 pF)
      +----------------- Rf 10 kOhm parallel Cf 1 pF (oro_rf) -------------------+
```

| Cell | File | Contents |
|---|---|---|
| oro_pair | spice/oro_pair.sp | Q1a, Q1b (two npn13G2 each), 600 Ohm rsil per device, balancing cap_cmim from `in` to `tail` |
| oro_loop | spice/oro_loop.sp | S_a, S_b (0.35 V degeneration) and F_a, F_b (0.15 V) unity mirrors, feed coupling caps |
| oro_loop_ref | spice/oro_loop_ref.sp | oro_loop with the two feed caps tied from the F bases to vss |
| oro_stage2 | spice/oro_stage2.sp | Q2 common emitter, sg13_hv NMOS cascode, PMOS load, 5.4 pF Miller cap with a 600 Ohm zero resistor |
| oro_rf | spice/oro_rf.sp | 10 kOhm rppd with 1 pF cap_cmim across it |
| oro_bias | spice/oro_bias.sp | PMOS master, fold and re-fold sources and cascodes, vcm and its replica half, tail servo, cascode gate biases |
| oro_trim | spice/oro_trim.sp | 5-bit binary cap_cmim array behind a series cap, hv NMOS switches, level shifters from dvdd |
| oro_tia, oro_tia_ref | spice/oro_tia.sp, spice/oro_tia_ref.sp | tops, wiring only, same instances in the same order |

| Pin | Direction | Function |
|---|---|---|
| in | analog input | signal current, DC level set through Rf |
| out | analog output | transimpedance output, 2 pF load |
| iref | bias | 10 uA drawn out of the pin |
| trim4 to trim0 | 1.2 V logic | balancing trim code |
| vdd, dvdd, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

## Results

All figures are from run A: `signoff run signoff/oro_tia.toml` on the netlists, benches and configuration of commit e430dc4, finished 2026-12-23 01:26 UTC, verdict SIGNOFF OPEN. Run B, `.ci/run` on a clean clone of that commit with an empty HOME (finished 02:21 UTC), ended SIGNOFF OPEN with every figure the same. They are schematic figures (transistors with estimated wire loads); nothing is drawn or extracted yet. Noise is taken at 85 C at every corner.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Transimpedance at 100 kHz | 9500 to 10500 ohm at tt | 9959.6 ohm | | | met |
| Transimpedance against Rf at the same corner | at most 3 % | 0.018 % | 0.024 % | 0.017 % | met |
| -3 dB bandwidth | at least 5 MHz | 13.0 MHz | 8.87 MHz | 16.4 MHz | met |
| Phase margin | at least 55 deg | 83.6 deg | 92.0 deg | 73.0 deg | met |
| Compensation loop gain peak | below 1 | 0.707 | 0.298 | 0.633 | met |
| Same, 30 mismatch samples at 85 C (own row) | below 1 | worst 0.720 | | | met |
| Start-up within 20 us | 1 | 1 | 1 | 1 | met |
| Largest HBT collector-emitter voltage | at most 1.5 V | 1.39 V | 1.63 V | 1.24 V | missed at ss_cold |
| Input noise at 100 kHz, 85 C | at most 3 pA/rtHz | 2.93 | 3.04 | 2.95 | missed at ss_cold |
| Supply current at 3.3 V | at most 2 mA | 1.23 mA | | | met |
| IM2 below the reference after trim | at least 25 dB | -7.3 dB (code 31) | +0.3 dB (code 30) | -9.1 dB (code 31) | missed |
| IM2 below the reference at code 16 (stretch) | at least 15 dB | -7.5 dB | -9.4 dB | -9.8 dB | missed |
| Search, mismatch, model and logic rows | | not built | | | pending |

The trimmed code comes from a 5-step bisection on the transistors, standing in for the search that is not built yet. The reference's IM2 at code 16 was 116.5, 40.2 and 145.4 nV at `out` at tt, ss_cold and ff_hot. Why the suppression is negative, and what would have to change, is in doc/notes/mechanisms.md. Every unmet row is listed with its reason in signoff/pending.

CPU time, as measured on this machine (user plus system):

| Bench | CPU time |
|---|---|
| ac | 1.9 s at tt (`make sim BENCH=ac`) |
| stb | 61 s at tt, most of it the 30 hot mismatch samples |
| noise | 1.7 s at tt |
| idd | 2.6 s at tt |
| startup | 3.0 s at tt |
| im2 | 2004 s at tt, 3611 s at ss_cold, 1996 s at ff_hot (its own count in run A, with the mechanism runs sharing the machine for the first half hour) |
| whole run A | 128 min of CPU, 53 min of wall time on the shared machine |
| whole CI run (run B) | 126 min of CPU, 50 min of wall time, against the 30-minute aim |

## Running it

Set up once (Python packages for the tests; ngspice, the IHP kit and `signoff` are on the machine):

```
python3 -m pip install numpy pytest
```

Run the main job at the typical corner (one bench at a time while designing), and the whole check as CI does:

```
make sim BENCH=ac CORNER=tt
make check
```

`make check` runs the tests (`python3 -m pytest -q tests`) and then `signoff run signoff/oro_tia.toml`, and prints `signoff/pending`. Other targets: `make mechanisms` (the IM2 mechanism runs at tt, recorded in doc/notes/mechanisms.md; 64 two-tone runs of about 5 CPU minutes each, 80 minutes of wall time with `MECHANISM_JOBS=5`), `make trim` (the trim array alone) and `make probes` (regenerates the HBT list of the startup bench).

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the IHP SG13G2 models and OSDI devices | every simulation |
| `signoff` | the sign-off: corners, benches, rows and faults |
| Python 3.11 with NumPy and pytest | IM2 extraction, bench commands, tests |
| Matplotlib | the mechanism plot only (`make mechanisms`) |
| GNU Make | the targets above |

`signoff run` decides. Its last line is SIGNOFF PASS, OPEN or FAIL, and only SIGNOFF PASS is signed off. OPEN means that everything that failed is listed in `signoff/pending`, with its reason.
